# Model agreement bench

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from zebline import bench, measure, model


# the code-15 row keeps its reset this long after the row, for the settling
RESET_TAIL = 2e-6

# kicked rows end this long after the kick
KICK_TAIL = 0.3e-6

# held mid-ramps compared on the model, as range and code
NOISE_HOLDS = (("a", 15), ("a", 0), ("b", 15))

# ngspice runs of the transistors that need no fitted parameter run beside the fitting, this
# many at once, one thread and one folder or set of file names each
WORKERS = 3

# rows compared on both views, as name, code, supply step and tail after the row
ROWS = (("code7", 7, 0.0, 0.5e-6), ("code15", 15, 0.0, RESET_TAIL), ("step", 15, None, 0.5e-6))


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
    center = vdd - model.CENTER_DROP
    # whole paths, because some runs work in folders of their own
    includes = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]

    # compile the model into the run folder
    osdi = model.compile_model(folder / "zebline.osdi")
    progress(started, f"compiled {model.SOURCE.name}")

    # take the top and the blocks without the drive
    top = model.subckt_text(model.TOP.read_text(), model.TOP_NAME)
    (folder / "top.spice").write_text(top)
    blocks, ports = model.blocks_subckt(model.TOP.read_text())
    (folder / "blocks.spice").write_text(blocks)
    deck_args = (header, netlist, "blocks.spice", ports, vdd)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        characterise(started, folder, corner, vdd, center, includes, osdi, top, deck_args, pool)
    finally:
        # a failed run drops the runs not yet started and waits for those under way
        pool.shutdown(wait=True, cancel_futures=True)


def transistor_runs(pool, folder, transistors, includes):
    """Start every run of the transistors that needs no fitted parameter; futures by name."""
    futures = {}
    for name in model.CALCOMP_BENCHES:
        run = folder / name
        run.mkdir(exist_ok=True)
        deck = model.calcomp_deck((model.ROOT / "benches" / f"{name}.spice").read_text(), includes)
        futures[name] = pool.submit(calcomp_run, run, name, deck)
    for code in model.INJECTION_FILES:
        deck = model.injection_deck(f"Zebline model bench, reset release at code {code}",
                                    transistors, includes, code, model.INJECTION_FILES[code])
        futures[f"injection_{code}"] = pool.submit(model.run_ngspice, folder,
                                                   f"injection_{code}.spice", deck)
    # the dark-frame deck writes fixed file names, so each hold runs in a folder of its own
    for name, code in NOISE_HOLDS:
        run = folder / f"dark_frame_{name}{code}"
        run.mkdir(exist_ok=True)
        deck = model.dark_frame_deck(transistors, includes, model.DARK_FRAME.read_text(),
                                     code=code, range_b=name == "b")
        futures[f"dark_frame_{name}{code}"] = pool.submit(
            model.run_ngspice, run, f"dark_frame_{name}{code}.spice", deck)
    for name, code, supply_step, tail in ROWS:
        file = f"row_{name}_transistors.dat"
        deck = model.row_deck("Zebline model bench, transistors row", transistors, includes,
                              code=code, supply_step=model.STEP_SIZE if supply_step is None
                              else supply_step, file=file, step=model.ROW_STEP, tail=tail)
        futures[f"row_{name}"] = pool.submit(model.run_ngspice, folder,
                                             f"row_{name}_transistors.spice", deck)
    for charge in (0.0, *model.KICK_CHARGES):
        name = model.kick_name(charge) if charge else "kick_none"
        deck = model.row_deck("Zebline model bench, transistors kick", transistors, includes,
                              code=15, file=f"{name}_transistors.dat", step=model.MODEL_STEP,
                              kick=charge, stop=kick_stop())
        futures[name] = pool.submit(model.run_ngspice, folder, f"{name}_transistors.spice", deck)
    return futures


def calcomp_run(run, name, deck):
    model.run_ngspice(run, f"{name}.spice", deck)
    return model.run_post(f"benches.{name}", run)


