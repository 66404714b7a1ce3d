Design notes
============

These notes keep each failure met while the first cut of the ramp generator was designed, with its cause and the fix. Every figure here comes from the schematic. Each note names the run that gave it: a sign-off bench run alone with `signoff sim signoff/zebline.toml BENCH --corner CORNER`, a block testbench in benches/blocks run by hand with ngspice, or a scratch deck that was not kept.

Isolation diodes of the follower lose current
---------------------------------------------

The first buffer placed the kit's p-well to deep n-well diode (pw2dn) on out and its deep n-well to substrate diode (ps2dn) on vdd. In the row conversion bench at tt (`signoff sim`, whole circuit) the output wandered by 40 mV during reset and code 15 read 16.8 mV of INL. The buffer testbench (benches/blocks/buffer.sp) at ff and 85 C showed the cause: the sink carried 192 uA but the follower only 139 uA. The diode models put about 1e-12 Ohm in series with the junction, and with the anode on a node that no source holds, ngspice loses current through it. A scratch deck of the bare diode lost 72 uA with both the default and the KLU solver.

Both diodes were taken out of the buffer. Together they add 0.24 pF on out, which is 0.1 % of the 200 pF load, and 0.14 pF between the supplies. This remains a gap in the schematic, because the junctions are not simulated.

Bench current drove iref to kilovolts during power-up
-----------------------------------------------------

With an ideal 1.56 uA source from the bench supply, a start-up run of the core testbench (benches/blocks/core.sp) at tt started with vdd at 0 V and every device off, so the source pushed iref to about 1.3 kV before the supply rose. The transient then failed. A real current source loses its current as its headroom goes, so the bench source now falls off within a few tens of millivolts of its supply. In DC it gives exactly 1.56 uA, and its 1 GOhm output resistance is kept.

Narrow long nfet fails to converge at the slow corner
-----------------------------------------------------

An nfet_01v8 of W = 0.42 um and L = 20 um in the ncas diode stack stopped the operating point of the core testbench at ss and -40 C ("timestep too small") when started from zero bias. The diode stack now uses W = 0.5 um and W = 1 um at L = 20 um, which converge at tt, ss and ff and at six crossings of the same testbench.

Unit size against the gm/ID rule
--------------------------------

In the core testbench at tt, a unit mirror of W = 2.5 um and L = 20 um (50 um2 of gate) runs at gm/ID 11.5 /V at 390 nA, above the 10 /V that keeps the units in strong inversion. Since L cannot exceed 20 um in the kit's bins, the unit became W = 1.8 um, L = 20 um (36 um2, gm/ID 9.8 /V at tt). The price is mismatch. The unit mismatch table that `make gmid` writes (zebline/tables/unit_mismatch.csv, 200 instances of the 50 um2 device at tt, seed 1) gives 0.62 % in range A and 0.96 % in range B for the larger device, so the 36 um2 unit is near 1.1 % in range B against the 0.8 % that the code consistency budget assumed. The code consistency bench over 20 mismatch samples at tt, in the whole `signoff run` of the first cut, gave 2.77 % against the 3 % limit, so little margin remained. The second cut stacks two such devices in series, as its notes below describe.

Sink mirror drawn as one wide device
------------------------------------

In the buffer testbench at tt, the 1:128 sink mirror gave 167 uA instead of 200 uA when the sink was one wide device and the reference one narrow device, because the narrow-width effect differs. The sink is now 128 fingers of the reference device, and it carries 200.7 uA at tt.

Noise analysis lost its operating point
---------------------------------------

The dark frame bench holds vint with a current source and 10 GOhm. In its run at tt (`signoff sim`) the first operating point converged, but the one that .noise computes for itself ran out of iterations ("Too many iterations without convergence"). Raising itl1 to 2000 and the gmin steps to 200 before the noise analysis fixed it. The bench still checks the array current and vint of the held point before it prints a figure.

Range change disturbs the sink bias line
----------------------------------------

The ibias leg shares the mirror gate line, so while that line slews by about 100 mV after a range change (1.5 us at tt), the leg briefly carries up to four times its current. The sink bias line then jumps by 11 mV and settles through its filter with a time constant near 5 us. These figures come from the gain switching bench run alone at tt, ss_1v62_m40c and ff_1v98_85c (`signoff sim`). Its first guard refused any bias line that moved by more than 0.1 mV in the last 5 us of the range hold, and it refused the sink line at every corner (0.17 to 0.19 mV). At that point the sink line is within about 0.1 mV of its final value, which is 0.1 % of the sink current and shifts out by well under 0.1 mV. The guard now holds each line to the band that the datasheet gives under Operation, and a line must move by less than half its band in the last 5 us of the hold. The gain switching and ramp benches print no figure otherwise. The range hold of 20 us met both bands at every corner with the first cut.

Bench and measurement faults
----------------------------

Three faults stopped benches before any figure came out, and one was in the measurement code.

- The ramp and gain switching decks gave their stop time to tran inside .control as a brace expression, which ngspice does not evaluate there ("TSTOP is invalid"). The transient is now a .tran line, where parameters are evaluated, and .control only runs it.
- The dark frame deck used a vector made after its first operating point in the second one, but each op starts a new plot, so the vector was missing. The array current now passes through a control variable. The noise plots are reached relative to the current plot, because their numbers depend on earlier analyses.
- The first synthetic rows in the post-processing tests returned to the reset level exactly 4 us after rst fell, so the swing check read half the swing. A real row is still at its bottom at that instant, and the synthetic rows now are too.
- read_wrdata raised TypeError instead of ValueError when it was given no file name, which the measurement tests caught. It now checks for a missing name first.

Second cut: corners and mismatch
================================

The notes below were met while the first cut was made to hold with margin over mismatch and at the crossings. Unless a note says otherwise, each figure comes from the schematic in a single-bench run, `signoff sim signoff/zebline.toml BENCH --corner CORNER` (with `--samples 0` where it says no mismatch), or from the core testbench benches/blocks/core.sp run by hand with ngspice at the corner named.

