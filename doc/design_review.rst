Design review
=============

The plan of the ramp generator was reviewed before design work began, by readers who had only the specification and the plan. Each finding below is a failing case that was worked through by hand. The plan was changed for each, and the last column names the run or test that now covers the case. A second reading of the plan added cases 9 to 11. Cases 12 to 17 come from a review of the first cut, which was measured on its own benches, and case 18 was found in a crossing run of the second cut. Cases 19 to 40 and 46 come from a review of the built macro, measured outside CI, and cases 20 and 21 stay open for the drawn macro. Cases 52 to 61 come from a review of the repairs and the model, in which the model and the transistors were run side by side on what a column bench does. Cases 41 to 45 come from a reading of the plan for the start-up slope calibration, and cases 65 and 66 from a reading of that plan against the landed revision, both by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A cascode bias taken from a leg whose own cascodes sit on that bias has a dead state at zero current, so the whole ramp can stay off after power-up.
     - Blocks every row
     - The cascode bias ncas comes from a diode fed by a plain nfet on the mirror gate line, which the bench current lifts at power-up.
     - The ramp bench starts from a supply ramp at every corner (main and main_typical rows, startup_us). The dark frame bench prints no figure when its array current or vint lies outside the expected window.
   * - 2
     - A range change or power-up moves the mirror gate line and the sink bias filter by far more than a 1 us reset can settle, so the first row after it is 13 to 45 % off in slope.
     - Blocks rows
     - Reset is stretched to a range hold (30 us since the second cut, 20 us before) after a range change and to a power-up hold (40 us) after power-up. Both holds live in one file that the benches read. The sink current does not depend on the range bit.
     - The gain switching bench runs A, B, A through the range hold in one transient and prints no figure unless the mirror gate line and the sink bias line have settled inside the range hold. The ramp bench does the same for the power-up hold.
   * - 3
     - A flat trace has zero INL and never leaves the settling band, so a dead ramp or a reset switch drawn 100 times too long could pass.
     - False pass on two rows
     - A record whose last sample lies outside the band has no settling time. Every bench that prints INL or settling first checks that its row swung within 50 % of the nominal swing for its code.
     - The measurement tests with a flat, a never-settling and a half-swing trace. The planted fault long_reset (the reset switch ten times too long) must fail the back-to-back row in every sign-off run.
   * - 4
     - The simulator's default relative tolerance allows about 1 mV of error on a 1 V node, the size of the settling band and twice the INL limit.
     - Costs margin
     - Every transient runs at reltol 1e-5 with a 10 ns maximum step.
     - A rerun of row conversion at reltol 1e-6 and half the step, recorded under Design notes in the datasheet.
   * - 5
     - The follower is slowest at the fast, hot corner, where its gm/ID is highest, and the ramp-start tail then eats into the INL budget.
     - Costs margin
     - The follower is sized for a 70 ns time constant on 200 pF at ff_1v98_85c.
     - Row conversion (code 15) and back-to-back rows at ff_1v98_85c.
   * - 6
     - At the slow, cold corner with low capacitance, vint falls to 1.05 V and the b3 steering switch starves, so its cascode drain collapses near the end of the row.
     - Costs margin at a crossing
     - Each steering switch passes twice its group current with Vsd under 50 mV at Vsg 1.05 V, with the n-well at vdd, at ss and -40 C.
     - The core testbench, row conversion and ramp at ss, -40 C, 1.62 V with res and cap low, in the crossing record, on the schematic and on the extracted core.
   * - 7
     - The model's capacitance from the integrator alone misses 0.3 to 0.8 % of the real load on vint.
     - Costs margin
     - The model bench measures the whole capacitance on vint with the core, integrator and loaded buffer attached, at codes 0, 7 and 15 and over the swing (51.26 pF at tt against 50 pF drawn).
     - Model agreement row at every corner: 0.006, 0.004 and 0.006 % at tt, ss_1v62_m40c and ff_1v98_85c (`signoff run signoff/zebline.toml`, extracted core, model bench).
   * - 8
     - Flicker noise of a short follower and sink was missing from the noise budget and alone approaches the stretch goal.
     - Costs margin
     - The follower length is at least 0.5 um and the sink length at least 1 um.
     - Dark frame at every corner, which prints its largest device contributions in its log.
   * - 9
     - The sequencer's hold count, its own bench and the transistor benches can each be set to a different hold, so the shipped macro can start a range B row before the bias has settled.
     - Blocks rows
     - Both holds are kept once, in the benches' holds file, which the sequencer and its bench are to read. The ramp bench refuses a figure while a bias line still drifts at the end of the power-up hold.
     - Ramp and gain switching benches, which read the holds file and refuse a figure while a bias line is unsettled. The sequencer reads the same file through rtl/zebline_holds.svh, which `make holds` generates and a test compares with a fresh render. The logic bench checks both holds on every clock, and the ramp bench runs the sequencer in Icarus from its own reset to a row (power-up hold 40.018 us at every corner).
   * - 10
     - Dropping enable in the middle of a ramp can freeze the sequencer with rst low, so vint falls until the array collapses and the next row starts from a disturbed mirror.
     - Blocks rows
     - Enable low raises rst on the next clock edge and holds it, and re-enabling starts with a full reset.
     - Logic bench (logic_bench row): enable dropped in every state, mid-ramp among them, with rst checked on the next edge and the reset length after re-enabling.
   * - 11
     - A frame_start pulse that arrives outside a reset can be read as lost, as deferred or as cutting the row short, so the controller and the sequencer can disagree on the range.
     - Blocks rows
     - A one-clock frame_start pulse latches range_in in any state and takes effect at the next reset, or at once inside a reset, restarting the range hold when the range changes.
     - Logic bench (logic_bench row): frame_start with a new and with the same range in the ramp, the plain reset, the range hold, the power-up hold and while disabled, each a coverage bin that must be hit.
   * - 12
     - Every switched-on steering pfet adds its channel and drain node to vint, so the load grows with the code and code 0 sits 1.05 % (range A) and 1.18 % (range B) off its share with no mismatch.
     - Costs margin on two rows
     - The on-switches keep their width (see case 18), and each group has a balance capacitor on vint, a pfet with drain and source on vint that forms its channel while the group is dumped.
     - Code consistency with no mismatch (`signoff sim signoff/zebline.toml code_consistency --samples 0`) at all three corners, and the array consistency row of the core's own configuration.
   * - 13
     - Code consistency passes its 20 samples by chance: over 100 samples at tt three exceed 3 %.
     - Blocks the row at volume
     - The mirror unit is two L = 20 um halves in one diffusion, and the systematic part of case 12 is removed.
     - `make mismatch`, 100 samples at tt on the extracted core, recorded in the mismatch record. The code consistency row runs 20 samples in every sign-off run.
   * - 14
     - The follower's gds/gm falls along the ramp, which bends the output by about 100 uV at ff.
     - Stretch row
     - The follower is 1 um long at the first cut's W/L.
     - Row conversion at ff_1v98_85c in every sign-off run, and at the crossings in the crossing record.
   * - 15
     - The four reference units set most of the output noise, amplified four times by the mirror ratio.
     - Stretch row
     - A filter of 224 kOhm (kit poly resistors) and the array's own gates puts a pole at 105 kHz on the array's gate line.
     - Dark frame at every corner. The gain switching and ramp benches refuse a figure unless the array gate line has settled inside its hold.
   * - 16
     - The slope has little room for bench-current error: at ss a bench current 10 % low gives 97.5 mV/us, under the 100 mV/us limit.
     - User-facing
     - The datasheet states the bench current's required accuracy, -7 % to +9 %. The start-up slope calibration is the remedy.
     - The bench current bench (benches/bench_current.spice, run from benches/datasheet.toml) at ss_1v62_m40c with the bench current 5 % and 10 % low and high, extracted core: 97.2 mV/us at 10 % low. The figures are in the datasheet.
   * - 17
     - vint resets to vdd, so supply noise at the moment reset opens moves the whole ramp of every column alike.
     - User-facing
     - The datasheet gives the supply sensitivity of the start level (999 mV/V) and of the slope (0.06 %/V at tt), and the reset's sampled noise (6.9 to 9.5 uVrms on vint), each as an estimate.
     - The supply bench (benches/supply.spice, run from benches/datasheet.toml) at the three corners and the absolute gain bench at tt with vdd at 1.75, 1.8 and 1.85 V, extracted core.
   * - 18
     - Narrowed to a tenth of their width, the steering switches starve at ss, -40 C, 1.62 V with cap low, where vint ends near 1.05 V and the switch with its n-well at vdd is deep in subthreshold. The b3 group's drain fell to 57 mV with vint held at 1.05 V.
     - Blocks rows at a crossing
     - The on-switches keep the first cut's widths, and case 12 is met by the balance capacitors instead.
     - The core testbench and row conversion at that crossing, in the crossing record.
   * - 19
     - The balance pfets have source and drain on vint, and Magic gives one of their terminals the whole node's junction area, so the extracted core carries far more junction on vint than is drawn (datasheet, Performance).
     - Stretch row
     - A drawing with source and drain joined in diffusion around the gate's end was tried, and Magic gave both terminals the whole region's area, so it was not kept. The stretch row stays pending with a reason that names the tool and the INL with and without the correction. The row counts as met only when the stock extraction meets it.
     - The vint junction bench of the core configuration prints the drawn area on vint from the GDS, the extracted area and their ratio, and holds the drawn area to the schematic's within 1 %. Row conversion at ff_1v98_85c in every sign-off run.
   * - 20
     - The mirror gate line, iref and the filter resistors are bare, so about 3 fF from a reset-synchronous route onto the gate line spends the stretch goal.
     - Blocks a row once routes pass
     - Open. A vss-tied shield and a tap row belong to the drawn macro.
     - Open, for the drawn macro.
   * - 21
     - The core cannot be placed: its ports are labels inside the cell, with no pins, LEF or guard ring.
     - User-facing
     - Open. Ports at the edge with pins and a LEF belong to the drawn macro.
     - Open, for the drawn macro.
   * - 22
     - With bits b2 and b3 swapped in the drive, `make records` logged the model bench's failure yet wrote that no row failed and exited 0, and every code of the model was exactly k + 1 units.
     - False pass
     - The model draws the sum of five group currents, each measured alone at the corner. The records take no corner whose model bench misses a row, list the missed rows and exit non-zero.
     - A test applies the drive fault to a copy of the project and runs the records at tt, which fail on model_agreement. The planted fault drive_swap still fails model_agreement in every sign-off run.
   * - 23
     - The model's code-15 INL came only from a straight-line C(V): 132.2 uV against 161.5 uV at ff and 106.5 against 88.5 at ss.
     - User-facing
     - The model carries the follower's measured cubic curve, a cubic, code-dependent capacitance on vint and four slow branches on vint, each measured by the model bench at the corner.
     - Model bench row model_inl (within 10 uV of the transistors) at every corner.
   * - 24
     - The follower's output resistance was typed in at 10 Ohm, so at 0.4 us the model's out sat 9.56 mV below the transistors' at ff.
     - User-facing
     - r_out and its slope against vint are measured at a code-15 row's load current (about 200 to 300 Ohm), with the follower's gate and output capacitances.
     - Model bench row model_early (output at 0.4 us within 0.5 mV) at every corner.
   * - 25
     - A 10 mV supply step moved the transistors' out by +0.167 mV and the model's by -0.009 mV at ff.
     - User-facing
     - The coupling from vdd onto vint (about 0.6 pF) and the follower's supply gain are measured and placed in the model, which moves vint with vdd through that coupling.
     - Model bench row model_supply_step (within 15 %) at every corner.
   * - 26
     - The model had no noise, no slow bias lines, no dependence on the bench current and no supply current.
     - User-facing
     - A seeded trrandom source in the model's SPICE wrapper sized from the dark frame spectrum, the gate and sink lines as internal nodes with measured time constants, the unit current following the bench current on iref, and the sink and the dumped groups drawn from vdd.
     - Model bench row model_noise (transient rms within 15 % of the .noise estimate) at every corner, and its printed supply current against the transistors'.
   * - 27
     - frame_start reaches the range flop and the hold counter's flops at different times, so an edge from another clock domain between them applies the range with the old count.
     - User-facing
     - The datasheet states that enable, code_in, range_in and frame_start are sampled on clk and must meet its setup and hold, and how to bring frame_start and range_in across domains.
     - Datasheet (sequencer ports). The logic bench drives every input on clk.
   * - 28
     - The ramp bench's power-on reset never fell, so the sequencer's asynchronous reset was never applied and its outputs read 0 until the first clock edge.
     - Costs coverage
     - por now starts high and falls at 10 ns, so the sequencer is reset before the clock starts.
     - Ramp bench at every corner, and two co-simulation tests, one of which shows that the old por leaves rst low before the first clock edge.
   * - 29
     - The hold counter was sized from the holds alone, so holds under the ramp's 200 cycles truncate every ramp.
     - Latent
     - The counter is sized from the longest of the holds and the ramp, and a cut-ramp fault that short holds exposed (enable falling mid-ramp with a new range) is fixed. Each hold must also be longer than the plain reset.
     - A test runs the logic bench and the reset test with 2 us and 2.4 us holds (0 failures, full rows in both ranges), and the old sizing, applied as a patch to a copy, fails it.
   * - 30
     - The reset test missed internal state: removing the reset of range_next or of the counter left unknown_outputs at 0.
     - Costs coverage
     - The reset test also checks range_next and the hold count of every instance (unknown_state, its own row) and stops unless every instance began a ramp.
     - Tests apply each of the two mutations as a patch to a copy: unknown_state 6281 and 12036.
   * - 31
     - The flow's GDS was never checked by a DRC deck.
     - Costs coverage
     - The flow bench copies the pins to the drawing datatype and runs the kit's KLayout deck on the GDS, on one thread. A missing or unreadable report fails.
     - Flow bench, row flow_gds_drc (0 errors).
   * - 32
     - The sequencer's power was an estimate at 0.1 transitions a cycle.
     - Costs margin
     - The flow bench simulates the routed netlist over ten steady rows in Icarus and reads the VCD back into OpenSTA. The estimate is printed beside it.
     - Flow bench: 79.0 uW from the VCD, 150 uW estimated, with the sequencer that changes code and range only inside a reset.
   * - 33
     - The post scripts' tests could not fail on a scale error: power doubled, noise doubled, INL scaled by 1e3, settling from the wrong edge and range B replaced by A each left every test passing.
     - False pass
     - Every post script has a test on a synthetic record with an answer worked out by hand, with unequal values in both orders wherever it picks a worst.
     - `make check`. Each of the five mutations, applied alone, failed between two and eight tests. The tests also found three post scripts that printed a figure before they had read every record, and a noise post that crashed on a missing file, each fixed.
   * - 34
     - `make ramp` failed in a fresh clone, because it needs the core's GDS and the sequencer that only `make layout` and `make rtl` write.
     - Blocks a new user
     - Every make target names the files that it reads, and the Python packages are installed once by a stamp.
     - `make ramp` as the first command in a fresh clone with an empty HOME (swing 476.7 mV at tt), and `make check` the same way. CI runs from a fresh clone with an empty HOME.
   * - 35
     - The drawn core's DRC ran without antenna and density rules.
     - User-facing
     - The core configuration runs the kit's density deck on the core as a finished tile, and Magic's antenna check in its own bench, since the sign-off DRC leaves antennas out. The README and the datasheet say which rules run.
     - Core configuration: density 0 rules missed, core_antenna row 0 violations.
   * - 36
     - Figures were labelled extracted where only the core is, and signoff's record calls that netlist schematic.
     - User-facing
     - The README and the datasheet say extracted core, and state that signoff's record names that netlist schematic.
     - README and datasheet.
   * - 37
     - The datasheet said both that rst_n is released by a synchroniser and that the sequencer has none.
     - User-facing
     - The datasheet states that the sequencer has no synchroniser and that rst_n must be released from one on clk.
     - Datasheet.
   * - 38
     - Test inputs carried machine paths, and the gm/ID script fell back to a fixed kit path.
     - Hygiene
     - Test inputs use placeholders, and the gm/ID script stops with a message when PDK_ROOT is unset.
     - Tests of the gm/ID script without PDK_ROOT and with a kit that has no models.
   * - 39
     - The model and records tests skipped without openvaf or ngspice.
     - False pass
     - They fail with a message when a tool is missing.
     - `make check` with the tool off the path.
   * - 40
     - The integrator's interface figures are missing from the datasheet (iref compliance, peak supply current, power at ss and ff, power-up order, load range, input capacitances, code-to-rst setup).
     - User-facing
     - An interface table and a pin timing section in the datasheet, each figure naming its run.
     - Datasheet, Interface and Pin timing sections.
   * - 41
     - The calibration budget counted half the count's quantization and half the trim step. With a 175 mV span (140 half-clocks) and 0.75 % steps the sum reached 2.16 % against the 2 % that the slope may miss, and averaging pairs repeats the same counts.
     - Blocks the calibration row
     - Four quarter-size capacitors put the crossings at 87.5 and 350 mV, so the counted span is 262.5 mV (210 half-clocks, 0.48 % a count), and the trim steps by at most 0.42 % of the calibrated slope. A whole count and a whole step are budgeted.
     - The calibration bench at every corner with the bench current 10 % low at ss_1v62_m40c and 10 % high at ff_1v98_85c (calibration row). The trim_steps and trim_monotonic rows over 20 mismatch samples. The calcomp_span row.
   * - 42
     - The two rows of a pair differ by more than budgeted if the sink bias follows the trim (0.26 % of the span from its lag), if the gate lines still move after a trim change, or if the comparator's floating inputs leak through short switches.
     - Costs margin
     - The buffer's bias comes from the pin before the trim. The trim hold settles the gate lines to 0.05 % of the unit current. The auto-zero switches have L of 0.35 um or more.
     - The calcomp_droop row at ff_1v98_85c. The trim hold bench (benches/datasheet.toml) and its hold in benches/holds.spice. The model bench measures the sink's lag from a step of the bench current.
   * - 43
     - Switching reference units to trim would change the range ratio with the trim (B/A 0.206 at the slow corner's calibrated trim).
     - Blocks a locked row
     - The trim is a programmable mirror between the pin and the reference, so the range switches divide the trimmed current.
     - The calibration_ratio row (B/A at the calibrated trim at every corner).
   * - 44
     - Mode changes could skip holds, and a row cut by enable could read as slow, so a search at ff_1v98_85c with the bench current 10 % high could keep a slope 29 % steep with cal_done high.
     - Silent wrong slope
     - Entry from range B holds the longer of the range and trim holds, the exit reset stretches to the range hold or the trim hold, a cut pair repeats from a whole auto-zero, no trip counts as slow only after a full row, and requests that arrive during the search are latched.
     - The logic bench's calibration bins, each with its own count of checks, and its macro model's pin rules for the calibration pins.
   * - 45
     - Verilog-A noise acts only in .noise, so a column bench on the model would see a noiseless ramp.
     - User-facing
     - A seeded trrandom source in the model's wrapper, sized from the dark-frame run.
     - The model bench's noise rows (model_noise, model_noise_code0, model_noise_range_b).
   * - 46
     - One code consistency sample in 300 (seed 291 at tt) gave no figure, because its record held two rows at one printed time.
     - Latent CI failure
     - The two solver points were 0.31 fs apart and the 11-digit output printed them as one time. The reader now keeps one of two rows at one printed time when every value agrees within the benches' reltol, and refuses a repeat with another value or a time that goes back.
     - Tests of the reader on rows of the seed 291 record, on a repeat with another value and on a time that goes back. Seed 291 rerun from signoff's deck gives 0.328 % (extracted core).
   * - 52
     - The model stopped with a time step too small 1.4 ns after rst rose at a 2 ns maximum step, because its internal branches ran to vss and put their unit conductance in the row of the vss source.
     - User-facing
     - The internal branches run to ground, and the model's rows run at a 1 ns step in the model bench.
     - `make check` runs every committed card at 0.5, 1 and 2 ns, codes 0 and 15, two rows each, with its noise. The model bench's rows at 1 ns at every corner.
   * - 53
     - The noise sources were fitted on the code-15 spectrum that the noise row compares with, so the row could not fail on the noise's dependence (+25 % at code 0 at ff).
     - Misleads a column bench
     - Noise densities measured at codes 0, 7 and 15 of both ranges on the blocks, taken between them along a parabola in the units.
     - Rows model_noise_code0 and model_noise_range_b at every corner, against .noise of the same holds.
   * - 54
     - Reset recovery and the peak supply current were wrong in the model, because the follower and the reset switch were linear resistances.
     - Misleads a platform's supply and settling budget
     - The follower's large-signal drive, measured with out forced about its rest level, and the reset switch's current against its voltage.
     - Rows model_settle and model_peak_supply at every corner.
   * - 55
     - The datasheet said that a power-up takes effect as on the transistors, which holds only after the full holds.
     - User-facing
     - The datasheet and the model's source state that the model holds for rows after the full holds, with the review's 5 us runs.
     - Datasheet, Model section.
   * - 56
     - The model's output was a symmetric linear resistance, so a kick that lifts out recovered as fast as one that lowers it.
     - Misleads the column-load work
     - The follower's measured drive in both directions, with its cut-off.
     - Rows model_kick_1pc and model_kick_10pc at every corner.
   * - 57
     - An integrator could not run the model, because the measured cards lived only in build decks with absolute paths.
     - User-facing
     - Each corner's card is committed as a generated file (`make cards`), with a noisy and a quiet wrapper, and an example column bench.
     - `make check` runs the example bench on every card and refuses a missing or garbled card.
   * - 58
     - The interface figures and the pin timing were missing from the datasheet.
     - User-facing
     - An interface table and a pin timing section, each figure naming its run, and the sequencer changes code and range only inside a reset.
     - Datasheet, Interface and Pin timing sections, and the logic bench's rule checks.
   * - 59
     - The power-up hold was measured to 1 mV on the gate lines while the datasheet stated 0.25 % of the unit current.
     - Wrong figure
     - The ramp bench measures the gate lines at the stated band.
     - Ramp bench at every corner.
   * - 60
     - `make ramp` printed nothing for about 2 minutes, and Getting started explained neither of signoff's closing lines nor gave the run times, and case 7 kept a stale model figure.
     - User-facing
     - Progress lines, both lines explained, the times stated, the figure corrected.
     - `make ramp` and `make check` as the first commands in a fresh clone.
   * - 61
     - The design notes held sections that are not failures, one figure stood in five files, and most device comments of the core repeated themselves.
     - Style
     - Failures only in the notes, each figure once, one sizing reason for each group of devices.
     - None, a matter of style.
   * - 65
     - About 50 more flip-flops for the calibration at the sequencer's clock rate would take most of the power that a column-load remedy needs.
     - Costs margin
     - The calibration registers run on a clock gated by the kit's gate cell outside calibration, and the power left is taken from the flow's gate-level figure.
     - The flow bench, which prints the sequencer's power from a gate-level VCD of steady rows with the calibration idle and of a calibration.
   * - 66
     - A planted fault on the calibration row would rerun the longest bench at every corner and push CI past its aim.
     - Risks the CI aim
     - The calibration's faults aim at short benches: a doubled quarter capacitor fails the comparator's span row, and swapped trim bits fail the trim's step row.
     - The calcomp_quarter and trim_bit_swap faults, and the CI wall time that .ci/run prints.
   * - 67
     - The n+ junction balancing vint leaked 1.7 nA at ff_1v98_85c, steepening code 0 of range B by 2 %.
     - Misses a limit
     - A depletion gate on vint replaces it.
     - The code_consistency_hot row, and `make consistency-hot`.
