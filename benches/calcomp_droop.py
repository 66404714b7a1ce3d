# Calibration comparator droop post-processing

from zebline import bench, calcomp

VECTORS = ["v(out)", "v(cal_trip)", "v(cal_az)", "v(cal_sel0)", "v(cal_sel1)"]
HOLD = 10e-6


def main():
    data = bench.load("calcomp_droop.dat", VECTORS)
    t, out = data["time"], data["v(out)"]

    # depth of the first crossing below the auto-zero level, after each auto-zero
    zeroed = calcomp.edges(data, "v(cal_az)", rising=False, count=3)
    depths = []
    for index, start in enumerate(zeroed):
        stop = zeroed[index + 1] if index + 1 < len(zeroed) else t[-1]
        level = bench.value_at(t, out, start)
        crossing = calcomp.trip(data, start, stop, level)
        held = crossing - start
        if index > 0 and held < HOLD:
            raise ValueError(f"crossing {index + 1} comes {held * 1e6:.3g} us after its auto-zero, "
                             f"not after a hold of {HOLD * 1e6:.3g} us")
        depths.append(level - bench.value_at(t, out, crossing))
        print(f"crossing {index + 1}: {held * 1e6:.4f} us after the auto-zero, "
              f"{depths[-1] * 1e3:.4f} mV below its level", flush=True)

    # the threshold rises as the depth falls
    bench.report("droop_mv", (depths[0] - depths[1]) * 1e3)
    bench.report("droop_apart_mv", (depths[0] - depths[2]) * 1e3)


bench.run(main)