Load on vint changed with the code
----------------------------------

With no mismatch, code 0 of the first cut read +1.05 % (range A) and +1.18 % (range B) against (k+1)/16 of code 15, because every switched-on steering pfet adds its channel and its drain node to vint. Narrowing the on-switches to a tenth of their width brought this to 0.11 % and 0.20 % at tt and cut the code-15 INL at ff_1v98_85c to 88 uV. It failed at the slow, cold, cap-low crossing, though. With the n-well at vdd, a pfet at Vsg 1.05 V and -40 C is deep in subthreshold, and in the core testbench at ss, -40 C and 1.62 V with vint held at 1.05 V the b3 group's drain fell to 57 mV and the array carried 3.50 uA instead of 6.24 uA. The first cut's widths (W = 120 um for b3) keep that drain at 1.035 V there. The whole-circuit row at that crossing still passed with the narrow switches, but only because vint ended near 1.07 V, about 20 mV above the collapse.

A pfet_01v8_lvt switch is not a way out. In the same testbench the off-switches' leakage left code 0 of range B at 0.92 of its share at tt, and at ff and 85 C the leakage exceeded the array current of code 0.

The on-switches keep the first cut's widths, and each group now has a balance capacitor on vint: a pfet with drain and source on vint, driven by the group's dmp_n, so that its channel forms exactly while the group is dumped. The first try used a copy of the on-switch with its drain left open. It balanced the load (0.09 % at tt), but its open drain charged to vdd in every reset and leaked into vint along the row, which raised the code-15 INL at ff_1v98_85c to 269 uV (188 uV at vint). Two fingers with vint on the shared diffusion gave 249 uV, and a half-width, double-length copy 209 uV. As a capacitor with both ends on vint there is no open node, and a quarter of the on-switch's width at L = 1 um (the same gate area plus a quarter) trims the residue to at most 0.06 % in range A (ff_1v98_85c) and 0.12 % in range B at all three corners (`--samples 0`). The code-15 INL at ff_1v98_85c was then 181 uV, of which 109 uV is at vint, in a copy of the row conversion bench that also saved vint, before the array gate filter reached its final 224 kOhm.

Stacked unit moved the range change
-----------------------------------

The mirror unit is now two L = 20 um halves in one diffusion, 72 um2 of gate, which took the worst of 20 mismatch samples of code consistency at tt from 2.77 % to 1.28 % (whole circuit, schematic). The longer unit runs in stronger inversion, so a range change moves the mirror gate line by 147 mV instead of about 100 mV, and the glitch of the ibias leg that follows lasts longer. The sink bias line then jumped by 21 to 23 mV and still drifted 0.55 to 0.63 mV in the last 5 us of the 20 us range hold, so the gain switching bench refused a figure at every corner. Rerun with `--at thold_range=25u,30u`, both holds passed the guards at all three corners with ratios of 0.25006 to 0.25015. The range hold in benches/holds.spice is now 30 us, which leaves margin for the crossings and the extracted core.

Array gate filter
-----------------

A filter of 112 kOhm on the array's gate line gave its pole at 211 kHz, not near 100 kHz, because the stacked array units present 6.7 pF of gate (an AC run of the core alone at tt). The filter is now two res_high_po segments of 112 kOhm, which put the pole at 105 kHz.

Planted reset fault
-------------------

A reset switch 100 times too long (L = 35 um) has no model in the kit's bins, and ngspice stopped with "could not find a valid modelname", which the fault check counts as an error, not as a catch. At L = 20 um, the longest that the kit models, vint was still 210 mV from its level at the end of the back-to-back record, so the bench printed no figure, which is also an error rather than a failing figure. The planted fault is therefore a slipped decimal point, L = 3.5 um for 0.35 um, and the back-to-back record now holds 4 us of reset, so that a slow reset gives a settling time. In a patched copy of the project (`signoff sim signoff/zebline.toml back_to_back`, schematic) the fault gave 3.06 us at ss_1v62_m40c and 1.70 us at ff_1v98_85c, against the 1.0 us limit.

Code-0 INL read as a unit slip
------------------------------

At ss_1v62_m40c the code-0 INL is 0.48 uV, and the sign-off command refused it as a figure that seems to lack its unit's prefix. The value is right, so the row conversion bench lists inl_code0_uv as printed as it is.

Third cut: model, sequencer and the whole ramp
===============================================

The notes below were met while the Verilog-A model, the sequencer and its place in the ramp bench were added. Each names its run.

Co-simulation lost a step
-------------------------

The first ramp bench with the sequencer in Icarus (d_cosim) clocked it from a digital oscillator that started at 0 s. At tt (`signoff sim signoff/zebline.toml ramp --corner tt`) ngspice printed "XSPICE time is behind vtime" and "time reversal (1e-08->9.137925905e-09) in Icarus Shim VPI", so the run was void. The co-simulator had already run to the first clock edge at 10 ns when ngspice rejected the step and went back to 9.14 ns, and Icarus cannot go back in time. The pixel clock is now a pulse source with 1 ns edges that starts at 1 us, after the first steps of the supply ramp, and reaches the sequencer through an ADC bridge. Its edges are breakpoints of the analog solver. No run since has lost a step, at any corner, with the schematic or the extracted core. The first run of that bench also ran into a second row, because the sequencer starts the next reset 4 us after the ramp, so the record now ends 4.8 us after the power-up hold.

Power-up hold one edge short
----------------------------

The same bench printed a power-up hold of 39.98 us at every corner, from the sequencer's reset release to the fall of rst at the macro. The counter ended the hold on the 2000th clock edge after the release, and the first of those edges can come almost a whole cycle after it. The bench also released the reset on a clock edge. The count now ends on edge 2001, and the bench releases the reset 5 ns after the supply ramp, between edges. The hold then reads 40.02 us at every corner (`signoff sim signoff/zebline.toml ramp --schematic`).

Sequencer faults found by its testbench
---------------------------------------

