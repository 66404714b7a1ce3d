Code-sweep records on the model
===============================

These records run the Verilog-A model of the ramp generator (model/zebline.va) at every code in both ranges, 16 consecutive rows of 5 us each (1 us of reset, then a 4 us ramp), in the same testbench harness as the sign-off benches. Each corner's model takes the parameters that the model bench measured from block simulations at that corner. Every figure on this page comes from the model, not from the transistors. The transistors and the model are compared at code 7 in range A only, by the model agreement row, whose figure is repeated below.

For each row, the slope is the least-squares fit of out over 0.4 to 3.6 us after rst falls, INL is the largest distance from the endpoint line over the same window, and the code error is the slope against (k+1)/16 of the code-15 slope of the same row, corner and range.

Run
---

You can regenerate this page, doc/records.csv and doc/slope_code.png with ``make records``, which compiles the model first. Every figure here comes from this command, run from the project's root::

    python3 -m zebline.records

It ran the model bench once at each corner under signoff and read the parameters from the figures that the bench printed in its own command.log:

- ``signoff sim signoff/zebline.toml model --corner tt --out build/records/tt -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer).
- ``signoff sim signoff/zebline.toml model --corner ss_1v62_m40c --out build/records/ss_1v62_m40c -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer).
- ``signoff sim signoff/zebline.toml model --corner ff_1v98_85c --out build/records/ff_1v98_85c -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer).

Parameters
----------

The unit current of each range is a sixteenth of the code-15 array current with vint held at vdd - 0.3 V. The capacitance C is that of code 7 with vint at vdd - 0.25 V. The model adds c_code for each code above 7, and c_volt for each volt that vint lies further below, which itself changes by c_volt_code a code.

============  ============  ============  ======  ===========  =============  ==================  =======  ===========  =============  ================
Corner        Iunit A (nA)  Iunit B (nA)  C (pF)  c_code (fF)  c_volt (fF/V)  c_volt_code (fF/V)  Gain     Offset (mV)  r_reset (Ohm)  Code 7 error (%)
============  ============  ============  ======  ===========  =============  ==================  =======  ===========  =============  ================
tt            390.303       97.641        51.255  8.55         -280.5         2.09                0.99413  -570.93      695            0.028
ss_1v62_m40c  390.234       97.611        57.333  11.93        -588.6         22.69               0.99419  -636.39      888            0.013
ff_1v98_85c   390.360       97.666        45.465  7.57         -237.0         -1.77               0.99379  -513.54      606            0.040
============  ============  ============  ======  ===========  =============  ==================  =======  ===========  =============  ================

The model gives every code exactly k + 1 units and has a linear follower. On the transistors, the array current of code 0 (range A and range B) differs from a sixteenth of code 15 by -0.002 % and -0.007 % at tt, -0.002 % and -0.007 % at ss_1v62_m40c, -0.113 % and -0.479 % at ff_1v98_85c. The model leaves this difference out of its code errors, and the curvature of the follower out of its INL.

Results
-------

Slopes are magnitudes averaged over the rows. INL and code error are the worst over every row and code, with the code where the worst occurs. The row spread is the largest change of one code's slope from row to row, against its mean.

============  =====  ==============  ===============  ========  ====  ==============  ====  ==============  ===========
Corner        Range  Code 0 (mV/us)  Code 15 (mV/us)  INL (uV)  Code  Code error (%)  Code  Row spread (%)  Failed rows
============  =====  ==============  ===============  ========  ====  ==============  ====  ==============  ===========
tt            A      7.5687          120.956          96.80     15    +0.119          0     0.0003          0 of 256
tt            B      1.8933          30.231           6.04      15    +0.206          0     0.0001          0 of 256
ss_1v62_m40c  A      6.7559          108.065          106.55    15    +0.046          6     0.0005          0 of 256
ss_1v62_m40c  B      1.6897          27.000           6.64      15    +0.130          0     0.0001          0 of 256
ff_1v98_85c   A      8.5327          136.357          132.17    15    +0.122          0     0.0006          0 of 256
ff_1v98_85c   B      2.1347          34.077           8.25      15    +0.229          0     0.0001          0 of 256
============  =====  ==============  ===============  ========  ====  ==============  ====  ==============  ===========

.. image:: slope_code.png
   :alt: Slope against code in both ranges

Failures
--------

No corner and no row failed.
