# Zebline

Zebline is a programmable falling ramp generator for the column single-slope ADCs of a 1.8 V SKY130 image sensor. A cascoded NMOS current-steering array integrates onto a 50 pF MIM capacitor, a PMOS switch resets it to the supply, and a deep-n-well source follower drives 200 pF of comparator inputs. A 4-bit code selects k+1 units, giving 7.8 to 125 mV/us in range A and a quarter of that in range B, over a 4 us ramp and a 1 us reset. A start-up slope calibration against the pixel clock trims the reference current until code 15 in range A falls at 125 mV/us, with a replica column comparator in the macro and a search in the sequencer.

```
 iref 1.56 uA  t7..t0      rst  b3..b0  rng
      |          |          |     |      |
 +----v----------v---+    +-v-----v------v--+
 |   zebline_trim    |    |  zebline_drive  |  steering gates, make before break
 | g = 0.70 to 1.45  |    +--+-----------+--+
 +--+-----------+----+ ion_n/dmp_n/rng_q | rst_n
    | iref_t    | ibias  |               |
 +--v-----------|--------v---+   +-------v-------------+
 |   zebline_core            |   | zebline_integrator  |
 | reference mirror          |   | 50 pF MIM to vss    |
 | 16 + 16 units             |   | PMOS reset to vdd   |
 | PMOS steering             |   +---+-----------------+
 +--+------------|---------+-+       |
    | ibias_cal  |         +---------+ vint (test pin)
    |        +---v----------------+
    |        |   zebline_buffer   |----+----> out, 200 pF
    |        | DNW follower, sink |    |
    |        +--------------------+    |
 +--v----------------------------------v--+
 | zebline_calcomp, replica comparator    |<--- vcal_hi, vcal_lo, cal_en, cal_az, cal_sel1..0
 +----------------------------------------+----> cal_trip
```

Every mirror unit, in the reference and in the array alike, is two L = 20 um halves in one diffusion under its own cascode, which keeps each code's slope within 1.21 % of its share over 100 mismatch samples (extracted core, doc/mismatch.rst). The array's gate line sits behind a 224 kOhm poly filter with a pole near 105 kHz (AC run of the core schematic at tt), so the reference units' noise stays off the ramp. The steering pfets must stay wide to conduct at -40 C with vint near 1.05 V, so each group also has a balance capacitor on vint that forms its channel while the group is dumped. The load on vint is then the same at every code to within 0.17 % of the slope (`signoff sim signoff/zebline.toml code_consistency --corner ff_1v98_85c --samples 0`, no mismatch, extracted core). The steering drains on vint sit in the n-well at vdd, so their capacitance falls as vint falls. Beside the integration capacitor, a gate on vint over the substrate, with its source and drain on vdd so that no channel forms, holds a depletion layer whose capacitance rises instead and cancels most of that bend. Only its gate touches vint, so it adds no junction leakage to vint, which at 85 C would weigh on the smallest codes (doc/design_notes.rst).

The drawn core is one row of 41 unit columns, each a mirror stack with its cascode above it, placed symmetrically about the centre, with the reference and the b1, b2 and b3 groups in mirrored pairs and two dummy units at each end. The steering and range pfets share one n-well above the array, and the filter resistors run below it.

## Results

The datasheet (doc/datasheet.rst) is the user guide: operation, both holds, ports, operating conditions, every row at each corner from the schematic, the extracted core and the model, the bench current's required accuracy, the supply sensitivity, the model and how to run its committed cards, and the power with the sequencer.

The core (reference mirror, array and steering switches) is drawn by layout/core.py. It is clean in Magic's full rules, the kit's KLayout deck and the kit's density deck, and it matches its schematic in netgen LVS. The sign-off DRC leaves antenna rules out, so Magic's antenna check runs on the core in a bench of its own and finds no violation (`signoff run signoff/core.toml`, SIGNOFF PASS). Its extracted netlist, capacitance only, stands in the whole ramp. The drive logic, the integrator and the buffer are schematics with estimated wire loads, and the routes between blocks, which no layout draws yet, are estimated too. In the ramp bench the sequencer, rtl/zebline_seq.sv in Icarus through d_cosim, drives the macro from its own reset through the power-up hold to a code-15 row.