The first run of the self-checking testbench (`python3 -m benches.logic`) found 4868 failed checks in five faults of rtl/zebline_seq.sv, each fixed with a small change:

- After enable returned, the reset lasted 49 cycles, because the count's floor while disabled was one short of a whole reset.
- A ramp that ran its 200 cycles gave no row_done when enable fell on its last edge.
- A range that was pending from mid-ramp, or that came with the edge on which enable fell, was applied one edge after rst rose.
- A range change inside a longer running hold moved the end of that hold one cycle later.
- The counter's width came from the power-up hold alone, so a range hold longer than it would have wrapped. This could not happen with the present holds.

Model capacitance
-----------------

A model with one capacitance on vint matched the code-7 slope of the transistors to 0.03 % at tt (`signoff sim signoff/zebline.toml model --corner tt`, extracted core, and a copy of the model row that also printed INL), but its INL was under 0.1 uV, against 106 uV on the transistors. The capacitance on vint falls by 0.2 to 0.6 pF over the swing, because the steering channels and the junctions on vint lose capacitance as vint falls, at a rate that depends on the code. The model now adds a charge between vdd and vint that gives c_volt + c_volt_code (k - 7) per volt below the reference level, both read from an AC run of vint at 0.05 to 0.45 V below vdd at codes 0, 7 and 15. Its code-15 INL is then 97, 107 and 132 uV at tt, ss_1v62_m40c and ff_1v98_85c (model, `make records`), against 106, 89 and 162 uV on the transistors (extracted core, `signoff run signoff/zebline.toml`), and the code-7 slope still agrees to 0.04 % (model bench in the same run). The admittance is read at 10 kHz, because at 100 kHz the follower already lags and code 15 read 0.02 % low. The model leaves out the leakage into vint, which at ff_1v98_85c leaves the code-0 current of range B 0.48 % short of a sixteenth of code 15, and the follower's curvature.

Planted drive fault gave no figure
----------------------------------

With bits b2 and b3 swapped in the drive, the model bench's transistor row at ff_1v98_85c swung 401.7 mV against a nominal 249.6 mV for code 7, so the two-sided swing check refused it and the bench printed no figure, which the fault check counts as an error rather than a catch (`signoff sim signoff/zebline.toml model` in a patched copy). The transistor row now only has to swing more than half its nominal swing, which still refuses a dead or half-dead row, and the model row keeps the two-sided check. The fault then reads 33.3 % at every corner.

Bench current sweep refused
---------------------------

The first bench current runs gave the error as a parameter of the harness and swept it with `--at` on the absolute gain bench, and the sign-off command stopped because that deck never uses the parameter itself. The sweep now has its own deck, benches/bench_current.spice, which sets the harness's bench current from iref_error, and it runs from benches/datasheet.toml so that CI never runs it.

Review repairs and the model's missing terms
============================================

The notes below were met while the review of the built macro was answered and the model was completed. Each names its run.

Extraction doubles the junction on vint
---------------------------------------

Each balance capacitor is a pfet with its source and drain on vint, and Magic gives such a device the whole node's junction area on one terminal, so the extracted core carries far more junction on vint than is drawn and misses the code-15 INL stretch goal at ff_1v98_85c. A test cell with source and drain joined in diffusion around the end of the gate gave both terminals the whole region's area, so that drawing is no better and was not kept. The core stays drawn as it was, and the vint junction bench of the core configuration prints the drawn and extracted areas in every run. The datasheet (Zebline ramp generator, section Performance) gives the areas and the INL with and without the correction.

Model bench sweeps ran slowly
-----------------------------

A DC sweep of 111 points took 25 s inside the sign-off command and 1.5 s in a plain ngspice run, because the command's start-up file sets ngbehavior=hsa, under which every DC point steps gmin, and the follower's operating point moved by about 7 mV as well. The model bench now reads its levels from op points inside its AC deck. Every model figure comes from runs under the sign-off command, and the bench takes about 31 s at each corner.

Noise source in the model wrapper
---------------------------------

A current source with trrandom kept its first value in ngspice 45, which gave a drift of 10 nA on vint. The noise now comes from a transconductance driven by a trrandom voltage, injected as currents into vint and out, because a voltage source in series between two capacitors stopped the run with "timestep too small". The steps of the random source start 3.7 ns off the row's edges, because a step that lands on a source's edge stopped the run too.

Supply coupling in the model
----------------------------

A capacitor from vdd to vint in the model made the supply's branch current ring under the trapezoidal rule at the fast edge of vint when the reset closes, and 16 of 40 decks with the model's parameters moved by a few percent stopped on the time step. The model now moves vint with vdd through the measured coupling but draws no current from vdd for it, and 160 such decks ran. A plain series branch with a negative capacitance stopped the run in the same way, so each slow branch on vint is a low-pass copy of vint with a positive time constant.

Model lag and level inputs
--------------------------

With the range's time constant multiplying ddt() of the gate line, OpenVAF added an implicit equation, and with the time constant dividing it the run took 687,000 points. The lag keeps a fixed coefficient on its derivative, and its internal nodes hold each line's departure from its final value in hundredths, so the solver's voltage tolerance stays under the supply current's. The level inputs first used a tanh, whose tail let 1.2e-4 of the reset switch conduct during the ramp and put the slope 0.7 % low. They are now a quintic that is exactly 0 or 1 outside 0.25 V on either side of half the supply.

Model slope and level from the bench current
--------------------------------------------

The bench source's 1 GOhm adds about 1 nA to the 1.56 uA, which put the model's slope 0.07 % high and its start level 31 uV low. The group currents are normalised to exactly 1.56 uA, and the bench current at which the follower was measured is recorded with it. At ss_1v62_m40c the capacitance on vint bends sharply near the end of a code-15 row, which left the model's INL 13 uV off, so the capacitance fit covers only the levels that a code-15 row reaches. The first range-settling fit took the sample at a range change, which already holds part of the edge, and the schematic run refused it, so each response now ends 0.1 us before the next change.

