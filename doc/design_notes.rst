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

In the core testbench at tt, a unit mirror of W = 2.5 um and L = 20 um (50 um2 of gate) runs at gm/ID 11.5 /V at 390 nA, above the 10 /V that keeps the units in strong inversion. Since L cannot exceed 20 um in the kit's bins, the unit became W = 1.8 um, L = 20 um (36 um2, gm/ID 9.8 /V at tt). The price is mismatch. The unit mismatch table that `make gmid` writes (zebline/tables/unit_mismatch.csv, 200 instances of the 50 um2 device at tt, seed 1) gives 0.62 % in range A and 0.96 % in range B for the larger device, so the 36 um2 unit is near 1.1 % in range B against the 0.8 % that the code consistency budget assumed. The code consistency bench over 20 mismatch samples at tt, in the whole `signoff run` of this revision, gives 2.77 % against the 3 % limit, so little margin remains.

Sink mirror drawn as one wide device
------------------------------------

In the buffer testbench at tt, the 1:128 sink mirror gave 167 uA instead of 200 uA when the sink was one wide device and the reference one narrow device, because the narrow-width effect differs. The sink is now 128 fingers of the reference device, and it carries 200.7 uA at tt.

Noise analysis lost its operating point
---------------------------------------

The dark frame bench holds vint with a current source and 10 GOhm. In its run at tt (`signoff sim`) the first operating point converged, but the one that .noise computes for itself ran out of iterations ("Too many iterations without convergence"). Raising itl1 to 2000 and the gmin steps to 200 before the noise analysis fixed it. The bench still checks the array current and vint of the held point before it prints a figure.

Solver tolerance
----------------

Every transient runs at reltol 1e-5 with a 10 ns maximum step. To show that this leaves the solver term of the INL budget small, row conversion and back-to-back rows were rerun by hand at tt with reltol 1e-6 and a 5 ns maximum step, from the decks that the ramp generator's sign-off command wrote for its tt runs. The table gives both results (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-5, 10 ns
     - reltol 1e-6, 5 ns
     - Difference
   * - INL, code 0 (uV)
     - 1.074
     - 1.077
     - 0.004 uV
   * - INL, code 15 (uV)
     - 145.650
     - 145.634
     - 0.016 uV
   * - Slope, code 0 (mV/us)
     - -7.664383
     - -7.664381
     - 0.00002 %
   * - Settling after a code-15 row (us)
     - 0.3282
     - 0.3291
     - 1.0 ns

Each difference is far below 10 % of its limit.

Range change disturbs the sink bias line
----------------------------------------

The ibias leg shares the mirror gate line, so while that line slews by about 100 mV after a range change (1.5 us at tt), the leg briefly carries up to four times its current. The sink bias line then jumps by 11 mV and settles through its filter with a time constant near 5 us. These figures come from the gain switching bench run alone at tt, ss_1v62_m40c and ff_1v98_85c (`signoff sim`). Its first guard refused any bias line that moved by more than 0.1 mV in the last 5 us of the range hold, and it refused the sink line at every corner (0.17 to 0.19 mV). At that point the sink line is within about 0.1 mV of its final value, which is 0.1 % of the sink current and shifts out by well under 0.1 mV. The guard now holds the mirror gate line to a 0.25 mV band (0.25 % of the slope) and the sink line to a 1 mV band (1 % of its current), and a line must move by less than half its band in the last 5 us of the hold. The gain switching and ramp benches print no figure otherwise. The range hold of 20 us meets both bands at every corner.

Bench and measurement faults
----------------------------

Three faults stopped benches before any figure came out, and one was in the measurement code.

- The ramp and gain switching decks gave their stop time to tran inside .control as a brace expression, which ngspice does not evaluate there ("TSTOP is invalid"). The transient is now a .tran line, where parameters are evaluated, and .control only runs it.
- The dark frame deck used a vector made after its first operating point in the second one, but each op starts a new plot, so the vector was missing. The array current now passes through a control variable. The noise plots are reached relative to the current plot, because their numbers depend on earlier analyses.
- The first synthetic rows in the post-processing tests returned to the reset level exactly 4 us after rst fell, so the swing check read half the swing. A real row is still at its bottom at that instant, and the synthetic rows now are too.
- read_wrdata raised TypeError instead of ValueError when it was given no file name, which the measurement tests caught. It now checks for a missing name first.
