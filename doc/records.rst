Code-sweep records on the model
===============================

These records run the Verilog-A model of the ramp generator (model/zebline.va) in the same testbench harness as the sign-off benches, with the parameters that the model bench measured from the transistors at each corner. Every figure on this page comes from the model, except the comparisons that the model bench made with the transistors in the same run.

The model draws from vint the sum of the five group currents (u, b0, b1, b2 and b3) that the model bench measured one by one, so a missing or swapped group shows as a code error here. The model is deterministic without its noise, so each code runs one row of 5 us (1 us of reset, then a 4 us ramp). The slope is the least-squares fit of out over 0.4 to 3.6 us after rst falls, INL is the largest distance from the endpoint line over the same window, and the code error is the slope against (k+1)/16 of the code-15 slope of the same corner and range. 8 consecutive rows of code 15 in each range then run with the model's seeded noise.

Run
---

You can regenerate this page, doc/records.csv and doc/slope_code.png with ``make records``, which compiles the model first. Every figure here comes from this command, run from the project's root::

    python3 -m zebline.records

It ran the model bench once at each corner under signoff, and fails when signoff fails the bench:

- ``signoff sim signoff/zebline.toml model --corner tt --out build/records/tt -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer, zebline_trim, zebline_calcomp).
- ``signoff sim signoff/zebline.toml model --corner ss_1v62_m40c --out build/records/ss_1v62_m40c -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer, zebline_trim, zebline_calcomp).
- ``signoff sim signoff/zebline.toml model --corner ff_1v98_85c --out build/records/ff_1v98_85c -j 2`` (netlists: the extracted layout of zebline_core with the schematic of zebline_drive, zebline_integrator, zebline_buffer, zebline_trim, zebline_calcomp).

Model against transistors
-------------------------

The model bench compares code 15 in range A (code 7 for the slope) and a held mid-ramp with the transistors at the same corner.

===============================================================  ======  ============  ===========
Figure                                                           tt      ss_1v62_m40c  ff_1v98_85c
===============================================================  ======  ============  ===========
Code-7 slope error (%)                                           0.003   0.003         0.005
Code-15 INL, model less transistors (uV)                         +1.8    +1.7          +5.8
Out 0.4 us into the row, model less transistors (mV)             -0.076  -0.035        -0.128
Start level, model less transistors (mV)                         +0.000  +0.000        +0.001
Supply step response, model against transistors (%)              +6.3    +10.0         +7.9
Held mid-ramp noise, model against the .noise figure (%)         -5.4    -4.7          -6.1
Held noise at code 0, model against the .noise figure (%)        +0.8    +2.9          -0.5
Held noise at code 15 of range B, model against .noise (%)       -0.7    +1.0          -2.3
Settling after a full row, model less transistors (us)           +0.010  +0.022        +0.008
Peak supply current at the reset, model against transistors (%)  -4.7    -7.8          -3.6
Worst error after a 1 pC kick, model less transistors (mV)       -0.028  -0.032        -0.027
Worst error after a 10 pC kick, model less transistors (mV)      -0.35   -0.45         -0.31
===============================================================  ======  ============  ===========

Parameters
----------

These are some of the parameters that the model bench measured. doc/records.csv holds them all.

==============================================  =======  ============  ===========
Figure                                          tt       ss_1v62_m40c  ff_1v98_85c
==============================================  =======  ============  ===========
Group u, range A (nA)                           402.327  397.132       404.886
Group b3, range A (nA)                          3218.62  3177.07       3239.07
Group u, range B (nA)                           100.643  99.333        101.319
C at code 7 (pF)                                52.916   59.283        46.825
Slow branch of 2 us at code 15, range A (fF)    +18.5    +22.8         +15.8
Follower gain                                   0.99412  0.99420       0.99379
Follower output resistance (Ohm)                246.9    200.9         295.6
Gate line into range A (us)                     2.81     2.80          2.90
Gate line into range B (us)                     1.94     2.40          1.83
Sink line (us)                                  4.66     4.70          4.53
Supply onto vint (fF)                           678      691           675
Supply current (uA)                             209.4    218.4         202.7
Follower rest current of its drive curve (uA)   194.4    205.8         185.5
Reset switch knee (mV)                          988      493           1512
Noise current into vint, code 15 (fA/sqrt(Hz))  1760     1654          1890
Noise voltage at out, code 15 (nV/sqrt(Hz))     3.33     2.76          3.80
==============================================  =======  ============  ===========

Results
-------

INL and code error are the worst over the codes of the range, with the code where the worst occurs. The noisy rows give the spread of the code-15 slope (sample standard deviation over its mean) and the worst INL among them.

============  =====  ==============  ===============  ========  ====  ==============  ====  ======================  ==============
Corner        Range  Code 0 (mV/us)  Code 15 (mV/us)  INL (uV)  Code  Code error (%)  Code  Noisy slope spread (%)  Noisy INL (uV)
============  =====  ==============  ===============  ========  ====  ==============  ====  ======================  ==============
tt            A      7.5684          120.848          13.31     12    +0.2037         0     0.0165                  57.09
tt            B      1.8937          30.225           3.49      15    +0.2426         0     0.0514                  45.85
ss_1v62_m40c  A      6.6679          106.465          5.07      12    +0.2075         0     0.0157                  50.61
ss_1v62_m40c  B      1.6681          26.629           0.86      11    +0.2307         0     0.0483                  41.08
ff_1v98_85c   A      8.6326          137.418          59.88     15    +0.5117         0     0.0175                  115.63
ff_1v98_85c   B      2.1836          34.391           10.56     15    +1.5865         0     0.0554                  59.93
============  =====  ==============  ===============  ========  ====  ==============  ====  ======================  ==============

.. image:: slope_code.png
   :alt: Slope and code error against code in both ranges

Failures
--------

No corner, row or noise run failed.