Sequencer reset in the ramp bench
---------------------------------

The power-on reset of the ramp bench was low from 0 s, and d_cosim hands its first values to Icarus without an event, so the sequencer's asynchronous reset never acted and its outputs were unknown, read as 0, until the clock's first edge at 1 us. The power-on reset now starts high and falls at 10 ns, and rst is high 3.2 ns later (tt deck run to 12 us with the bridge outputs saved). The ramp figures did not change (swing 476.7 mV, power-up hold 40.018 us at tt, extracted core).

Short holds cut the ramp
------------------------

With holds of 2 us and 2.4 us the sequencer's counter was 7 bits wide, so every ramp ended after 72 cycles and the logic bench reported 257,085 failures. The counter is now sized from the longest of the holds and the ramp. The same short holds then gave 471 failures from a fault that the long holds hide: when enable fell mid-ramp on the edge that also brought a new range, the rest of the ramp count became the floor of the range hold. The range hold is now loaded afresh there, and each hold must be longer than the 50-cycle reset. The reset test also missed state, because removing the reset of the pending range or of the counter left every output known, so it now checks both in every instance.

Flow GDS pins hidden from the DRC deck
--------------------------------------

The flow's GDS carries its pins on datatype 16 only, and the kit's KLayout deck reads only drawing shapes, so the deck did not see the pins. The flow bench copies them to datatype 20 before the deck runs, which then finds no error.

Post scripts printed before they had read every record
------------------------------------------------------

The known-answer tests of the post scripts found that the supply, ramp and row conversion posts printed their first figures before they had read or measured every record, so a broken later record left a figure printed while the post failed. Each now prints only after every record is read. The dark frame post crashed on a missing contributions file and passed a garbled one, and it now refuses both.

One sample printed two points as one time
-----------------------------------------

Code consistency at tt with seed 291 gave no figure, because its record held two rows at 20.002 us, the end of rst's rising edge. Printed with 15 digits, the two solver points are 0.31 fs apart, and the record's 11 digits print them as one time. The reader now keeps one row of a run of rows at one printed time when each value lies between those of the rows just before and just after the run, within the benches' reltol, and refuses any other repeat or a time that goes back. Sample 291 then gives 0.328 % (signoff's deck for that sample, rerun with seed 291 in ngspice, extracted core). The first form of the rule kept a repeat only when it agreed with the kept row within reltol of the column's full scale, and the model's records then failed: they print 9 digits, and on the edges of rst they hold runs of up to five rows at one printed time, where rst moves by up to 0.1 mV along the run (model and records tests in `make check`). Bounding each run by the rows around it accepts those runs and still refuses a row that leaves them.

Flow tests in a fresh clone
---------------------------

`make check` as the first command in a fresh clone with an empty HOME failed four flow tests, because the KLayout and Icarus steps of the flow bench ran in build/flow, which only a flow run had made. The bench now makes that folder before it runs a tool there, and `make check` passes as the first command.

Power-up band wider than stated
-------------------------------

The datasheet gave the power-up hold's band as 0.25 % of the unit current on the gate lines, but the ramp bench timed them to 1 mV, about 1 %, so start-up read 12.8, 19.4 and 17.1 us at tt, ss_1v62_m40c and ff_1v98_85c (extracted core). The ramp and gain switching benches now take their bands from one table in the bench helpers, 0.25 mV on the gate lines and 1 mV on the sink bias line. The array gate line is still the later one and settles well inside the 40 us hold at every corner, as the datasheet gives under Operation.

A column bench's step stopped the model
---------------------------------------

A code-15 row of the model at ff_1v98_85c with a 0.5 ns maximum step stopped with "Timestep too small" at vss#branch 1.4 ns after rst rose (a copy of the model bench's row deck). The model's internal nodes (the bias lines, the slow branches and the reset opening) each had a branch to vss of unit conductance. At the reset edge the Newton steps move those nodes by microvolts, which at 1 S is microamperes in the row of the vss source, far over its current tolerance, so the step shrank until it stopped. The internal branches now run to ground, which has no row of its own, and every committed card runs two rows at 0.5, 1 and 2 ns at every corner in `make check`. With the branches back on vss, 10 of those 18 runs stop (the same records run outside CI on a copy of the model compiled with those branches).

Follower drive fitted at its rest point
---------------------------------------

The first large-signal follower scaled its measured drive curve so that its slope at the rest point matched the output resistance. The output resistance is a secant from rest to the load current of a code-15 row, and in the square-law region the slope at rest is lower, so out sat high along the row: the code-15 INL read 16.2 uV and out 0.4 us into the row 0.455 mV off the transistors at ff_1v98_85c, against 1.4 uV and -0.136 mV before (`signoff sim signoff/zebline.toml model --corner ff_1v98_85c`, extracted core). The curve is now scaled so that the row's load current lies on it at the measured secant, and the two figures read 6.4 uV and -0.145 mV.

Noise anchors refused the planted drive fault
---------------------------------------------

The first noise anchors ran the dark frame deck at codes 0, 7 and 15 through the drive. With bits b2 and b3 swapped, code 7 held 12 units instead of 8, its hold check refused it, and the model bench printed no figure, which the fault check counts as an error (`make check`, the records test of the drive fault at tt). The anchors are now measured on the blocks with the drive removed, as every other term of the model is, and the dark frame through the drive runs only at the three compared holds, whose codes the fault does not change. The fault again reads as a missed model agreement.

Sequencer changed the code as rst rose
--------------------------------------

The drive steers the array by b3 to b0 at once while rst is low, so the code may change only while rst is high. The sequencer loaded code_in on every edge that left rst high, the edge that raises it included, and applied a pending range there too, so the code and the range reached the macro together with the rise of rst. In the code timing bench a code change at the same instant as the rise grew the end of the previous row on vint by 15 uV at ff_1v98_85c, and a change in the middle of a row stepped vint by up to 4.6 mV. The sequencer now raises rst alone on the edge that ends or cuts a ramp, and changes the code and the range only on a later edge, so a range change after a ramp starts its hold one edge later. The logic bench fails a code or range change on an edge that raises rst or while rst is low, and the planted reset-count fault was moved to the new ramp-end branch.

