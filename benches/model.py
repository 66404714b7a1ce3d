# Model agreement bench

import os
import time
from pathlib import Path

from zebline import bench, measure, model

FIGURES = (
    ("iunit_a_na", "iunit_a", 1e9),
    ("iunit_b_na", "iunit_b", 1e9),
    ("c_int_pf", "c_int", 1e12),
    ("c_code_ff", "c_code", 1e15),
    ("c_volt_ff_per_v", "c_volt", 1e15),
    ("c_volt_code_ff_per_v", "c_volt_code", 1e15),
    ("gain", "gain", 1),
    ("offset_mv", "offset", 1e3),
    ("r_reset_ohm", "r_reset", 1),
)


def environment(name, file=False):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    if file and not os.path.isfile(value):
        raise ValueError(f"{name} names {value}, which does not exist")
    return value


def progress(started, text):
    print(f"[{time.monotonic() - started:6.1f} s] {text}", flush=True)


def main():
    started = time.monotonic()
    folder = bench.run_folder()
    header = environment("SIGNOFF_HEADER", file=True)
    netlist = environment("SIGNOFF_NETLIST", file=True)
    corner = environment("SIGNOFF_CORNER")

    # check the corner supply against the header
    vdd = model.header_vdd(Path(header).read_text())
    signoff_vdd = measure._number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    if abs(vdd - signoff_vdd) > 1e-9:
        raise ValueError(f"the header sets vdd = {vdd} but SIGNOFF_VDD is {signoff_vdd}")
    progress(started, f"corner {corner}, vdd {vdd} V, run folder {folder}")

    # compile the model into the run folder
    osdi = model.compile_model(folder / "zebline.osdi")
    progress(started, f"compiled {model.SOURCE.name}")

    # take the top and the blocks without the drive
    top = model.subckt_text(model.TOP.read_text(), model.TOP_NAME)
    (folder / "top.spice").write_text(top)
    blocks, ports = model.blocks_subckt(model.TOP.read_text())
    (folder / "blocks.spice").write_text(blocks)

    # unit current and reset switch
    log = model.run_ngspice(folder, "unit.spice",
                            model.unit_deck(header, netlist, "blocks.spice", ports, vdd))
    names = [f"array_{name}_{code}" for name in model.RANGES for code in model.UNIT_CODES]
    units = model.unit_parameters(model.read_printed(log, names + ["reset_current"]))
    progress(started, f"unit current {units['iunit_a'] * 1e9:.4f} nA (A), "
                      f"{units['iunit_b'] * 1e9:.4f} nA (B)")

    # whole capacitance on vint
    model.run_ngspice(folder, "capacitance.spice",
                      model.capacitance_deck(header, netlist, "blocks.spice", ports, vdd))
    values = {code: [model.read_capacitance(folder / model.capacitance_file(code, index))
                     for index in range(len(model.CAPACITANCE_DROPS))]
              for code in model.CAPACITANCE_CODES}
    capacitances = model.capacitance_parameters(values)
    for code, levels in values.items():
        words = ", ".join(f"{value * 1e12:.4f}" for value in levels)
        progress(started, f"code {code} capacitance {words} pF at "
                          f"{', '.join(f'vdd - {drop:g}' for drop in model.CAPACITANCE_DROPS)} V")

    # follower line over the code-15 swing
    model.run_ngspice(folder, "follower.spice",
                      model.follower_deck(header, netlist, "blocks.spice", ports, vdd))
    sweep = measure.read_wrdata(folder / model.FOLLOWER_FILE, ["v(vint)", "v(out)"],
                                scale="v-sweep")
    gain, offset = model.fit_line(sweep["v(vint)"], sweep["v(out)"])
    progress(started, f"follower gain {gain:.5f}, offset {offset * 1e3:.3f} mV")

    parameters = {"iunit_a": units["iunit_a"], "iunit_b": units["iunit_b"],
                  "c_int": capacitances["c_int"], "c_code": capacitances["c_code"],
                  "c_volt": capacitances["c_volt"], "c_volt_code": capacitances["c_volt_code"],
                  "gain": gain, "offset": offset, "r_reset": units["r_reset"]}

    # code-7 row on the transistors
    harness = model.HARNESS.read_text()
    deck = model.row_deck("Zebline model bench, transistor row",
                          model.harness_with(top, harness),
                          [f".include {header}", f".include {netlist}"],
                          file="row_transistors.dat")
    model.run_ngspice(folder, "row_transistors.spice", deck)
    slope_transistors = model.row_slope(folder / "row_transistors.dat", model.MODEL_CODE,
                                        bounded=False)
    progress(started, f"transistor row {-slope_transistors * 1e-3:.4f} mV/us")

    # code-7 row on the model
    deck = model.row_deck("Zebline model bench, model row",
                          model.harness_with(model.model_subckt(parameters), harness),
                          [f".param vdd={vdd:.6g}"], osdi=osdi, file="row_model.dat")
    model.run_ngspice(folder, "row_model.spice", deck)
    slope_model = model.row_slope(folder / "row_model.dat", model.MODEL_CODE)
    progress(started, f"model row {-slope_model * 1e-3:.4f} mV/us")

    # report
    error = 100 * abs(slope_model - slope_transistors) / abs(slope_transistors)
    bench.report("code7_error_pct", error)
    for figure, name, scale in FIGURES:
        bench.report(figure, parameters[name] * scale)
    bench.report("slope_transistors_mv_per_us", -slope_transistors * 1e-3)
    bench.report("slope_model_mv_per_us", -slope_model * 1e-3)
    for name in model.RANGES:
        for code in model.UNIT_CODES[:-1]:
            key = f"unit_{name}_code{code}_pct"
            bench.report(key, units[key])
    for code, mean in capacitances["c_means"].items():
        bench.report(f"c_code{code}_pf", mean * 1e12)


bench.run(main)
