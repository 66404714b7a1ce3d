# Mismatch record tests

import csv
import sys
from pathlib import Path

import pytest

# import from this checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zebline import mismatch  # noqa: E402


def errors_line(name, errors):
    return f"range {name} errors (%): " + " ".join(f"{error:+.3f}" for error in errors)


def write_sample(folder, number, post=None, log="No. of Data Rows : 11953\n"):
    """Write one sample's run folder as signoff leaves it, and return the folder."""
    sample = folder / "spec" / "code_consistency" / f"tt_sample_{number}"
    sample.mkdir(parents=True)
    (sample / "run.sp").write_text(f"* run at tt\n.option seed={number} \n")
    if log is not None:
        (sample / "run.log").write_text(log)
    if post is not None:
        (sample / "post.log").write_text(post)
    return sample


def post_text(range_a, range_b):
    return f"{errors_line('A', range_a)}\n{errors_line('B', range_b)}\nworst_error_pct = 1\n"


def flat(size=16, value=0.1):
    return [value] * (size - 1) + [0.0]


def test_known_lines_give_worst_and_code(tmp_path):
    range_a = flat()
    range_a[3] = -1.25
    range_b = flat()
    range_b[0] = 0.75
    write_sample(tmp_path, 1, post_text(range_a, range_b))
    sample = mismatch.read_samples(tmp_path, 1)[0]
    print(f"sample 1: A {sample.worst('A')}, B {sample.worst('B')}, overall {sample.overall}")
    assert not sample.failed
    assert sample.seed == 1
    assert sample.worst("A") == (-1.25, 3)
    assert sample.worst("B") == (0.75, 0)
    assert sample.overall == 1.25


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_values_pick_the_worst_in_either_order(swap):
    small, large = [0.0] * 16, [0.0] * 16
    small[1], small[2] = 1.2, -1.5
    large[1], large[2] = -1.5, 1.2
    range_a, range_b = (large, small) if swap else (small, large)
    errors = mismatch.parse_post(post_text(range_a, range_b))
    sample = mismatch.Sample(1, errors=errors)
    print(f"swap {swap}: A {sample.worst('A')}, B {sample.worst('B')}")
    assert sample.worst("A") == (-1.5, 1 if swap else 2)
    assert sample.worst("B") == (-1.5, 2 if swap else 1)
    assert sample.overall == 1.5

    # the larger range wins in either order
    range_a, range_b = ([3.0] + [0.0] * 15, [-2.0] + [0.0] * 15)
    if swap:
        range_a, range_b = range_b, range_a
    sample = mismatch.Sample(1, errors=mismatch.parse_post(post_text(range_a, range_b)))
    print(f"swap {swap}: overall {sample.overall}")
    assert sample.overall == 3.0


def test_repeated_range_is_refused():
    text = post_text(flat(), flat()) + errors_line("A", flat(value=0.2)) + "\n"
    with pytest.raises(ValueError, match="A is printed twice"):
        mismatch.parse_post(text)


@pytest.mark.parametrize("case", ["garbled", "short", "refused", "missing", "simulator"])
def test_bad_sample_is_failed_not_zero(case, tmp_path):
    posts = {
        "garbled": "range A errors (%): +0.1 +0.x\nrange B errors (%): +0.2\n",
        "short": errors_line("A", flat()) + "\n",
        "refused": errors_line("A", flat()) + "\nno figure: row swung 12 mV against a nominal 31.2 mV\n",
        "missing": None,
        "simulator": None,
    }
    log = "doAnalyses: TRAN:  Timestep too small\n" if case == "simulator" else "\n"
    write_sample(tmp_path, 1, post_text(flat(), flat()))
    write_sample(tmp_path, 2, posts[case], log)
    samples = mismatch.read_samples(tmp_path, 3)
    for sample in samples:
        print(f"{case}: sample {sample.number} failed {sample.failed}, {sample.reason}")
    assert [sample.failed for sample in samples] == [False, True, True]
    assert samples[1].errors == {}
    assert samples[2].reason == "no run folder"
    if case == "refused":
        assert samples[1].reason.startswith("no figure: row swung")
    if case == "simulator":
        assert "Timestep too small" in samples[1].reason

    # the CSV keeps the failed rows with no figure
    table = tmp_path / "mismatch.csv"
    mismatch.write_table(table, samples, {}, "schematic")
    with open(table, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["status"] for row in rows] == ["ok", "failed", "failed"]
    assert rows[1]["worst_pct"] == "" and rows[1]["reason"] == samples[1].reason