Calibration mode and the code-15 INL stretch goal
=================================================

Code-15 INL above the stretch goal at ff_1v98_85c
-------------------------------------------------

The code-15 INL read 106.1, 88.7 and 161.9 uV at tt, ss_1v62_m40c and ff_1v98_85c (extracted core), against the 150 uV stretch goal, and 208.6 uV at the slow, cold, cap-low crossing. A copy of the row conversion bench that also saved vint split it into the bend at vint, scaled by the follower's gain, and the rest, which is the follower's own curvature and its start transient: 77.8 and 28.8 uV at tt, 74.4 and 14.9 uV at ss_1v62_m40c, 104.9 and 58.9 uV at ff_1v98_85c (`signoff sim` of that copy, extracted core; the gain along the window is 0.9937 to 0.9941). The bend at vint comes from the capacitance on vint, which falls by 0.23 to 0.49 pF per volt as vint falls (c_volt of the model cards), because the steering drains and balance capacitors on vint sit in the n-well at vdd. The attempts below were each run as the row conversion bench alone on the extracted core, and at the crossing with benches/crossings.toml.

1. An n+ junction on vint, whose capacitance rises as vint falls, drawn first as a multi-finger nfet of 2000 um of width (100 fingers of 20 um, 2000 um2 of diffusion with 4242 um of edge) held off. It over-corrected: 49.3, 48.6 and 24.5 uV, with the bend now the other way, and its gate overlap added about 2.9 pF, so the code-15 slope at ss_1v62_m40c fell to 102.0 mV/us against the 100 mV/us floor of the absolute gain row. Fewer, wider diffusions (48 and 32 fingers) gave 26.6 and 17.0 uV at tt but 30.3 and 60.8 uV at ff_1v98_85c. Not kept.
2. The same 2000 um2 of n+ as two square diffusions beside a 20 um gate, with 320 um of edge: 9.8, 9.4 and 41.6 uV, 11.5 uV at the slow, cold, cap-low crossing, and the slope falls by 3.1 % (117.2, 104.6 and 132.4 mV/us). At vint the bend now slightly over-corrects (34.5 uV at tt) and cancels most of the follower's curvature, which stays near 28 uV at tt and 57 uV at ff_1v98_85c. Kept, as XMjb in the integrator.

The kit's n+ diode (diode_pw2nd_05v5) would be the usual device, but in a scratch deck at ff and 85 C with 2000 um2 of area it gave 16 to 32 pF and 0.4 uA of reverse current, or nothing at all, depending on how its area was written, so the junction is an nfet's diffusion, whose junction model the rest of the design already relies on.

Calibration comparator
======================

The notes below were met while the calibration comparator (cells/zebline_calcomp.spice) was designed. Unless a note says otherwise, a figure comes from the schematic, either from `signoff sim signoff/zebline.toml BENCH --corner CORNER -j 1` or from a scratch copy of the span bench, run in ngspice with signoff's header for that corner, that adds a slow row through the second crossing so that the static span can be told from the delay. The scratch copies were not kept.

Standard pfets leave no headroom at the slow corner
---------------------------------------------------

A sweep of single devices at the three corners (scratch deck) gave a standard pfet_01v8 of W/L = 4 a source-gate voltage of 1.17 V at 1 uA at ss_1v62_m40c, and an nfet diode 0.65 V, so a pfet input pair whose gates are auto-zeroed to an nfet load cannot fit under 1.62 V. The input pair is pfet_01v8_lvt (0.70 V there). With its source on its n-well, though, the lvt pair drops to 0.30 V at ff_1v98_85c, too little to stay saturated when its gates fall 0.33 V below its drains at the second crossing. With the n-well on vdd, the body effect raises it to 0.56 V with the source at 0.9 V, which keeps the pair saturated there. For the same reason the bias diode on ibc is lvt, which holds ibc at 0.83 to 0.90 V at ss_1v62_m40c for 0.25 to 0.65 uA (a standard diode would leave about 0.4 V).

Delay differed between the two rows
-----------------------------------

The first cut had one mirror-loaded first stage, a gain stage and the inverters. Its span at 125 mV/us read 260.79 mV at tt, 0.65 % short, while the slow rows gave a static span of 262.30 mV. The trips lagged the static crossings by 101 ns in the first row and 89 ns in the second. Until a crossing, the mirror's output sits near the tail node, which follows the inputs down by 0.33 V between the rows, so the output had less to travel in the second row. The first stage now has diode loads, whose levels do not follow the input common mode, and the mirror-loaded stage comes second, fed from those loads. The span then read 262.48 mV at tt, the lag 55 ns in both rows, and the static span 262.50 mV.

Short pfets leak at the fast, hot corner
----------------------------------------

With cal_en low the comparator drew 120 nA at ff_1v98_85c (an operating point of the block with cal_en low). The off pfets of 0.15 um length in the logic leaked about 45 nA/um there, against 6 pA for L = 0.25 um and 3 pA for L = 0.35 um (single devices, scratch deck). Every pfet in the logic and in the transmission gates is now at least 0.35 um long, and each lvt bias device sits behind a standard pfet switch of 0.5 um. The disabled current is 0.22 nA at ff_1v98_85c.

The lvt pfet does not scale with nf
-----------------------------------

A tail of W = 16 um with nf = 8 carried 5.14 times the current of the W = 2 um diode instead of 8 times, and W = 4 um with nf = 2 carried 2.48 times (scratch deck at tt with the diode at 390 nA). Two repeated W = 2 um instances carried 2.06 times. Every lvt mirror now repeats the diode's own unit, and no device of the comparator uses nf.

Auto-zero from 0 V is slow
--------------------------

