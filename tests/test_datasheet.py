# Datasheet row table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zebline import datasheet  # noqa: E402

SPREAD = {"tt": 1.0, "ss_1v62_m40c": 2.0, "ff_1v98_85c": 3.0}


def write_run(folder, model_figures=True, base=100.0):
    """A synthetic sign-off run: values.csv with every row, and the logs of the printed benches."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for _, row, _, _ in datasheet.ROWS:
        for corner, offset in SPREAD.items():
            lines.append(f"{row},{corner},{base + offset},x,extracted")
    for _, row, _, _ in datasheet.DIGITAL_ROWS:
        lines.append(f"{row},tt,0,x,extracted")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for _, bench, name, _ in datasheet.PRINTED:
        for corner, offset in SPREAD.items():
            run = spec / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            with (run / "post.log").open("a") as log:
                log.write(f"{name} = {10 + offset}\n")
    if model_figures:
        for corner, offset in SPREAD.items():
            run = spec / "model" / corner
            run.mkdir(parents=True)
            (run / "command.log").write_text(
                f"[   0.0 s] corner {corner}\ninl_code15_model_uv = {110 + offset}\n"
                f"noise_model_uvrms = {13 + offset}\ninl_code15_transistors_uv = 1\n")
    return folder


def render(tmp_path, model_figures=True, with_schematic=True):
    extracted = datasheet.read_values([write_run(tmp_path / "extracted", model_figures)])
    schematic = (datasheet.read_values([write_run(tmp_path / "schematic", model_figures, 200.0)])
                 if with_schematic else None)
    model = datasheet.read_model(extracted["folders"])
    return datasheet.render(extracted, schematic, model)


def views(text):
    """Each row title with the views listed under it."""
    result, title = {}, None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("   * - ") and lines[index + 2].startswith("     - "):
            name = line[len("   * - "):].strip()
            title = name or title
            result.setdefault(title, []).append(lines[index + 2][len("     - "):].strip())
    return result


def test_model_column_holds_only_figures_that_the_model_bench_compares(tmp_path):
    table = views(render(tmp_path))
    with_model = sorted(title for title, listed in table.items() if "model" in listed)
    assert with_model == ["INL, code 15, range A (uV)",
                          "Output noise, 200 kHz to 1 GHz, .noise estimate (uVrms)"]


def test_model_column_takes_the_model_bench_figures(tmp_path):
    text = render(tmp_path)
    lines = text.splitlines()
    start = lines.index("   * - INL, code 15, range A (uV)")
    model_at = next(index for index in range(start, len(lines)) if lines[index] == "     - model")
    assert lines[model_at + 1:model_at + 4] == ["     - 111.0", "     - 112.0", "     - 113.0"]


def test_model_column_needs_the_model_bench(tmp_path):
    with pytest.raises(SystemExit):
        render(tmp_path, model_figures=False)


def test_read_printed_refuses_a_log_without_the_figure(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("noise_model_uvrms = 13\n")
    with pytest.raises(SystemExit):
        datasheet.read_printed([tmp_path], "model", "inl_code15_model_uv", "tt")
    assert datasheet.read_printed([tmp_path], "model", "noise_model_uvrms", "tt") == 13


@pytest.mark.parametrize("values", [[3.2, -4.4], [-4.4, 3.2]])
def test_worst_of_a_two_sided_row_is_the_largest_magnitude(values):
    assert datasheet.worst(values, "model_inl") == -4.4
    assert datasheet.worst(values, "row_conversion_code15") == 3.2


def test_table_without_the_schematic_view_says_so(tmp_path):
    text = render(tmp_path, with_schematic=False)
    table = views(text)
    assert all("schematic" not in listed for listed in table.values())
    assert table["INL, code 15, range A (uV)"] == ["extracted core", "model"]
    assert "The schematic view was not run for this table" in text
    lines = text.splitlines()
    start = lines.index("   * - INL, code 15, range A (uV)")
    assert lines[start + 3:start + 6] == ["     - 101.0", "     - 102.0", "     - 103.0"]


def test_signed_row_takes_the_largest_magnitude():
    assert datasheet.worst([0.4, -2.5, 1.9], "code_consistency_hot") == -2.5
    assert datasheet.worst([0.4, -2.5, 1.9], "code_consistency") == 1.9
