# Zebline gm/ID tables

import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "zebline" / "tables"
SPICEINIT = ROOT / "benches" / "blocks"

TEMPERATURE = 27
SUPPLY = 1.8
VDS = 0.5
WIDTH = 5.0
DIFFUSION = 0.29
NOISE_FREQUENCY = 200e3
WORKERS = 2

DEVICES = {
    "nfet_01v8": {"lengths": (0.5, 1.0, 4.0, 20.0), "vgs": (0.20, 1.20)},
    "pfet_01v8": {"lengths": (0.35, 1.0, 4.0), "vgs": (0.20, 1.30)},
}
VGS_STEP = 0.025

UNIT_WIDTH = 2.5
UNIT_LENGTH = 20.0
UNIT_CURRENTS = (390e-9, 97.5e-9)
SAMPLES = 200
SEED = 1

# Loop transimpedance of the mismatch bench in ohms. With gm near 4 uS the loop
# gain is about 4000, so the forced current is off by 0.03 %.
SERVO_GAIN = 1e9


class RunError(Exception):
    pass


def model_library():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set, so the kit's model library cannot be found; "
                       "set it to the folder that holds sky130A")
    kit = Path(root)
    if (kit / "sky130A").is_dir():
        kit = kit / "sky130A"
    library = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RunError(f"model library {library} not found")
    return library


def geometry(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def parameter(index, polarity, name):
    return f"@m.xm{index}.msky130_fd_pr__{polarity}_01v8[{name}]"


def sweep_deck(device, models):
    polarity = device.split("_")[0]
    lengths = DEVICES[device]["lengths"]
    low, high = DEVICES[device]["vgs"]
    steps = int(round((high - low) / VGS_STEP))
    values = " ".join(f"{low + step * VGS_STEP:.4f}" for step in range(steps + 1))

    lines = [
        f"* Zebline {device} gm/ID sweep",
        f".lib {models} tt",
        f".temp {TEMPERATURE}",
        f"vsupply vdd 0 {SUPPLY}",
    ]

    # place one instance per length
    for index, length in enumerate(lengths, 1):
        if polarity == "nfet":
            source, drain_bias = "0", VDS
        else:
            source, drain_bias = "vdd", SUPPLY - VDS
        lines += [
            f"vdrain{index} bias{index} 0 {drain_bias}",
            # The inductor holds Vds at DC and opens the drain at 200 kHz, so
            # the noise run sees the device's own output resistance.
            f"lchoke{index} bias{index} d{index} 1e9",
            f"vgate{index} g{index} 0 dc 0 ac 1",
            f"xm{index} d{index} g{index} {source} {source} sky130_fd_pr__{device} "
            f"W={WIDTH} L={length} nf=1 {geometry(WIDTH)}",
        ]

    # sweep gate and read device
    lines += [".control", f"foreach vgs {values}"]
    for index in range(1, len(lengths) + 1):
        gate = "$vgs" if polarity == "nfet" else f"{SUPPLY}-$vgs"
        lines.append(f"let gate = {gate}")
        lines.append(f"alter vgate{index} dc=$&gate")
    lines.append("op")
    for index in range(1, len(lengths) + 1):
        names = ("gm", "gds", "id", "vdsat")
        for name in names:
            lines.append(f"let {name}{index} = {parameter(index, polarity, name)}")
        values_line = " ".join(f"$&{name}{index}" for name in names)
        lines.append(f'echo "row {index} $vgs {values_line}"')
    for index in range(1, len(lengths) + 1):
        lines += [
            f"noise v(d{index}) vgate{index} dec 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
            f"let flicker = onoise.m.xm{index}.msky130_fd_pr__{device}.1overf",
            "let total = onoise_spectrum",
            "let input = inoise_spectrum",
            f'echo "noise {index} $vgs $&flicker $&total $&input"',
        ]
    lines += ["destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"



def echo_samples(label, current):
    """Control lines that print the gate voltage and current of every sample."""
    lines = []
    for index in range(1, SAMPLES + 1):
        lines += [
            f"let vgs = v(g{index})",
            f"let current = i(vsense{index})",
            f'echo "{label} {current:g} {index} $&vgs $&current"',
        ]
    return lines

def mismatch_deck(models):
    lines = [
        "* Zebline unit device mismatch",
        f".lib {models} tt_mm",
        f".option seed={SEED}",
        f".temp {TEMPERATURE}",
        f"vdrain drain 0 {VDS}",
        "vfixed fixed 0 0.6",
        "vservo servo 0 1",
        f"vtarget target 0 {UNIT_CURRENTS[0]}",
    ]

    # servo each gate onto the target current
    for index in range(1, SAMPLES + 1):
        lines += [
            f"vsense{index} drain d{index} 0",
            f"bgate{index} g{index} 0 v = v(fixed) + v(servo)*{SERVO_GAIN:g}*"
            f"(v(target) - i(vsense{index}))",
            f"xm{index} d{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 "
            f"W={UNIT_WIDTH} L={UNIT_LENGTH} nf=1 {geometry(UNIT_WIDTH)}",
        ]

    # force current, then hold gate at the mean
    gates = " + ".join(f"v(g{index})" for index in range(1, SAMPLES + 1))
    lines.append(".control")
    for current in UNIT_CURRENTS:
        lines += [
            f"alter vtarget dc={current:g}",
            "alter vservo dc=1",
            "op",
        ]
        lines += echo_samples("gate", current)
        lines += [
            f"let mean = ({gates})/{SAMPLES}",
            "alter vfixed dc=$&mean",
            "alter vservo dc=0",
            "op",
        ]
        lines += echo_samples("fixed", current)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, deck, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(SPICEINIT), OMP_NUM_THREADS="1")
    print(f"running {name}", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, env=environment,
            capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise RunError(f"{name}: ngspice exited with {result.returncode}: " + " | ".join(tail))
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "singular matrix" in line.lower():
            raise RunError(f"{name}: ngspice reported {line.strip()!r}")
    print(f"finished {name} in {time.monotonic() - start:.1f} s", flush=True)
    return result.stdout


def records(output, tag):
    rows = []
    for line in output.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == tag:
            try:
                rows.append([float(token) for token in tokens[1:]])
            except ValueError:
                raise RunError(f"unreadable {tag} line: {line.strip()!r}") from None
    return rows


def sweep_table(device, output):
    lengths = DEVICES[device]["lengths"]
    flicker = {}
    for index, vgs, onoise_flicker, onoise_total, inoise_total in records(output, "noise"):
        if onoise_total <= 0:
            continue
        # refer the flicker part to the gate with the run's own gain
        flicker[(int(index), round(vgs, 4))] = onoise_flicker * inoise_total / onoise_total

    table = []
    for index, vgs, gm, gds, drain_current, vdsat in records(output, "row"):
        drain_current = abs(drain_current)
        if drain_current <= 0 or gds <= 0:
            continue
        key = (int(index), round(vgs, 4))
        if key not in flicker:
            raise RunError(f"{device}: no noise result at L index {key[0]}, vgs {key[1]}")
        table.append((lengths[int(index) - 1], vgs, gm / drain_current, drain_current / WIDTH,
                      gm / gds, abs(vdsat), flicker[key]))
    table.sort()
    expected = len(lengths) * (int(round(np.diff(DEVICES[device]["vgs"])[0] / VGS_STEP)) + 1)
    if len(table) != expected:
        raise RunError(f"{device}: {len(table)} table rows, expected {expected}")
    if not all(math.isfinite(value) for row in table for value in row):
        raise RunError(f"{device}: table holds a non-finite value")
    return table


def mismatch_table(output):
    table = []
    for current in UNIT_CURRENTS:
        servo = [row for row in records(output, "gate") if math.isclose(row[0], current, rel_tol=1e-3)]
        fixed = [row for row in records(output, "fixed") if math.isclose(row[0], current, rel_tol=1e-3)]
        if len(servo) != SAMPLES or len(fixed) != SAMPLES:
            raise RunError(f"mismatch run at {current * 1e9:g} nA gave {len(servo)} and "
                           f"{len(fixed)} samples, expected {SAMPLES}")
        gates = np.array([row[2] for row in servo])
        forced = np.array([row[3] for row in servo])
        if np.max(np.abs(forced / current - 1)) > 1e-3:
            raise RunError(f"mismatch servo missed {current * 1e9:g} nA")
        currents = np.array([row[3] for row in fixed])
        if np.ptp(gates) <= 0 or np.ptp(currents) <= 0:
            raise RunError("mismatch run shows no spread, so tt_mm drew nothing")
        table.append((current * 1e9, SAMPLES, float(np.mean(gates)),
                      float(np.std(gates, ddof=1)) * 1e3,
                      float(np.std(currents, ddof=1) / np.mean(currents)) * 100))
    return table


def write(path, header, columns, table, formats):
    lines = [f"# generated by zebline/gmid.py from {header}", ",".join(columns)]
    for row in table:
        lines.append(",".join(format(value, fmt) for value, fmt in zip(row, formats)))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)} ({len(table)} rows)", flush=True)


