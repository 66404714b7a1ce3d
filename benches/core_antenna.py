# Antenna check of the drawn core

import os
import re
import subprocess
from pathlib import Path

from zebline import bench

GDS = Path("build/gds/zebline_core.gds")
CELL = "zebline_core"
TIME_LIMIT = 600

VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)\s*$")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)\s*$")
FINISHED = "antennacheck finished."

SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
"""


def count_violations(log):
    """Antenna violations that Magic's antennacheck reports in its log, with their planes."""
    lines = log.splitlines()
    if not any(line.strip() == FINISHED for line in lines):
        raise ValueError("the antenna check did not finish")
    if not any(line.strip() == "Running antenna checks." for line in lines):
        raise ValueError("the antenna check never started")
    planes = []
    for index, line in enumerate(lines):
        match = VIOLATION.match(line.strip())
        if not match:
            if line.strip().startswith("Antenna violation"):
                raise ValueError(f"unreadable line {line.strip()!r}")
            continue
        ratio = RATIO.match(lines[index + 1].strip()) if index + 1 < len(lines) else None
        if not ratio:
            raise ValueError(f"violation on {match[1]} gives no ratio")
        planes.append(match[1])
    return planes


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's Magic set-up cannot be found")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise ValueError(f"{rc} does not exist")
    return rc


def run_check(gds, cell, folder):
    """Run Magic's antenna check on a layout in folder and return its log."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ValueError(f"layout {gds} does not exist")
    folder = Path(folder)
    (folder / "antenna.tcl").write_text(SCRIPT.format(gds=gds, cell=cell))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()),
                                 "antenna.tcl"], cwd=folder, capture_output=True, text=True,
                                timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise ValueError("magic is not on the path") from None
    except subprocess.TimeoutExpired:
        raise ValueError(f"magic did not finish in {TIME_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / "antenna.log").write_text(log)
    if result.returncode != 0:
        raise ValueError(f"magic exited with {result.returncode}")
    return log


def check_netlist(path, cell=CELL):
    """Raise unless the netlist under judgement holds the drawn cell."""
    if not path or not Path(path).is_file():
        raise ValueError(f"SIGNOFF_NETLIST names {path!r}, which is not a file")
    if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", Path(path).read_text()):
        raise ValueError(f"{path} holds no subcircuit {cell}")


def main():
    folder = bench.run_folder()
    check_netlist(os.environ.get("SIGNOFF_NETLIST"))
    planes = count_violations(run_check(GDS, CELL, folder))
    print(f"antenna violations by plane: {', '.join(planes) or 'none'}", flush=True)
    bench.report("violations", len(planes))


if __name__ == "__main__":
    bench.run(main)