While cal_en is low the input gates are held at 0 V. The first auto-zero after enable must then lift 0.9 pF on each side by about 0.7 V with the first stage's current, and a 0.5 us auto-zero left the gates 0.14 V under their level at tt, which ate into the headroom of the second crossing. The auto-zero is now 1 us. A 1 us auto-zero from 0 V still leaves a residue of 0.36 mV against a 3 us one (droop bench at tt). The residue is the same in both rows of a pair, so it cancels in the span, but it made the first droop bench report 0.36 mV of droop, so that bench now holds its first auto-zero for 3 us.

Supply current rang in the transient
------------------------------------

With the default trapezoidal integration, the supply current of the disabled comparator alternated by about 370 nA from one time point to the next after cal_en fell, although its average was 2 nA. Both comparator benches now integrate with gear.

The span post read an inverted output
-------------------------------------

A synthetic record whose cal_trip fell at each crossing and rose at each reset gave a span of 134.4 mV instead of no figure, because the post took the rises at the resets for trips. The post now also requires cal_trip to stay low from 50 ns after the row's select edge until the trip.

Reference trim
==============

The notes below were met while the reference trim (cells/zebline_trim.spice) was added between the iref pin and the core. Each figure comes from the schematic of the trim and the extracted core, in a single-bench run `signoff sim signoff/zebline.toml BENCH --corner tt -j 1`, with no mismatch unless a note says otherwise.

Trim weights off by up to half a step
-------------------------------------

The first cut of the trim steps bench read g = 0.857 at code 102 and a largest step of 0.42 % of the current at code 102 with no mismatch, at the limit before any mismatch. Two causes showed in the steps. The eight shares of the split string grew from 3.61 to 3.89 nA within every group of eight codes, because each share sits in weak inversion and carries more when its drain is dumped at vdd than when it is steered onto sum, about 0.35 V lower. Bit 3, ten devices long, and the split string also came out a few percent weaker than bit 4 and the units, so the steps into codes 8, 16 and 32 read 4.59, 5.63 and 5.62 nA against about 3.7 nA. The split shares are now dumped into a small diode (XP3) near the level of sum, bit 3 is 0.864 um wide, the split string 0.87 um, and the output device 29.1 um against 24 um. The steps then lie between 0.290 and 0.316 % at tt, and g is 0.696, 0.996 and 1.448 at codes 0, 102 and 255.

Model bench without the trim
----------------------------

The model bench lists the blocks that it simulates, and the trim was missing from that list, so its first deck stopped with "unknown subckt: xblocks.xtrim". The trim is now listed there as in [library].

Model bench refuses the range change
------------------------------------

With the trim in place, the model bench at tt stopped at its range change: "the supply current leads the array current by 1.08 us". The bench took the sink line's lag from the supply current after a range change, because the buffer's bias used to come from the core's bias leg on the lagging gate line. The trim now feeds the buffer's bias from the iref pin before the range switches, so the sink no longer follows the range, and the supply current's small response (1.7 % into range B) comes from other legs and leads the array. The range deck now ends with a step of the bench current by a tenth, and the sink line's lag is the mean time of the supply current's response to that step, as the model's sink follows the pin directly.

Uncascoded trim output followed the supply
------------------------------------------

The first trim drove the reference line from one long pfet (L = 8 um) with no cascode. Every row still held at tt, but the model bench's supply step row read +78.9 % (0.272 mV on the model against 0.152 mV on the transistors), because the pfet's current followed the supply and the model took that as a capacitance from the supply onto vint (1178 fF against 621 fF before). The same output conductance moved the range ratio from 0.2499 to 0.2514 and the code-15 INL from 106.1 to 116.7 uV (gain_switching and row_conversion at tt). The output now has a cascode (XP2C) biased by a 16 LSB string into a 48 um long pfet diode, which leaves XP2 0.25 V of headroom at ss_1v62_m40c and 0.33 V at tt (operating points of a copy of the trim steps deck at code 102).

Start-up slower with the trim
-----------------------------

With the trim, the ramp bench at tt timed the start-up at 31.8, 30.5 and 29.2 us at codes 0, 102 and 255, against 16.2 us without it, because the reference line now waits for the pin's own line, which carries the gates of every trim string. Shrinking the fixed part, which needs no matching, from a 1275 um2 string to one 48 um2 device gained only about 1 us (30.7, 29.5 and 28.3 us), so most of the delay lies elsewhere and is not yet found. Start-up still ends inside the 40 us power-up hold at tt and ss_1v62_m40c (31.4 us at code 0), with less margin than before.

Trim units drifted against the binary bits across corners
---------------------------------------------------------

With each thermometer unit drawn as one string of two-finger devices (W = 1.7 um, nf = 2) beside the single-finger strings of bit 4, the trim steps bench with no mismatch read every unit carry at 0.455 % at ss_1v62_m40c, over the 0.42 % limit, and at 0.200 % at ff_1v98_85c, against 0.31 % at tt. The two-finger device does not track two single-finger devices across corners. Each unit is now two single-finger strings, the same as bit 4, and the steps lie between 0.273 and 0.331 % at all three corners (`signoff sim signoff/zebline.toml trim_steps --corner CORNER --samples 0`).

Start-up slope calibration in the sequencer
===========================================

The notes below were met while the calibration state was added to rtl/zebline_seq.sv. Each names its run.

Half-cycle path through the trip counts
---------------------------------------

The first calibration logic summed the rising-edge and falling-edge trip counts, took the first row's sum from it and compared the difference with the target on the rising edge that ended the second row. The falling count changes on the falling edge, so that adder, subtractor and comparator had half a cycle, and the flow bench (`signoff sim signoff/zebline.toml flow -j 2 --out build/seq_flow`, routed layout) gave a worst setup slack of 0.48 ns at the slow corner, from falling_count[0] to keep. A row now ends one rising edge later, on the fourth after the trip, and a register on the rising edge holds a copy of the falling count, so the sum starts from registers of one edge and has a whole cycle. The latency is the same in both rows of a pair and cancels in the difference. The worst setup slack is then 4.12 ns, on the recovery of rst_n at the falling-edge flops.

