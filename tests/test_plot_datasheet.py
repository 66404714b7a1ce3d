# Datasheet plot tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebline import plot_datasheet  # noqa: E402
from helpers import write_rows  # noqa: E402


def write_run(folder):
    """Write the ramp, row conversion and noise records of a sign-off run at every corner."""
    for corner in plot_datasheet.CORNERS:
        for bench_name in ("ramp", "row_conversion", "dark_frame"):
            (folder / "spec" / bench_name / corner).mkdir(parents=True)
        spec = folder / "spec"
        write_rows(spec / "ramp" / corner / "ramp.dat", [15], [0.5])
        write_rows(spec / "row_conversion" / corner / "row_conversion.dat", [0, 15], [31.25e-3, 0.5])
        frequency = np.logspace(3, 9, 61)
        density = 30e-9 / np.sqrt(1 + (frequency / 1e6) ** 2)
        rows = "\n".join(f" {f:.9e} {d:.9e}" for f, d in zip(frequency, density))
        (spec / "dark_frame" / corner / "dark_frame_noise.dat").write_text(
            " frequency onoise_spectrum\n" + rows + "\n")


def test_plots_are_drawn_from_every_corner(tmp_path, monkeypatch):
    write_run(tmp_path / "run")
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(sys, "argv", ["plot_datasheet", str(tmp_path / "run"),
                                      "--doc", str(tmp_path / "doc")])
    plot_datasheet.main()
    for name in ("ramp_corners.png", "inl.png", "noise.png"):
        path = tmp_path / "doc" / name
        print(f"{name}: {path.stat().st_size} bytes")
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_corner_stops_the_plots(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "row_conversion" / "ff_1v98_85c" / "row_conversion.dat").unlink()
    with pytest.raises(SystemExit, match="row_conversion bench at ff_1v98_85c"):
        plot_datasheet.plot_inl(tmp_path, tmp_path / "inl.png", "extracted core")
    assert not (tmp_path / "inl.png").exists()


def test_garbled_record_stops_the_plots(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "ramp" / "tt" / "ramp.dat").write_text(" time v(rst) v(out)\n1 2 x\n")
    with pytest.raises(ValueError):
        plot_datasheet.plot_ramps(tmp_path, tmp_path / "ramp.png", "extracted core")
