# Pin bench post-processing

import numpy as np

from zebline import bench

PINS = ["rst", "b0", "b1", "b2", "b3", "rng"]
READ_FREQUENCY = 1e6
CHECK_FREQUENCY = 10e6

# Each rst level has two input states, one with every other pin high and one with every other
# pin low, and the pin's figure is the larger of the two.
STATES = {"high": ["reset_high_ones", "reset_high_zeros"],
          "low": ["reset_low_ones", "reset_low_zeros"]}
RANGE_STATES = {"a": "reset_high_ones", "b": "reset_high_zeros"}

# A pin whose figure moves by more than this from 1 to 10 MHz is not a plain capacitance.
FLATNESS = 0.1
IREF_LOW = 0.2
IREF_HIGH = 1.98


def capacitance(state, pin):
    data = bench.load(f"pins_{state}_{pin}.dat", ["frequency", "capacitance"])
    frequency = data["frequency"]
    if not (frequency[0] <= READ_FREQUENCY and CHECK_FREQUENCY <= frequency[-1]):
        raise ValueError(f"the AC record of {pin} does not span {READ_FREQUENCY:g} to "
                         f"{CHECK_FREQUENCY:g} Hz")
    value = float(np.interp(READ_FREQUENCY, frequency, data["capacitance"]))
    higher = float(np.interp(CHECK_FREQUENCY, frequency, data["capacitance"]))
    if value <= 0:
        raise ValueError(f"{pin} reads {value * 1e15:.4g} fF in state {state}")
    if abs(higher - value) > FLATNESS * value:
        raise ValueError(f"{pin} reads {value * 1e15:.4g} fF at 1 MHz and {higher * 1e15:.4g} fF "
                         f"at 10 MHz in state {state}, so it is not a plain capacitance")
    return value


def iref_level(state):
    level = float(bench.load(f"pins_{state}_op.dat", ["iref_level"])["iref_level"][0])
    if not IREF_LOW < level < IREF_HIGH:
        raise ValueError(f"iref sits at {level:.4g} V in state {state}, so the operating point "
                         f"is not the macro's")
    return level


def main():
    levels = {name: iref_level(state) for name, state in RANGE_STATES.items()}
    figures = {}
    for pin in PINS:
        for reset, states in STATES.items():
            figures[f"cap_{pin}_reset_{reset}_ff"] = max(capacitance(state, pin)
                                                        for state in states)

    # print only once every record has been read
    for name, level in levels.items():
        bench.report(f"iref_range_{name}_mv", level * 1e3)
    for name, value in figures.items():
        bench.report(name, value * 1e15)


bench.run(main)
