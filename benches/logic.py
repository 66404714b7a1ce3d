# Sequencer logic benches

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/zebline_seq.sv", "rtl/zebline_gate_model.sv"]
TESTBENCHES = [
    (["failures"], "zebline_seq_tb",
     ["benches/logic/zebline_macro_model.sv", "benches/logic/zebline_seq_tb.sv"]),
    (["unknown_outputs", "unknown_state"], "zebline_seq_reset_tb",
     ["benches/logic/zebline_seq_reset_tb.sv"]),
]


def result_line(line, names):
    return any(re.match(rf"\s*{re.escape(name)}\s*=", line) is not None for name in names)


def parse_count(text, name):
    """The count on the one line 'name = N' of a testbench log."""
    lines = [line.strip() for line in text.splitlines() if result_line(line, [name])]
    if not lines:
        raise ValueError(f"the log has no '{name} = N' line")
    if len(lines) > 1:
        raise ValueError(f"the log has {len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if match is None:
        raise ValueError(f"cannot read '{lines[0]}'")
    return int(match.group(1))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    return Path(folder).resolve()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ValueError(f"{name} is not on the PATH")
    return path


def run_testbench(names, top, sources, folder, includes=(), parameters=None, rtl=RTL):
    """Counts that one testbench prints, by name.

    Include folders are searched ahead of rtl, so that a test can bring its own holds.
    """
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)

    # compile
    print(f"compiling {top}", flush=True)
    settings = [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command = [tool("iverilog"), "-g2012", *[f"-I{path}" for path in includes], "-Irtl",
               *settings, "-s", top, "-o", str(program), *[str(path) for path in rtl], *sources]
    compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"  iverilog: {line}", flush=True)
    if compiled.returncode != 0:
        raise ValueError(f"iverilog exited with {compiled.returncode} on {top}")
    if not program.is_file():
        raise ValueError(f"iverilog wrote no {program.name}")

    # run, echoing progress but not the result line
    print(f"running {top}", flush=True)
    lines = []
    with subprocess.Popen([tool("vvp"), "-n", str(program)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if not result_line(line, names):
                print(f"  {line.rstrip()}", flush=True)
        status = process.wait()
    text = "".join(lines)
    (folder / f"{top}.log").write_text(text)
    if status != 0:
        raise ValueError(f"vvp exited with {status} on {top}")
    return {name: parse_count(text, name) for name in names}


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    for names, top, sources in TESTBENCHES:
        try:
            counts = run_testbench(names, top, sources, folder)
        except (OSError, ValueError) as error:
            print(f"no figure for {', '.join(names)}: {error}", file=sys.stderr, flush=True)
            failed.extend(names)
            continue
        for name, count in counts.items():
            print(f"{name} = {count}", flush=True)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
