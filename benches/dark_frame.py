# Dark frame noise post-processing

import math
import re

from zebline import bench, measure

CURRENT_WINDOW = (3.1e-6, 9.4e-6)
LEVEL_WINDOW = 20e-3


def main():
    hold = bench.load("dark_frame_op.dat", ["hold_current", "level_error"])
    current = float(hold["hold_current"][0])
    error = float(hold["level_error"][0])
    print(f"array current {current * 1e6:.4g} uA, vint {error * 1e3:+.3g} mV from mid-ramp",
          flush=True)

    # refuse a dead or misbiased circuit
    if not CURRENT_WINDOW[0] <= current <= CURRENT_WINDOW[1]:
        raise ValueError(f"array current {current * 1e6:.4g} uA lies outside "
                         f"{CURRENT_WINDOW[0] * 1e6:.3g} to {CURRENT_WINDOW[1] * 1e6:.3g} uA")
    if abs(error) > LEVEL_WINDOW:
        raise ValueError(f"vint sits {error * 1e3:+.3g} mV from mid-ramp, beyond "
                         f"{LEVEL_WINDOW * 1e3:.3g} mV")

    # list the largest device contributions, integrated by the simulator over 100 kHz to 2 GHz
    contributions = bench.run_folder() / "dark_frame_contributions.dat"
    if not contributions.is_file():
        raise ValueError(f"{contributions} does not exist")
    lines = contributions.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise ValueError(f"{contributions} holds no values under its header")
    names, words = lines[0].split(), lines[1].split()
    if len(names) != len(words):
        raise ValueError(f"{contributions} has {len(names)} names but {len(words)} values")
    totals = {}
    for name, word in zip(names, words):
        device = re.fullmatch(r"onoise_total\.m\.(.+)\.msky130_fd_pr__\w+", name)
        resistor = re.fullmatch(r"onoise_total_r\.(.+\.r(?:head|body))", name)
        match = device or resistor
        if match:
            try:
                value = float(word)
            except ValueError:
                raise ValueError(f"{contributions} gives {name} as {word!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{contributions} gives {name} as {value}")
            totals[match.group(1)] = value
    if not totals:
        raise ValueError(f"{contributions} names no device or resistor contribution")
    print("largest contributions, 100 kHz to 2 GHz (uVrms):", flush=True)
    for name, value in sorted(totals.items(), key=lambda item: -item[1])[:8]:
        print(f"  {name:40s} {value * 1e6:8.3f}", flush=True)

    # integrate the output density
    noise = bench.load("dark_frame_noise.dat", ["frequency", "onoise_spectrum"])
    density = noise["onoise_spectrum"]
    rms = measure.integrate_noise(noise["frequency"], abs(density))
    bench.report("noise_uvrms", rms * 1e6)


bench.run(main)
