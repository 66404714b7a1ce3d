# Row conversion post-processing

from zebline import bench, measure


def main():
    data = bench.load("row_conversion.dat", ["v(rst)", "v(out)"])
    falls, _ = bench.reset_edges(data, count=2)
    t, out = data["time"], data["v(out)"]

    # check both rows swung, then take INL
    for code, start in zip((0, 15), falls):
        measure.check_swing(t, out, start, bench.nominal_swing(code))
    inl = {code: measure.inl(t, out, start) for code, start in zip((0, 15), falls)}
    for code, value in inl.items():
        bench.report(f"inl_code{code}_uv", value * 1e6)


bench.run(main)