def main():
    start = time.monotonic()
    try:
        models = model_library()
    except RunError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    TABLES.mkdir(parents=True, exist_ok=True)

    jobs = {device: sweep_deck(device, models) for device in DEVICES}
    jobs["unit_mismatch"] = mismatch_deck(models)
    try:
        with tempfile.TemporaryDirectory(prefix="zebline-gmid-") as folder:
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                futures = {name: pool.submit(run, name, deck, Path(folder))
                           for name, deck in jobs.items()}
                outputs = {name: future.result() for name, future in futures.items()}

            # build every table before writing any
            files = []
            columns = ("L_um", "vgs", "gm_id", "id_w", "gm_gds", "vdsat", "flicker_200k")
            formats = (".4g", ".4f", ".5g", ".5g", ".5g", ".5g", ".4g")
            for device in DEVICES:
                polarity = "|Vds|" if device.startswith("pfet") else "Vds"
                header = (f"ngspice DC operating points and .noise at {NOISE_FREQUENCY / 1e3:g} kHz "
                          f"of sky130_fd_pr__{device}, tt, {TEMPERATURE} C, W = {WIDTH:g} um, "
                          f"nf = 1, {polarity} = {VDS} V, source on body; vgs is |Vgs| in V, "
                          f"id_w in A/um, vdsat in V, flicker_200k in V/rtHz at the gate")
                files.append((f"{device}.csv", header, columns,
                              sweep_table(device, outputs[device]), formats))
            header = (f"ngspice operating points of {SAMPLES} instances of sky130_fd_pr__nfet_01v8 "
                      f"W = {UNIT_WIDTH:g} um L = {UNIT_LENGTH:g} um, tt_mm, seed {SEED}, "
                      f"{TEMPERATURE} C, Vds = {VDS} V; sigma_vgs at the forced current, "
                      f"sigma_id at the mean gate voltage")
            files.append(("unit_mismatch.csv", header,
                          ("id_na", "samples", "vgs_mean", "sigma_vgs_mv", "sigma_id_pct"),
                          mismatch_table(outputs["unit_mismatch"]), (".4g", "d", ".5f", ".4f", ".4f")))

        # write tables
        for name, header, columns, table, formats in files:
            if not table:
                raise RunError(f"{name} would be empty")
        for name, header, columns, table, formats in files:
            write(TABLES / name, header, columns, table, formats)
    except RunError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    print(f"gmid done in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