def kick_stop():
    return model.kick_start() + model.KICK_LENGTH + model.KICK_EDGE + KICK_TAIL


def characterise(started, folder, corner, vdd, center, includes, osdi, top, deck_args, pool):
    """Fit the model card at one corner, then compare rows of the model with the transistors."""
    harness = model.harness_text()
    transistors = model.harness_with(top, harness)
    futures = transistor_runs(pool, folder, transistors, includes)

    # group currents, bench current, supply current and reset switch
    log = model.run_ngspice(folder, "unit.spice", model.unit_deck(*deck_args))
    units = model.unit_parameters(model.read_printed(log, model.unit_names()), vdd)
    words = ", ".join(f"{group} {units[model.group_parameter(group, 'a')] * 1e9:.3f}"
                      for group in model.GROUPS)
    progress(started, f"range A groups {words} nA, sums off by {units['sum_error_a_pct']:+.4f} % "
                      f"(A) and {units['sum_error_b_pct']:+.4f} % (B)")
    progress(started, f"bench exponent {units['bench_exponent']:.4f}, supply "
                      f"{units['i_supply'] * 1e6:.2f} uA")

    # reference current at the nominal trim and at its ends
    log = model.run_ngspice(folder, "trim.spice", model.trim_deck(*deck_args))
    trim = model.trim_parameters(model.read_printed(log, model.trim_names()))
    progress(started, f"trim ends {trim['trim_low']:.4f} and {trim['trim_high']:.4f} of the "
                      f"nominal code's current, supply gain of the reference "
                      f"{trim['k_reference'] * 100:+.3f} %/V")

    # comparator span, offset, delay, current and droop from its own benches
    comparator_figures = {}
    for name in model.CALCOMP_BENCHES:
        comparator_figures.update(futures[name].result())
    comparator = model.calcomp_parameters(comparator_figures)
    progress(started, f"comparator span gain {comparator['comparator_span_gain']:.5f}, offset "
                      f"{comparator['comparator_offset'] * 1e3:+.3f} mV, delay "
                      f"{comparator['comparator_delay'] * 1e9:.1f} ns, droop "
                      f"{comparator['comparator_droop'] * 1e-3:+.3g} mV/us")

    # capacitance and currents of vint at every level, slow branch and supply coupling
    log = model.run_ngspice(folder, "capacitance.spice", model.capacitance_deck(*deck_args))
    levels = model.level_values(model.read_printed(log, model.level_names()), vdd)
    indices = range(len(model.CAPACITANCE_DROPS))
    capacitance_levels = {
        code: [model.read_capacitance(folder / model.capacitance_file(code, index))
               for index in indices]
        for code in model.CAPACITANCE_CODES}
    swing = model.row_swing(16 * units["iunit_a"], capacitance_levels[15])
    mask = model.swing_levels(swing)
    capacitances = model.capacitance_parameters(capacitance_levels, mask)
    branches = {}
    for name in model.RANGES:
        frequency, full = model.read_spectrum(folder / model.spectrum_file(name, 15))
        empty_frequency, empty = model.read_spectrum(folder / model.spectrum_file(name, 0))
        if not np.array_equal(frequency, empty_frequency):
            raise ValueError(f"the range {name.upper()} spectra lie on different frequencies")
        branches[name] = model.slow_branches(frequency, full, empty)
        words = ", ".join(f"{value * 1e15:+.2f}" for value in branches[name])
        progress(started, f"range {name.upper()} slow branches {words} fF")
    drags = {}
    for name in model.RANGES:
        for code in model.DRAG_CODES:
            drags[(name, code)] = model.drag_terms(folder / model.drag_file(name, code))
        words = ", ".join(f"{value * 1e9:+.3f}" for value in drags[(name, 15)])
        progress(started, f"range {name.upper()} drag of out at code 15 {words} ns")
    c_supply = model.read_coupling(folder / model.SUPPLY_FILE)
    full_a = capacitances["c_means"][15]
    terms = {name: model.current_terms(levels["vint"][mask], levels[f"all_{name}"][mask],
                                       levels["none"][mask], center) for name in model.RANGES}
    progress(started, f"code 15 capacitance {full_a * 1e12:.4f} pF, supply coupling "
                      f"{c_supply * 1e15:.1f} fF, terms fitted over {np.count_nonzero(mask)} "
                      f"levels for a swing of {swing * 1e3:.1f} mV")

    # follower with the load current of a code-15 row
    load_current = model.LOAD * 16 * units["iunit_a"] / full_a
    log = model.run_ngspice(folder, "output.spice", model.output_deck(*deck_args, load_current))
    outputs = model.follower_values(model.read_printed(log, model.follower_names()), vdd)
    follower = model.follower_terms(outputs["vint"][mask], outputs["rest"][mask], center)
    resistance = model.resistance_terms(outputs["vint"][mask], outputs["rest"][mask],
                                        outputs["loaded"][mask], load_current, center)
    r_out = resistance["r_out"]
    k_supply = model.read_supply_gain(folder / model.OUTPUT_FILES["supply"])
    c_gs, c_node = model.read_probe(folder / model.OUTPUT_FILES["probe"])
    c_out = c_node - model.LOAD - c_gs
    if c_out < 0:
        raise ValueError(f"out holds {c_node * 1e12:.4g} pF, less than its load and gate")

    # large-signal drive of the follower and the reset switch
    rest = outputs["rest"][model.CAPACITANCE_DROPS.index(model.CENTER_DROP)]
    drive_run = pool.submit(model.run_ngspice, folder, "drive.spice",
                            model.drive_deck(*deck_args, rest))

    # range change with every group on, while the drive runs
    model.run_ngspice(folder, "range.spice", model.range_deck(*deck_args))

    # noise of the blocks at every anchor code of both ranges
    shapes, noise_transistors, capacitance_codes = {}, {}, {}
    for name in model.RANGES:
        for code in model.NOISE_CODES:
            model.run_ngspice(folder, f"noise_{name}{code}.spice", model.anchor_noise_deck(
                *deck_args, code=code, range_b=name == "b"))
            hold_current, level_error, frequency, density = model.read_noise(folder)
            model.check_hold(hold_current, level_error, (code + 1) * units[f"iunit_{name}"])
            shapes[(name, code)] = model.noise_shape(frequency, density)
            progress(started, f"blocks at code {code} of range {name.upper()}: "
                              f"{measure.integrate_noise(frequency, density, *model.NOISE_BAND) * 1e6:.3f}"
                              f" uVrms, pole {shapes[(name, code)]['pole'] * 1e-6:.3f} MHz")

    drive_run.result()
    forced, taken = model.read_sweep(folder / model.DRIVE_FILES["follower"], "i(vforce)")
    drive = model.follower_drive(forced, taken)
    swept, passed = model.read_sweep(folder / model.DRIVE_FILES["reset"], "i(vhold)")
    knee, knee_error = model.reset_knee(swept, passed, vdd, units["r_reset"])
    progress(started, f"follower rest {drive['follower_q'] * 1e6:.1f} uA, onset "
                      f"{drive['follower_on'] * 1e3:+.1f} mV, knee {drive['follower_knee'] * 1e3:.1f} "
                      f"mV (fit within {drive['drive_fit_error'] * 100:.1f} %), reset switch knee "
                      f"{knee:.3f} V (fit within {knee_error * 100:.1f} %)")
    progress(started, f"follower gain {follower['gain']:.5f}, r_out {r_out:.2f} Ohm at "
                      f"{load_current * 1e6:.2f} uA "
                      f"({resistance['r_out_slope'] * 1e6:+.0f} ppm/V), supply gain "
                      f"{k_supply * 1e3:.3f} mV/V, gate {c_gs * 1e12:.3f} pF, "
                      f"out {c_out * 1e12:.3f} pF")

    # charge left on vint by the reset release, with the drive
    charges = {}
    for code, file in model.INJECTION_FILES.items():
        futures[f"injection_{code}"].result()
        charges[code] = model.injected_charge(folder / file)
    progress(started, f"reset release leaves {charges[0] * 1e15:.2f} fC (code 0) and "
                      f"{charges[15] * 1e15:.2f} fC (code 15) on vint")

    # range change with every group on
    data = model.read_record(folder / model.RANGE_FILE, ["i(vhold)", "i(vdd)"])
    t, array, supply = data["time"], -data["i(vhold)"], -data["i(vdd)"]
    first, second = model.RANGE_CHANGES
    windows = {"b": (first, second - model.RANGE_GUARD),
               "a": (second, model.RANGE_STOP - model.RANGE_GUARD)}
    lags = {name: model.settling_lag(t, array, change, end, model.GATE_BAND)
            for name, (change, end) in windows.items()}

    # sink line after the bench current step
    # The sink's bias follows the iref pin directly, as the model's sink does, so its lag is the
    # mean time of the supply current's response alone.
    _, tau_sink = model.response_times(t, supply, model.RANGE_STOP,
                                       model.SINK_STOP - model.RANGE_GUARD)
    if tau_sink <= 0:
        raise ValueError(f"the supply current leads the bench current step by "
                         f"{-tau_sink * 1e6:.3g} us")

    progress(started, f"gate line {lags['a'] * 1e6:.3f} us into A, "
                      f"{lags['b'] * 1e6:.3f} us into B, sink line {tau_sink * 1e6:.3f} us")

    # dark frame of the transistors at the compared holds
    for name, code in NOISE_HOLDS:
        futures[f"dark_frame_{name}{code}"].result()
        hold_current, level_error, frequency, density = model.read_noise(
            folder / f"dark_frame_{name}{code}")
        model.check_hold(hold_current, level_error, (code + 1) * units[f"iunit_{name}"])
        noise_transistors[(name, code)] = measure.integrate_noise(frequency, density,
                                                                  *model.NOISE_BAND)
        progress(started, f"dark frame at code {code} of range {name.upper()} "
                          f"{noise_transistors[(name, code)] * 1e6:.3f} uVrms")
    for code in model.NOISE_CODES:
        share = (code + 1) ** 2 / 256
        capacitance_codes[code] = (float(np.interp(code, model.CAPACITANCE_CODES,
                                                   [capacitances["c_means"][known]
                                                    for known in model.CAPACITANCE_CODES]))
                                   - share * sum(branches["a"]))
    sources = model.noise_parameters(shapes, capacitance_codes, follower["gain"])
    shape = shapes[("a", 15)]

    # model card
    parameters = {key: units[key] for key in model.GROUP_PARAMETERS}
    for index, tau in enumerate(model.SLOW_TIMES, 1):
        parameters[f"tau_slow{index}"] = tau
        for name in model.RANGES:
            parameters[f"c_slow{index}_{name}"] = branches[name][index - 1]
            for code in model.DRAG_CODES:
                parameters[f"k_slow{index}_{name}{code}"] = drags[(name, code)][index - 1]
    parameters.update({
        "lambda_a": terms["a"]["lambda"], "lambda_b": terms["b"]["lambda"],
        "i_leak": units["i_leak"], "g_leak": terms["a"]["g_leak"],
        "i_bench": units["i_bench"], "v_gate_a": units["v_gate_a"], "v_gate_b": units["v_gate_b"],
        "v_slope": units["v_slope"], "bench_exponent": units["bench_exponent"],
        "tau_gate_a": lags["a"], "tau_gate_b": lags["b"], "tau_sink": tau_sink,
        "v_center": center, "c_int": capacitances["c_int"], "c_code": capacitances["c_code"],
        "c_volt": capacitances["c_volt"], "c_volt2": capacitances["c_volt2"],
        "c_volt3": capacitances["c_volt3"], "c_volt_code": capacitances["c_volt_code"],
        "c_volt2_code": capacitances["c_volt2_code"], "c_volt3_code": capacitances["c_volt3_code"],
        "c_supply": c_supply,
        "r_reset": units["r_reset"], "reset_knee": knee, **follower, **resistance,
        "follower_q": drive["follower_q"], "follower_on": drive["follower_on"],
        "follower_knee": drive["follower_knee"],
        "follower_scale": model.follower_scale(drive, r_out, load_current), "v_supply": vdd,
        "k_supply": k_supply, "i_supply": units["i_supply"],
        "bench_measured": units["bench_measured"], "q_inject_0": charges[0],
        "q_inject_15": charges[15], "c_gs": c_gs, "c_out": c_out, **sources, **trim,
        **comparator})

    # keep the card for the generated model cards
    (folder / "parameters.json").write_text(json.dumps(
        {"corner": corner, "vdd": vdd, "parameters": parameters}, indent=1, sort_keys=True))

    # rows of code 7, code 15 with its reset after it, and code 15 with a supply step: the
    # transistors' runs started at the beginning, and the model's run here
    quiet = model.harness_with(model.model_dut(parameters, noise=False), harness)
    model_extra = [f".param vdd={vdd:.6g}"]
    rows = {}
    for name, code, supply_step, tail in ROWS:
        file = f"row_{name}_model.dat"
        deck = model.row_deck("Zebline model bench, model row", quiet, model_extra, code=code,
                              supply_step=model.STEP_SIZE if supply_step is None else supply_step,
                              osdi=osdi, file=file, step=model.MODEL_STEP, tail=tail)
        model.run_ngspice(folder, f"row_{name}_model.spice", deck)
        rows[("model", name)] = folder / file
    for name, _, _, _ in ROWS:
        futures[f"row_{name}"].result()
        rows[("transistors", name)] = folder / f"row_{name}_transistors.dat"
    progress(started, "rows done")

    # kicks into out mid-row, both views on the fine step
    for charge in (0.0, *model.KICK_CHARGES):
        name = model.kick_name(charge) if charge else "kick_none"
        file = f"{name}_model.dat"
        deck = model.row_deck("Zebline model bench, model kick", quiet, model_extra, code=15,
                              osdi=osdi, file=file, step=model.MODEL_STEP, kick=charge,
                              stop=kick_stop())
        model.run_ngspice(folder, f"{name}_model.spice", deck)
        rows[("model", name)] = folder / file
        futures[name].result()
        rows[("transistors", name)] = folder / f"{name}_transistors.dat"
    progress(started, "kicks done")

    # held mid-ramps on the model with its noise
    noisy = model.harness_with(model.model_dut(parameters), harness)
    noise_model = {}
    for name, code in NOISE_HOLDS:
        deck = model.hold_deck(f"Zebline model bench, held mid-ramp at code {code} of range "
                               f"{name.upper()} with noise", noisy, [f".param vdd={vdd:.6g}"],
                               osdi, code=code, range_b=name == "b")
        model.run_ngspice(folder, f"noise_hold_{name}{code}.spice", deck)
        data = model.read_record(folder / model.HOLD_FILE, ["v(out)"])
        noise_model[(name, code)] = measure.band_rms(data["time"], data["v(out)"],
                                                     *model.NOISE_BAND, model.NOISE_STEP,
                                                     model.NOISE_SEGMENT)
        progress(started, f"model noise at code {code} of range {name.upper()} "
                          f"{noise_model[(name, code)] * 1e6:.3f} uVrms")

    # compare
    slope_transistors = model.row_slope(rows[("transistors", "code7")], 7, bounded=False)
    slope_model = model.row_slope(rows[("model", "code7")], 7)
    figures = {view: model.row_figures(rows[(view, "code15")], 15)
               for view in ("transistors", "model")}
    early7 = {view: model.row_figures(rows[(view, "code7")], 7, bounded=False)["early"]
              for view in ("transistors", "model")}
    steps = {view: model.step_response(rows[(view, "code15")], rows[(view, "step")])
             for view in ("transistors", "model")}
    if steps["transistors"] == 0:
        raise ValueError("the transistors' out does not move with the supply step")
    resets = {view: model.reset_figures(rows[(view, "code15")])
              for view in ("transistors", "model")}
    kicks = {(view, charge): model.kick_errors(rows[(view, "kick_none")],
                                               rows[(view, model.kick_name(charge))])
             for view in ("transistors", "model") for charge in model.KICK_CHARGES}

    # report
    transistor, modelled = figures["transistors"], figures["model"]
    compared = model.comparisons({"slope": slope_transistors, "step": steps["transistors"],
                                  "noise": noise_transistors[("a", 15)], **transistor},
                                 {"slope": slope_model, "step": steps["model"],
                                  "noise": noise_model[("a", 15)], **modelled})
    compared.update(model.reset_comparisons(resets["transistors"], resets["model"]))
    compared.update(model.kick_comparisons(kicks))
    compared.update(model.noise_comparisons(noise_transistors, noise_model))
    for name, value in compared.items():
        bench.report(name, value)
    bench.report("slope_transistors_mv_per_us", -slope_transistors * 1e-3)
    bench.report("slope_model_mv_per_us", -slope_model * 1e-3)
    bench.report("inl_code15_transistors_uv", transistor["inl"] * 1e6)
    bench.report("inl_code15_model_uv", modelled["inl"] * 1e6)
    bench.report("early_transistors_mv", transistor["early"] * 1e3)
    bench.report("early_code7_error_mv", (early7["model"] - early7["transistors"]) * 1e3)
    bench.report("start_transistors_mv", transistor["start"] * 1e3)
    bench.report("supply_step_transistors_mv", steps["transistors"] * 1e3)
    bench.report("supply_step_model_mv", steps["model"] * 1e3)
    bench.report("supply_current_error_pct",
                 100 * (modelled["supply"] / transistor["supply"] - 1))
    for view in ("transistors", "model"):
        bench.report(f"settle_{view}_us", resets[view]["settle"] * 1e6)
        bench.report(f"peak_supply_{view}_ma", resets[view]["peak"] * 1e3)
        for charge in model.KICK_CHARGES:
            for read, value in zip(model.KICK_READS, kicks[(view, charge)]):
                bench.report(f"{model.kick_name(charge)}_{read * 1e9:.0f}ns_{view}_mv",
                             value * 1e3)
    for (name, code), value in noise_transistors.items():
        bench.report(f"noise_{name}{code}_transistors_uvrms", value * 1e6)
    for (name, code), value in shapes.items():
        bench.report(f"noise_{name}{code}_pole_mhz", value["pole"] * 1e-6)
    for (name, code), value in noise_model.items():
        bench.report(f"noise_{name}{code}_model_uvrms", value * 1e6)
    bench.report("noise_transistors_uvrms", noise_transistors[("a", 15)] * 1e6)
    bench.report("noise_model_uvrms", noise_model[("a", 15)] * 1e6)
    bench.report("noise_pole_mhz", shape["pole"] * 1e-6)
    bench.report("follower_drive_fit_pct", drive["drive_fit_error"] * 100)
    bench.report("reset_knee_fit_pct", knee_error * 100)
    for figure, name, scale in model.FIGURES:
        bench.report(figure, parameters[name] * scale)
    for name in model.RANGES:
        bench.report(f"sum_error_{name}_pct", units[f"sum_error_{name}_pct"])
    for code, mean in capacitances["c_means"].items():
        bench.report(f"c_code{code}_pf", mean * 1e12)


bench.run(main)
