# gm/ID table script tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebline import gmid  # noqa: E402


def test_missing_pdk_root_stops_the_script():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    tables = {path: path.read_text() for path in (ROOT / "zebline" / "tables").glob("*.csv")}
    result = subprocess.run([sys.executable, "-m", "zebline.gmid"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
    assert "running" not in result.stdout
    assert {path: path.read_text() for path in tables} == tables


def test_missing_pdk_root_names_no_fallback(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.RunError, match="PDK_ROOT is not set"):
        gmid.model_library()


def test_kit_without_models_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.RunError, match="not found"):
        gmid.model_library()


@pytest.mark.parametrize("inner", ["sky130A", ""])
def test_model_library_under_pdk_root(monkeypatch, tmp_path, inner):
    library = tmp_path / inner / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* placeholder library\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert gmid.model_library() == library
    assert f".lib {library} tt\n" in gmid.sweep_deck("nfet_01v8", library)
    assert f".lib {library} tt_mm\n" in gmid.mismatch_deck(library)
