# Dark frame noise post-processing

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

    # integrate the output density
    noise = bench.load("dark_frame_noise.dat", ["frequency", "onoise_spectrum"])
    density = noise["onoise_spectrum"]
    rms = measure.integrate_noise(noise["frequency"], abs(density))
    bench.report("noise_uvrms", rms * 1e6)


bench.run(main)
