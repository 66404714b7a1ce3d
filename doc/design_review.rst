Design review
=============

The plan of the ramp generator was reviewed before design work began, by readers who had only the specification and the plan. Each finding below is a failing case that was worked through by hand. The plan was changed for each, and the last column names the run or test that now covers the case. A second reading of the plan added cases 9 to 11. Cases 12 to 17 come from a review of the first cut, which was measured on its own benches, and case 18 was found in a crossing run of the second cut.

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
     - A rerun of row conversion at reltol 1e-6 and half the step, recorded in the design notes.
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
     - Model agreement row at every corner: 0.028, 0.013 and 0.040 % at tt, ss_1v62_m40c and ff_1v98_85c (signoff run, extracted core).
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