Each figure below comes from one of two runs of this revision at the sign-off corners (tt at 1.8 V and 27 C, ss_1v62_m40c at 1.62 V and -40 C with res and cap high, ff_1v98_85c at 1.98 V and 85 C with res and cap low):

- extracted core: `signoff run signoff/zebline.toml` (SIGNOFF PASS), with the core extracted and the other three blocks as schematics. signoff's record calls these runs "schematic", because three of the four blocks are schematics.
- schematic: `make schematic`, every whole-circuit bench with the core as its schematic too.

| Row | Limit | View | tt | ss_1v62_m40c | ff_1v98_85c | Status |
|---|---|---|---|---|---|---|
| Output swing, code 15, range A, from power-up (mV) | 400 to 600 | extracted core | 476.2 | 422.1 | 537.0 | met |
| INL, code 0 (uV) | 500 (stretch 150) | extracted core | 0.9 | 0.4 | 1.2 | met, stretch met |
| INL, code 15 (uV) | 500 (stretch 150) | extracted core | 10.2 | 8.1 | 62.5 | met; stretch met, except the first row after a calibration that ends on its last trial code |
| Output noise, 200 kHz to 1 GHz, .noise estimate (uVrms) | 50 (stretch 20) | extracted core | 13.8 | 11.9 | 16.1 | met, stretch met |
| Code consistency, worst of 20 mismatch samples (%) | 3 | extracted core | 1.15 | | | met |
| Code 0 of range B against a sixteenth of code 15, worst of 20 mismatch samples (%), own row | -3 to 3 | extracted core | | | +0.99 | met |
| Slope, code 15, range A (mV/us) | 100 to 150 | extracted core | 120.8 | 106.8 | 136.7 | met |
| Slope ratio B/A, code 15 | 0.2425 to 0.2575 | extracted core | 0.2502 | 0.2502 | 0.2501 | met |
| Settling after a full row (us) | 1.0 | extracted core | 0.32 | 0.39 | 0.32 | met |
| Power, code 15, range A (mW) | 0.75 | extracted core | 0.392 | | | met |
| Model against transistors, code-7 slope (%) | 2 | extracted core | 0.003 | 0.003 | 0.005 | met |
| Start-up from the supply ramp (us) | none | extracted core | 33.4 | 32.8 | 34.1 | printed |
| Trim, largest step over 20 mismatch samples (% of the nominal current) | 0.42 | trim schematic | 0.364 | | | met |
| Trim, smallest step over 20 mismatch samples (%) | 0.05 or more | trim schematic | 0.225 | | | met |
| Calibration comparator, span between its trips (mV) | 262.5 +- 0.3 % | comparator schematic | 262.48 | 262.48 | 262.54 | met |
| Calibration comparator, droop over 10 us (mV) | 0.2625 | comparator schematic | | | 0.0004 | met |
| Calibration comparator, supply current with cal_en low (nA) | 1 | comparator schematic | 0.10 | 0.08 | 0.22 | met |

These figures come from the sign-off run in CI of revision 3be7019 (`bash .ci/run` in a fresh clone, `signoff run signoff/zebline.toml`, SIGNOFF PASS). The schematic view of the whole-circuit rows (`make schematic`) was not rerun at this revision. Start-up is the time from the start of the 10 us supply ramp until both gate lines stay within 0.25 mV of their final levels.

A depletion gate on vint balances the capacitance of the steering drains, so the code-15 INL of these rows, which follow the full holds, meets the 150 uV stretch goal at every corner on the stock extraction. The first code-15 row after a calibration that ends on its last trial code misses the stretch goal at every corner, while meeting the 500 uV limit, and the rows after it recover; the model does not show that row (datasheet, Calibration). The design notes give the attempts and their figures.

The model bench compares the Verilog-A model with the transistors at every corner, in rows of this project's own (the model bench in the same sign-off run, extracted core, and in `make cards`, which gave the same figures).

