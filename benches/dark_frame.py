# Dark frame noise post-processing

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
    header, values = (bench.run_folder() / "dark_frame_contributions.dat").read_text().split("\n")[:2]
    totals = {}
    for name, value in zip(header.split(), values.split()):
        device = re.fullmatch(r"onoise_total\.m\.(.+)\.msky130_fd_pr__\w+", name)
        resistor = re.fullmatch(r"onoise_total_r\.(.+\.r(?:head|body))", name)
        match = device or resistor
        if match:
            totals[match.group(1)] = float(value)
    print("largest contributions, 100 kHz to 2 GHz (uVrms):", flush=True)
    for name, value in sorted(totals.items(), key=lambda item: -item[1])[:8]:
        print(f"  {name:40s} {value * 1e6:8.3f}", flush=True)

    # integrate the output density
    noise = bench.load("dark_frame_noise.dat", ["frequency", "onoise_spectrum"])
    density = noise["onoise_spectrum"]
    rms = measure.integrate_noise(noise["frequency"], abs(density))
    bench.report("noise_uvrms", rms * 1e6)


bench.run(main)
