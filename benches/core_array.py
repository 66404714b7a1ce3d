# Core array current post-processing

import re

from zebline import bench, measure

CODES = 16
LINE = re.compile(r"array_current\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_currents(text):
    """Array current of every code in both ranges, from the bench's echo lines."""
    currents = {}
    for line in text.splitlines():
        if not line.startswith("array_current"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable line {line.strip()!r}")
        try:
            range_b, code, current = int(match[1]), int(match[2]), float(match[3])
        except ValueError:
            raise ValueError(f"unreadable line {line.strip()!r}") from None
        if (range_b, code) in currents:
            raise ValueError(f"range {range_b} code {code} appears twice")
        currents[(range_b, code)] = current
    missing = [key for key in ((r, c) for r in (0, 1) for c in range(CODES)) if key not in currents]
    if missing:
        raise ValueError(f"{len(missing)} of {2 * CODES} currents are missing, first range "
                         f"{missing[0][0]} code {missing[0][1]}")
    return currents


def main():
    log = bench.run_folder() / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} does not exist")
    currents = read_currents(log.read_text(errors="replace"))

    # refuse a dead or misbiased array
    errors = []
    for range_b in (0, 1):
        values = [currents[(range_b, code)] for code in range(CODES)]
        unit = bench.UNIT_CURRENT / (4 if range_b else 1)
        for code, value in enumerate(values):
            nominal = (code + 1) * unit
            if not abs(value - nominal) < 0.5 * nominal:
                raise ValueError(f"range {'B' if range_b else 'A'} code {code} draws "
                                 f"{value * 1e9:.4g} nA against a nominal {nominal * 1e9:.4g} nA")
        range_errors = measure.code_errors(values)
        print(f"range {'B' if range_b else 'A'} errors (%): "
              + " ".join(f"{error:+.3f}" for error in range_errors), flush=True)
        errors += range_errors
    bench.report("worst_error_pct", abs(measure.worst(errors)))


bench.run(main)