| Row | Limit | tt | ss_1v62_m40c | ff_1v98_85c | Status |
|---|---|---|---|---|---|
| Code-7 slope, model against transistors (%) | 2 | 0.003 | 0.003 | 0.005 | met |
| Code-15 INL, model less transistors (uV) | -10 to 10 | +1.9 | -2.6 | +5.9 | met |
| Output 0.4 us into a code-15 row, model less transistors (mV) | -0.5 to 0.5 | -0.076 | -0.035 | -0.126 | met |
| Start level, model less transistors (mV) | -0.2 to 0.2 | 0.000 | 0.000 | 0.001 | met |
| Response to a 10 mV supply step, model against transistors (%) | -15 to 15 | +6.2 | +9.5 | +8.2 | met |
| Held mid-ramp noise at code 15, model's transient rms against .noise (%) | -15 to 15 | -5.4 | -4.7 | -6.1 | met |
| Held mid-ramp noise at code 0 (%) | -15 to 15 | +0.8 | +2.9 | -0.5 | met |
| Held mid-ramp noise at code 15 in range B (%) | -15 to 15 | -0.7 | +1.0 | -2.3 | met |
| Settling after a full row, model less transistors (us) | -0.05 to 0.05 | +0.010 | +0.022 | +0.008 | met |
| Peak supply current at the rise of rst, model against transistors (%) | -15 to 15 | -4.7 | -7.8 | -3.6 | met |
| Worst error after a 1 pC kick into out, model less transistors (mV) | -0.12 to 0.12 | -0.028 | -0.032 | -0.027 | met |
| Worst error after a 10 pC kick into out, model less transistors (mV) | -1 to 1 | -0.35 | -0.45 | -0.30 | met |

The model also carries the trim's measured ends (0.668 and 1.379 of the nominal code's current at tt), the reference current's supply gain, and the calibration comparator's measured span, offset, delay and droop.

The model's rows run at a 1 ns maximum step, and `make check` runs each committed card at 0.5, 1 and 2 ns. The model holds for rows after the full power-up and range holds, as the datasheet's Model section states.

The sequencer rows come from the same sign-off run and do not depend on a corner.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Sequencer testbench, failed checks (RTL in Icarus) | 0 | 0 | met |
| Sequencer reset test, unknown outputs (RTL in Icarus) | 0 | 0 | met |
| Sequencer reset test, unknown pending range or hold count (RTL in Icarus) | 0 | 0 | met |
| Flow violations (routed layout) | 0 | 0 | met |
| Worst setup slack, slow and fast corners with 5 % derate (ns) | 0 or more | 4.14 | met |
| Worst hold slack, slow and fast corners with 5 % derate (ns) | 0 or more | 0.125 | met |
| KLayout DRC errors in the flow's GDS | 0 | 0 | met |

The sequencer, now with the calibration state on a gated clock, takes 0.121 mW at tt and 50 MHz over ten steady rows with the calibration idle, and 0.334 mW during the power-up calibration, from OpenSTA's report of the routed design with every pin's activity read from gate-level VCDs (flow bench in the same run). The macro and the idle sequencer together take 0.513 mW against the 0.75 mW limit. OpenSTA's estimate with 0.1 transitions a cycle on every input is 0.759 mW, far above the recorded activity. The planted faults are each caught: a reset switch ten times too long fails the back-to-back row, bits b2 and b3 swapped in the drive fail the model agreement, a reset count one cycle short fails the sequencer testbench, bits 6 and 7 of the trim exchanged fail the trim's step row, and one quarter capacitor of the comparator doubled fails its span row (in `signoff run signoff/zebline.toml`), while the b3 steering switch drawn onto the dump net fails LVS (in `signoff run signoff/core.toml`).

The core's own rows come from `signoff run signoff/core.toml`. The array current of every code in both ranges against (k+1)/16 of code 15, with vint held at vdd - 0.3 V, is at most 1.08 % over 20 mismatch samples at tt on the extracted core (limit 2 %). The diffusion that the drawing joins to vint matches the schematic's to 0.003 % (limit 1 %), and Magic's antenna check finds no violation.