Clock tree of the largest buffers
---------------------------------

With the gated clock the flow's clock tree synthesis chose sky130_fd_sc_hd__clkbuf_16 for every buffer: 14 of them, three in series as delay before the free flops to balance the deeper gated tree. In the same flow bench the sequencer took 179.0 uW over ten steady rows with the calibration idle and 371.7 uW during a calibration, 66 % of the idle figure in the clock network. The flow now lists clkbuf_2 and clkbuf_4 for the trees (CTS_BUF_LIST in flow/config.mk), which gave 115.8 uW idle and 316.7 uW calibrating. The three delay buffers stay. OpenROAD's -delay_buffer_derate at 0 and at 0.01 inserted them all the same and left every figure unchanged.

Reset test starts that never ramped
-----------------------------------

With the calibration inputs added to its fixed-seed draws, one start of the reset test (`python3 -m benches.logic`) sat in range holds for the whole 3000 cycles after its release, so the test stopped with "start 1 began no ramp". The trim is now forced on three cycles in four after the release, so that a power-up request lapses or a calibration stops soon, and the test runs 6000 cycles, in which every start ramps.

Calibration record a nanosecond long
------------------------------------

The first gate-level record of a calibration in the flow bench's activity testbench spanned 357.781 us against 357.78 us for its 17889 cycles, so the bench refused it. The record stopped one nanosecond after the edge that raised cal_done and then waited a second nanosecond before it closed. It now closes at the first, as the record of ten rows does.

Co-simulation test read the reset value
---------------------------------------

The test that forces trim_in to 10010011 through benches/sequencer.spice read the trim at 1.2 us and found 01100110, the nominal trim. The sequencer's reset is held until 5 ns after the 10 us supply ramp, so the trim still had its reset value. The test now ramps the supply over 1.2 us and reads the trim after 1.4 us, which shows every bit of the port list in order.

Cut pair waited for the wrong age
---------------------------------

The first run of the testbench with calibration (`python3 -m benches.logic`) reported five failures, all in the stimulus: the directed case that drops enable during the auto-zero waited for the hold phase at an age of five cycles, which is 1975 cycles before the auto-zero starts, so it never came, and the later waits of the same case ran out while the search ended. The case now waits for the auto-zero itself and then counts its cycles. The sequencer had no failure in that run.

Calibration in the whole macro
==============================

The notes below were met while the trim, the comparator and the sequencer's calibration state were joined in the macro, its benches and its model. Each names its run.

Junction balance lowered the untrimmed slope
--------------------------------------------

The n+ junction that balances the capacitance on vint adds about 1.5 pF, so the code-15 slope at the trim's code 102 fell by 3.1 %, to 104.6 mV/us at ss_1v62_m40c (row conversion bench alone, extracted core, before the trim's fix below). The uncalibrated bench current would then have had to stay within -4.4 % instead of -7 % to keep the 100 mV/us floor. The nominal trim is now code 119, which brings the untrimmed slopes back near their earlier values, and the harness, the sequencer's TrimNominal, the model and the example use it. The calibrated slope does not depend on the nominal code.

Trim gain moved with the corner
-------------------------------

The first trim took its input diode from four of the core's reference units, its fixed part from one three-finger device, and its output ratio from pfets of unequal finger widths, so the ratio of each to the trim's strings moved with the process. At the trim's code 102, g was 1.000 at tt but about 0.91 at ss_1v62_m40c and 1.08 at ff_1v98_85c (trim steps bench with no mismatch at each corner, schematic of the trim), and the untrimmed code-15 slope read 97.8 mV/us at ss_1v62_m40c (bench current bench at iref_error = 0, extracted core), under the absolute gain row's 100 mV/us. The input diode, the buffer's bias and the fixed part are now 16, 4 and 15 strings of the same five devices as the trim's units, and the output mirror is three of the diode's four pfet fingers, so g = (240 + code) / 256 x 3/4 by count. At code 119, g reads 1.031, 1.018 and 1.038 at tt, ss_1v62_m40c and ff_1v98_85c (same bench), and the untrimmed slope 120.8, 106.5 and 137.4 mV/us (absolute gain bench alone, extracted core). The 2 % that remains between the corners comes from the different drain voltages of the diode and the strings, and it narrows the uncalibrated bench current's window, as the datasheet gives under Bench current.

Sink kick fit refused the new bias
----------------------------------

The model bench fitted a kick of the sink current at each range change, because the sink's bias used to hang on the core's gate line. With the buffer's bias taken from the pin before the trim, the supply current's excursion at a range change no longer comes from the sink, and the fit read +0.03 in range B and -0.21 in range A, so the bench refused it ("the sink current kicks the wrong way", `signoff sim signoff/zebline.toml model --corner tt`). The model's sink now follows the untrimmed bench current alone, its lag comes from a step of the bench current, and the kick parameters are gone.

Comparator model with no operating point
----------------------------------------

The first comparator model held its auto-zero level on an internal node with only a charge term while the auto-zero was open, so the operating point was singular ("check node n.xdut.ncal#hold") and the transient started from a transient operating point. The model bench's held noise run at code 15 then took over 16 minutes instead of seconds. A leak with a 20 s time constant gives the node an operating point, and the same hold runs 50 us in 0.3 s.

Model's supply step response with the trim
------------------------------------------

With the trim in the macro the model's response to a 10 mV supply step read 14.9 % over the transistors' at tt (model bench, extracted core), against -1.2 % before, because the trim's pfet output gives the reference current a supply gain that the model did not have. The model bench now measures that gain (1.6 %/V at tt) at the nominal trim. Taken through the gate line's lag it brought tt to 13.1 % but left ff_1v98_85c at 16.4 %, over the 15 % limit (0.191 mV against 0.164 mV), so it now acts on the array current at once.

Auto-zero shorter than the comparator needs
-------------------------------------------

