# Ramp plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from zebline import measure


def main(folder, target):
    files = sorted(Path(folder).glob("**/ramp.dat"))
    if not files:
        raise SystemExit(f"no ramp.dat under {folder}; run the ramp bench first")
    data = measure.read_wrdata(files[-1], ["v(rst)", "v(out)", "v(vint)"])
    t = data["time"] * 1e6

    # plot the row after the power-up hold
    window = t >= t[-1] - 7
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(t[window], data["v(vint)"][window], label="vint")
    axis.plot(t[window], data["v(out)"][window], label="out")
    axis.plot(t[window], data["v(rst)"][window], label="rst", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"Code-15 row, range A, extracted core ({files[-1].parent.name})")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target} from {files[-1]}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
