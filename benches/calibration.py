# Calibration bench post-processing

from zebline import bench, calibration


def main():
    data = bench.load("calibration.dat", calibration.VECTORS + list(bench.BIAS_LINES))
    for name, value in calibration.figures_of(data, bench.BIAS_LINES).items():
        bench.report(name, value)


bench.run(main)