The sequencer's first auto-zero lasted 20 cycles (400 ns), and the comparator needs 1 us with its selects low. The logic bench's macro model now fails a first span selected after less than 1 us of auto-zero, and a throw-away copy of the sequencer with 40 cycles failed it 20 times (133 failures in all). The auto-zero lasts 60 cycles. A pair cut by enable then came back with a plain 50-cycle reset and auto-zeroed for 43 cycles only, so a cut pair's reset now covers a whole auto-zero and its selects.

Calibration bench held every node
---------------------------------

The first calibration bench saved every node of the extracted core over its 390 us, and ngspice held 6.4 GB after half an hour at tt. The bench now saves only the vectors that its post script reads.

Model calibration without an operating point
--------------------------------------------

With the supplies on from the start, the sequencer's outputs sit low at the operating point, so rst is low and the model's ramp has no DC solution (out at 1e7 V). The transistors settle with vint near 0.5 V instead. The calibration bench now ramps the supply and the bench current over 10 us, as the ramp bench does, and both views start from zero.

Supply coupling read through the trim's supply gain
---------------------------------------------------

The model bench reads the coupling from vdd onto held vint as the charge part of their admittance at 10 kHz. With the trim's supply gain, the array current follows vdd through the gate line's lag, and at ss_1v62_m40c that lagging current outweighed the coupling: the admittance read (-4.23e-7 - 9.91e-8 j) S and the bench refused it as not capacitive (`make cards`). The coupling is now read at 1 MHz, far above the gate filter's pole, and the supply gain is measured on its own at DC in the trim deck.

Leakage onto vint
=================

Junction balance leaked at the fast, hot corner
-----------------------------------------------

The n+ junction that balanced the bend on vint (2000 um2 of nfet diffusion on vint, gate and body on vss) leaked 1.73 nA to the substrate at ff and 85 C with vint at 1.976 V, 7.5 pA at tt and 3.2 pA at ss and -40 C (the device alone in a scratch deck at each corner's models). The leak is the junction's own, about 0.86 pA per um2 there: the same device with half the area leaked 0.89 nA, a 1 um gate instead of 20 um changed nothing, and the gate alone with no diffusion leaked 4 pA. Code 0 of range B runs on about 95 nA, so the leak steepened it by about 1.8 % against a sixteenth of code 15, which it moves by about 0.1 %. The code consistency bench runs its 20 samples at tt, where the leak is negligible, so its row did not see it.

A row of this configuration now runs code 0 and code 15 of range B at ff_1v98_85c over 20 mismatch samples, each code from its own operating point (code_ends bench, `signoff sim signoff/zebline.toml code_ends --corner ff_1v98_85c`, extracted core). With the junction it read 1.78 % with no mismatch and 1.24 to 2.61 % over the samples, mean 1.95 %, against the 3 % limit. The whole code consistency bench at that corner, stopped after four samples, gave 2.17, 2.02, 1.82 and 1.85 % for code 0 of range B, the worst code of both ranges in each. A run outside this project, with separate runs per code and its own harness, read up to 3.23 %.

Any junction whose capacitance rises as vint falls has vint as its cathode, so it leaks out of vint, and the leak follows the area while the capacitance's change per volt does too. The scratch deck compared others over 0.5 V below vdd at ff and 85 C: the thick-oxide nfet's diffusion leaked 0.61 nA for 0.066 pF of change against 1.73 nA for 0.125 pF, 1.5 times better and not enough. The kit's varactor with its well on vint and its gate on vdd changed by 2.6 pF in 0.4 V, far too steep, and would put its well's junction on vint. A low-threshold nfet's gate did not change monotonically at that corner.

The balance is now a gate on vint over the substrate, an nfet of 1400 um2 (four of W = 17.5 um, L = 20 um) with its source and drain on vdd, so no channel forms for any vint at or below vdd, and the depletion layer under the gate thins as vint falls. Its capacitance per 400 um2 rises from 0.454 to 0.500 pF at tt, 0.441 to 0.473 pF at ff_1v98_85c and 0.475 to 0.533 pF at ss_1v62_m40c over 0.5 V below vdd (the same deck), and the model draws no current from its gate; its source and drain junctions leak from vdd. With it, the code-15 INL reads 10.2, 8.1 and 62.5 uV at tt, ss_1v62_m40c and ff_1v98_85c (row conversion bench alone at each corner, extracted core), against 9.9, 1.9 and 54.2 uV with the junction, the slope 106.8 mV/us at ss_1v62_m40c (absolute gain bench alone) and the noise 16.1 uVrms at ff_1v98_85c (dark frame bench alone), as before. The code_ends row reads -0.40 to 0.99 % over the 20 samples at ff_1v98_85c, mean 0.33 %.

Sign-off run longer than CI allows
----------------------------------

The sign-off run in CI of revision 3be7019 did not finish: the planted trim fault reruns the trim steps row, 20 samples one after another, and each sample took about 205 s, so the fault check met signoff's 60-minute time-out, and the whole CI ran past its two hours. The trim steps bench solved a fresh operating point for each of the 256 codes, about 0.8 s each. It now sweeps the code with one dc analysis, each code starting from the solution of the one before: 23 s a sample at tt alone against 200 s, with the same figures (0.298573 and 0.273124 % with no mismatch; 0.364408 % at sample 14 and 0.224857 % at sample 3 over 20 samples, as in that CI run). The currents of the two decks agree within 5e-9 of each other at every code (tt, schematic of the trim).

The planted drive fault reruns the model bench at the three corners one after another, which took 2228 s in the same run. The bench ran its ngspice runs one at a time; those of the transistors that need no fitted parameter (comparator benches, reset release, dark frames, rows and kicks) and the follower's drive now run beside the fitting, three at once, each dark frame in a folder of its own because its deck writes fixed file names. At tt alone on the schematic the bench took 231 s against 586 s, and all 172 printed figures and the model card were the same to the last digit (`signoff sim signoff/zebline.toml model --corner tt -j 1`, before and after).
