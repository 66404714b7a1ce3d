# Datasheet plots

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from zebline import bench, measure

CORNERS = ["tt", "ss_1v62_m40c", "ff_1v98_85c"]


def record(folder, bench_name, corner, name):
    path = Path(folder) / "spec" / bench_name / corner / name
    if not path.is_file():
        raise SystemExit(f"missing {path}; run the {bench_name} bench at {corner} first")
    return path


def row_start(data):
    falls, _ = bench.reset_edges(data)
    return falls


def plot_corners(target, trace, labels, log=False, marker=None):
    """Draw the curve that trace gives for each corner, an (x, y) pair, and save the figure."""
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        x, y = trace(corner)
        (axis.loglog if log else axis.plot)(x, y, label=corner)
    if marker is not None:
        axis.axvline(marker, color="grey", linewidth=0.8, linestyle="--")
    x_label, y_label, title = labels
    axis.set_xlabel(x_label)
    axis.set_ylabel(y_label)
    axis.set_title(title)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(figure, target)


def plot_ramps(folder, target, view):
    """Code-15 row at each corner, aligned at the fall of rst."""
    def trace(corner):
        data = measure.read_wrdata(record(folder, "ramp", corner, "ramp.dat"), ["v(rst)", "v(out)"])
        t = data["time"] - row_start(data)[0]
        shown = (t >= -0.5e-6) & (t <= 4.8e-6)
        return t[shown] * 1e6, data["v(out)"][shown]

    plot_corners(target, trace, ("time after rst falls (us)", "out (V)",
                                 f"Code-15 row after power-up, range A, {view}"))


def plot_inl(folder, target, view):
    """Distance of the code-15 row from its endpoint line at each corner."""
    def trace(corner):
        data = measure.read_wrdata(record(folder, "row_conversion", corner, "row_conversion.dat"),
                                   ["v(rst)", "v(out)"])
        start = row_start(data)[1]
        t, residual = measure.inl_trace(data["time"], data["v(out)"], start)
        return (t - start) * 1e6, residual * 1e6

    plot_corners(target, trace, ("time after rst falls (us)", "out less endpoint line (uV)",
                                 f"INL of the code-15 row, range A, {view}"))


def plot_noise(folder, target, view):
    """Output noise density mid-ramp at each corner, with the band's lower edge marked."""
    def trace(corner):
        data = measure.read_wrdata(record(folder, "dark_frame", corner, "dark_frame_noise.dat"),
                                   ["onoise_spectrum"])
        return data["frequency"], np.abs(data["onoise_spectrum"]) * 1e9

    plot_corners(target, trace, ("frequency (Hz)", ".noise estimate at out (nV/sqrt(Hz))",
                                 f"Output noise at code 15 mid-ramp, {view}"),
                 log=True, marker=200e3)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a sign-off run")
    parser.add_argument("folder", nargs="?", default="build/signoff/zebline")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--view", default="extracted core")
    args = parser.parse_args()
    doc = Path(args.doc)
    plot_ramps(args.folder, doc / "ramp_corners.png", args.view)
    plot_inl(args.folder, doc / "inl.png", args.view)
    plot_noise(args.folder, doc / "noise.png", args.view)


if __name__ == "__main__":
    main()
