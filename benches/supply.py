# Supply sensitivity post-processing

import numpy as np

from zebline import bench, measure

SENSITIVITY_FREQUENCY = 1e3


def main():
    start = float(bench.load("supply_op.dat", ["start_level"])["start_level"][0])

    # start level against the supply, low in frequency
    ac = bench.load("supply_ac.dat", ["out_gain", "vint_gain"])
    frequency = ac["frequency"]
    if not frequency[0] <= SENSITIVITY_FREQUENCY <= frequency[-1]:
        raise ValueError(f"the AC record does not reach {SENSITIVITY_FREQUENCY:g} Hz")
    gain = float(np.interp(SENSITIVITY_FREQUENCY, frequency, ac["out_gain"]))

    # noise sampled on vint when the reset opens, over every frequency that the switch passes
    noise = bench.load("supply_noise.dat", ["frequency", "onoise_spectrum"])
    sampled = measure.integrate_noise(noise["frequency"], abs(noise["onoise_spectrum"]),
                                      f_low=1.0, f_high=10e9)

    # print only once every record has been read
    bench.report("start_level_mv", start * 1e3)
    bench.report("start_per_supply_mv_per_v", gain * 1e3)
    bench.report("reset_noise_uvrms", sampled * 1e6)


bench.run(main)
