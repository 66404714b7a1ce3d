Code-sweep records on the model
===============================

These records run the Verilog-A model of the ramp generator (model/zebline.va) in the same testbench harness as the sign-off benches, with the parameters that the model bench measured from the transistors at each corner. Every figure on this page comes from the model, except the comparisons that the model bench made with the transistors in the same run.

The model draws from vint the sum of the five group currents (u, b0, b1, b2 and b3) that the model bench measured one by one, so a missing or swapped group shows as a code error here. The model is deterministic without its noise, so each code runs one row of 5 us (1 us of reset, then a 4 us ramp). The slope is the least-squares fit of out over 0.4 to 3.6 us after rst falls, INL is the largest distance from the endpoint line over the same window, and the code error is the slope against (k+1)/16 of the code-15 slope of the same corner and range. 8 consecutive rows of code 15 in each range then run with the model's seeded noise.

Run
---

You can regenerate this page, doc/records.csv and doc/slope_code.png with ``make records``, which compiles the model first. Every figure here comes from this command, run from the project's root::

    python3 -m zebline.records

It ran the model bench once at each corner under signoff, and fails when signoff fails the bench:

- ``signoff sim signoff/zebline.toml model --corner tt --out build/records/tt -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer).
- ``signoff sim signoff/zebline.toml model --corner ss_1v62_m40c --out build/records/ss_1v62_m40c -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer).
- ``signoff sim signoff/zebline.toml model --corner ff_1v98_85c --out build/records/ff_1v98_85c -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer).

Model against transistors
-------------------------

The model bench compares code 15 in range A (code 7 for the slope) and a held mid-ramp with the transistors at the same corner.

===============================================================  ======  ============  ===========
Figure                                                           tt      ss_1v62_m40c  ff_1v98_85c
===============================================================  ======  ============  ===========
Code-7 slope error (%)                                           0.006   0.005         0.007
Code-15 INL, model less transistors (uV)                         +4.3    +4.1          +6.4
Out 0.4 us into the row, model less transistors (mV)             -0.091  -0.046        -0.145
Start level, model less transistors (mV)                         +0.000  +0.000        +0.001
Supply step response, model against transistors (%)              -1.2    -5.5          +1.1
Held mid-ramp noise, model against the .noise figure (%)         -4.3    -3.4          -5.5
Held noise at code 0, model against the .noise figure (%)        -0.0    +2.1          -1.3
Held noise at code 15 of range B, model against .noise (%)       -2.7    -0.7          -4.1
Settling after a full row, model less transistors (us)           +0.008  +0.020        +0.006
Peak supply current at the reset, model against transistors (%)  -4.7    -7.8          -3.7
Worst error after a 1 pC kick, model less transistors (mV)       -0.026  -0.031        -0.024
Worst error after a 10 pC kick, model less transistors (mV)      -0.35   -0.44         -0.29
===============================================================  ======  ============  ===========

Parameters
----------

These are some of the parameters that the model bench measured. doc/records.csv holds them all.

==============================================  =======  ============  ===========
Figure                                          tt       ss_1v62_m40c  ff_1v98_85c
==============================================  =======  ============  ===========
Group u, range A (nA)                           390.063  390.046       390.102
Group b3, range A (nA)                          3120.51  3120.37       3120.79
Group u, range B (nA)                           97.575   97.560        97.621
C at code 7 (pF)                                51.258   57.359        45.463
Slow branch of 2 us at code 15, range A (fF)    +21.0    +24.8         +18.9
Follower gain                                   0.99412  0.99420       0.99378
Follower output resistance (Ohm)                246.8    200.5         296.0
Gate line into range A (us)                     2.83     2.83          2.83
Gate line into range B (us)                     1.88     2.38          1.80
Sink line (us)                                  2.84     2.90          2.67
Supply onto vint (fF)                           621      569           625
Supply current (uA)                             204.7    214.3         197.0
Follower rest current of its drive curve (uA)   194.5    206.5         185.2
Reset switch knee (mV)                          988      493           1511
Noise current into vint, code 15 (fA/sqrt(Hz))  1708     1609          1841
Noise voltage at out, code 15 (nV/sqrt(Hz))     3.39     2.82          3.80
==============================================  =======  ============  ===========

Results
-------

INL and code error are the worst over the codes of the range, with the code where the worst occurs. The noisy rows give the spread of the code-15 slope (sample standard deviation over its mean) and the worst INL among them.

============  =====  ==============  ===============  ========  ====  ==============  ====  ======================  ==============
Corner        Range  Code 0 (mV/us)  Code 15 (mV/us)  INL (uV)  Code  Code error (%)  Code  Noisy slope spread (%)  Noisy INL (uV)
============  =====  ==============  ===============  ========  ====  ==============  ====  ======================  ==============
tt            A      7.5653          120.972          110.23    15    +0.0596         0     0.0169                  145.98
tt            B      1.8929          30.227           8.48      15    +0.1945         0     0.0556                  52.99
ss_1v62_m40c  A      6.7591          108.066          92.44     15    +0.0742         0     0.0159                  125.11
ss_1v62_m40c  B      1.6909          27.003           5.17      15    +0.1918         0     0.0513                  43.45
ff_1v98_85c   A      8.5204          136.379          168.09    15    -0.0386         0     0.0182                  212.02
ff_1v98_85c   B      2.1279          34.071           15.44     15    +0.1074         3     0.0603                  67.61
============  =====  ==============  ===============  ========  ====  ==============  ====  ======================  ==============

.. image:: slope_code.png
   :alt: Slope and code error against code in both ranges

Failures
--------

No corner, row or noise run failed.