Records too long for CI are kept in doc/. Over 100 mismatch samples at tt with the extracted core, the worst code consistency error is 1.21 % (doc/mismatch.rst, `make mismatch`, run before the trim, the comparator and the balance on vint joined and not rerun since), inside the 2 % design target. At ff_1v98_85c, where leakage onto vint is largest, the whole code consistency bench over 20 mismatch samples gives a worst error of 1.00 % over both ranges (doc/consistency_hot.txt, `make consistency-hot`, extracted core). Every bench was run at six crossings of process, temperature, supply and passives on the schematic, and the whole-circuit benches again on the extracted core at the two worst (doc/crossings.rst, `make crossings`), before the sequencer joined the ramp bench. Every row held there at that revision. The crossings were not rerun with the trim, the comparator and the balance on vint, except the row conversion bench, which with the depletion balance reads 12.5 uV of code-15 INL at the slow, cold, cap-low crossing and 55.2 uV at ff, 85 C and 1.62 V (`signoff sim benches/crossings.toml row_conversion --corner CROSSING`, extracted core). The model's code sweeps, every code in both ranges once and 8 noisy code-15 rows in each range at each corner, are in doc/records.rst (`make records` with the previous revision's cards, before the depletion balance; not rerun with this revision's cards), and none of them failed. The same command then runs the calibration on the model; it was stopped with 8 of its 18 runs done, whose figures the datasheet gives under Calibration. The whole macro's calibration on transistors (`make calibration`, kept out of CI because a run takes over 30 minutes a corner) had not finished at this revision, so its rows stand in signoff/pending.

![Code-15 row at the three corners](doc/ramp_corners.png)

![Drawn core](doc/core_layout.png)

## Getting started

Two commands work as the first ones in a fresh clone:

```
make ramp     # the whole circuit at typical from power-up, with the sequencer; prints its figures and writes doc/ramp.png
make check    # the tests of the measurement code, the benches' scripts, the model and the sequencer
```

