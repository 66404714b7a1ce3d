# Trim hold post-processing

from zebline import bench

# 0.05 % of the unit current on each gate line, as the calibration budget's settling residue
TRIM_BAND = 0.05e-3
LINES = {vector: name for vector, (name, _) in bench.GATE_LINES.items()}
CHANGES = 3
MERGE = 0.1e-6


def code_changes(data):
    """Times at which bit 6 or bit 7 changes, at half the supply, in order."""
    changes = []
    for vector in ("v(t6)", "v(t7)"):
        level = 0.5 * float(max(data[vector]))
        if level < 0.5:
            raise ValueError(f"{vector} never rises above {2 * level:.3g} V")
        changes += bench.crossings(data["time"], data[vector], level, falling=False)
        changes += bench.crossings(data["time"], data[vector], level, falling=True)
    # bits that change together count once
    times = []
    for change in sorted(changes):
        if not times or change - times[-1] > MERGE:
            times.append(change)
    if len(times) != CHANGES:
        raise ValueError(f"expected {CHANGES} trim changes, found {len(times)}")
    return times


def main():
    data = bench.load("trim_hold.dat", ["v(t6)", "v(t7)", *LINES])
    t = data["time"]
    changes = code_changes(data)
    ends = changes[1:] + [float(t[-1])]

    # time each gate line after each change
    worst = {}
    for vector, name in LINES.items():
        times = [bench.settled_at(t, data[vector], change, end, TRIM_BAND, name)
                 for change, end in zip(changes, ends)]
        steps = [bench.value_at(t, data[vector], end) - bench.value_at(t, data[vector], change)
                 for change, end in zip(changes, ends)]
        print(f"{name}: steps " + ", ".join(f"{step * 1e3:+.2f}" for step in steps)
              + " mV, settled after " + ", ".join(f"{time * 1e6:.2f}" for time in times) + " us",
              flush=True)
        if min(abs(step) for step in steps) < 20 * TRIM_BAND:
            raise ValueError(f"{name} hardly moves with the trim, so the record shows no step")
        worst[vector] = max(times)
    bench.report("mirror_settle_us", worst["v(xdut.iref_t)"] * 1e6)
    bench.report("array_settle_us", worst["v(xdut.xcore.gate)"] * 1e6)
    bench.report("trim_settle_us", max(worst.values()) * 1e6)


bench.run(main)