Each installs the Python packages in requirements.txt first, and `make ramp` draws the core and compiles the sequencer. They need ngspice 45 with its Icarus co-simulation library, the sky130A PDK under `PDK_ROOT`, Python 3.11, Magic, KLayout, OpenVAF, Icarus Verilog 13, and the sign-off command `signoff`, which the project needs to judge its rows. A test fails, rather than skips, when a tool that it needs is missing. The whole sign-off (`make signoff`, and CI) also needs Netgen, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME`.

As the first command in a fresh clone with an empty HOME, `make ramp` took 2.9 minutes (172 s) on this machine, run alone, at an earlier revision. `make check` took 19.0 minutes (1141 s, 772 tests) at revision 3be7019, run alone in a clone with the Python packages installed. Its longest test runs the model bench under the planted drive fault: 549 s there, and 273 s at this revision, where the bench runs three of its transistor runs at once (the tests of the model, records, cards and trim alone), so the whole takes about 15 minutes. The next longest run the model on every committed card. `make ramp` prints a line before each step that says what runs and about how long it takes. Its longest step is `signoff sim`, which extracts the drawn core and runs the ramp bench, and which prints nothing until it ends, after about 3 minutes. signoff then prints a summary of the figures, a verdict on each row that the bench serves and a last line, as below, and `make ramp` then prints the post script's bias settling and figures before it draws doc/ramp.png.

```
ramp tt: startup_us=16.216, power_hold_us=40.018, swing_mv=476.71
row main_typical, met on the schematic: 476.713 mV (at least 400, at most 600) at tt
row main, met on the schematic: 476.713 mV (at least 400, at most 600) at tt
Not a sign-off. Schematic of zebline_drive, zebline_integrator, zebline_buffer; runs in build/signoff/zebline.sim.ramp/spec
```

signoff says "on the schematic" because three of the four blocks (the drive, the integrator and the buffer) are schematics, which its last line lists, although the core in this run is extracted from its layout. That line says "Not a sign-off" because `signoff sim` runs one bench at one corner. `signoff` is the sign-off, and only SIGNOFF PASS, the last line of a whole `signoff run`, is signed off. SIGNOFF OPEN means that every failing item is still on the pending list.

| Command | What it does |
|---|---|
| `make ramp` | runs the whole circuit at typical from power-up, prints its figures and writes doc/ramp.png |
| `make check` | runs the tests |
| `make signoff` | runs every bench at every corner and holds each figure to the specification |
| `make gmid` | rebuilds the gm/ID and mismatch tables in zebline/tables |
| `make layout` | draws the core into build/gds/zebline_core.gds, which the sign-off runs extract |
| `make layout-plot` | draws the core and writes doc/core_layout.png |
| `make mismatch` | runs code consistency over 100 mismatch samples at tt and writes doc/mismatch.rst |
| `make consistency-hot` | runs the whole code consistency bench at ff_1v98_85c over 20 mismatch samples and writes doc/consistency_hot.txt (about 25 minutes on four cores) |
| `make crossings` | runs every bench at the six crossings on the schematic and writes doc/crossings.rst |
| `make model` | compiles model/zebline.va with OpenVAF into build/model/zebline.osdi |
| `make rtl` | compiles the sequencer and a behavioural model of its clock gate cell for Icarus into build/rtl/zebline_seq.vvp, which the ramp bench runs through d_cosim |
| `make holds` | writes rtl/zebline_holds.svh from benches/holds.spice |
| `make logic` | runs the sequencer's self-checking testbench and its reset test in Icarus and prints failures, unknown_outputs and unknown_state |
| `make flow` | takes the sequencer through OpenROAD-flow-scripts on sky130hd (flow/), prints violations, setup and hold slack at the slow and fast corners with a 5 % derate, the KLayout DRC count of its GDS, and its power from gate-level VCDs of ten steady rows and of the power-up calibration and from OpenSTA's estimate (about 5 minutes on 2 cores) |
| `make records` | runs the model bench at each corner, then every code in both ranges and 8 noisy code-15 rows on the model, and writes doc/records.rst, doc/records.csv and doc/slope_code.png; it fails when the model bench misses a row |
| `make cards` | runs the model bench at the three corners, two at a time, and writes each corner's model card with its noisy and quiet wrappers into model/cards (about 11 minutes a corner at the previous revision; the bench alone at tt now takes about 4 minutes); it writes none when a corner fails |
| `make schematic` | runs every whole-circuit bench at the three corners with the core as its schematic |
| `make plots` | draws doc/ramp_corners.png, doc/inl.png and doc/noise.png from the last `make signoff` |
| `make datasheet` | writes the datasheet's table of rows, doc/datasheet_rows.rst, from `make signoff` and `make schematic` |

CI runs `.ci/run`, which checks for the tools, installs the Python packages, runs `make check`, builds the model and the sequencer and draws the core (`make model rtl layout`), runs `signoff run` on each configuration in signoff/ (the whole ramp with the model, sequencer and flow benches, and the drawn core) and prints signoff/pending with its wall time. The model, logic and flow benches build what they judge from the sources on every run.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | bench current of 1.56 uA into the pin |
| rst | input | high resets vint to vdd and dumps every group |
| b0 to b3 | input | code k, registered by the sequencer while rst is high |
| rng | input | high selects range B, changed only inside a reset stretched to the range hold |
| out | output | ramp into 200 pF |
| vint | analog | integration node, a test pin for benches only |
| t0 to t7 | input | trim code of the reference current, t7 the most significant bit, g = 0.70 + code x 0.75/255, 119 nominal |

After a range change the reset must be held for 30 us, after power-up for 40 us, and after each trial trim code of the calibration for 25 us. The holds are kept in benches/holds.spice.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top zebline.spice with the wire loads |
| model | the Verilog-A model of the macro, the generated model card of each corner in model/cards, and an example column bench in model/example |
| rtl | the row sequencer and its generated hold include |
| flow | the sequencer's OpenROAD flow configuration, constraints and timing script |
| layout | the gdstk script of the drawn core and its plot |
| benches | sign-off testbenches and their post scripts, the model, logic and flow benches, the sequencer's testbenches in benches/logic, block testbenches in benches/blocks, and the crossing and datasheet configurations |
| zebline | measurement code, bench helpers, the gm/ID table generator and its tables |
| tests | tests of the measurement code, with their input files in tests/cases, and the planted faults in tests/faults |
| doc | the datasheet, design review, design notes, the mismatch, crossing and model records, and plots |
| signoff | the sign-off configurations of the whole ramp and the core, the locked limits and the pending list |
