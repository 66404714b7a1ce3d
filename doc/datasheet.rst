Zebline ramp generator
======================

Zebline is a programmable falling ramp for the column single-slope ADCs of a 1.8 V SKY130 image sensor. A bench current of 1.56 uA sets the unit current of a cascoded NMOS reference mirror. A binary-weighted array of the same units sinks k + 1 units from a 50 pF MIM integration capacitor, which a PMOS switch resets to the supply, and a deep-n-well source follower copies the integration node onto 200 pF of comparator inputs. A 4-bit code k gives 7.8 to 125 mV/us in range A and a quarter of that in range B, over a 4 us ramp and a 1 us reset. The row sequencer zebline_seq, a small synthesised block on the 50 MHz pixel clock, drives the macro's reset, code and range pins.

This revision adds the reference trim, the calibration comparator, the sequencer's calibration state and a depletion gate on vint that straightens the ramp. The table of rows under Performance, the sections on the calibration, the bench current, the model's comparisons and parameters, and the holds give figures of this revision. The power-up settling table, the Interface, Power-up order, Load range and Pin timing sections and the supply sensitivity still give figures of the revision before these blocks (the runs that they name, made at that revision), and were not rerun here. Expect the iref pin voltage, the input capacitances of the new pins, the power and the start-up times to differ.

.. code-block:: text

    clk  code_in  range_in  frame_start  enable
     |      |        |          |          |
   +-v------v--------v----------v----------v-+
   |               zebline_seq               |  50 MHz, sky130hd cells
   +----+---------+---------+----------------+
        | rst     | b3..b0  | rng
        |         |         |
   iref |  +------v---------v-------+
    ----+->|     zebline_drive      |  steering gates, make before break
        |  +--+-----------------+---+
        |     | ion_n/dmp_n     | rst_n
   +----v-----v---------+   +---v-----------------+
   |   zebline_core     |   | zebline_integrator  |
   | reference mirror   |   | 50 pF MIM to vss    |
   | 16 + 16 units      |   | PMOS reset to vdd   |
   | PMOS steering      |   +---+-----------------+
   +--+-------------+---+       |
      | ibias       +-----------+ vint (test pin)
   +--v-------------v---+
   |   zebline_buffer   |----> out, 200 pF
   | DNW follower, sink |
   +--------------------+

Operation
---------

A row lasts 5 us. While rst is high, every array group is steered to the supply and the reset switch holds vint at vdd. When rst falls, the groups selected by the code are steered onto vint and the reset switch opens, so vint falls at (k + 1) Iunit / C. The output starts near vdd - 0.58 V and falls by (k + 1) Iunit 4 us / C, which is 500 mV at code 15 in range A with nominal parts. The sequencer holds rst high for 50 clock cycles and low for 200, and loads the code on every clock edge of the reset, so the code that you present one clock before rst falls is the code of the row.

The range bit changes the reference from 4 to 16 units, which moves the mirror gate line by about 150 mV. The bias lines then need tens of microseconds to settle, so the sequencer applies a new range only inside a reset that it stretches to the range hold, and it holds reset for the power-up hold after its own reset is released, and for the trim hold after each trial code of the calibration. The holds are set in benches/holds.spice, which the testbenches read and from which `make holds` generates the sequencer's include (rtl/zebline_holds.svh).

.. list-table::
   :header-rows: 1

   * - Hold
     - Length
     - Measured bias settling (extracted core, worst corner)
   * - Range hold, after a range change
     - 30 us (1500 cycles)
     - 17.5 us at tt, the last bias line inside its band after either change (`signoff sim signoff/zebline.toml gain_switching`, extracted core)
   * - Trim hold, after each trial code of the calibration
     - 25 us (1250 cycles)
     - 16.4 us at ss_1v62_m40c for the search's largest step (code 128 to 64 and to 192), both gate lines inside 0.05 mV with reset held (`signoff sim benches/datasheet.toml trim_hold --corner ss_1v62_m40c`, extracted core)
   * - Power-up hold, after the sequencer's reset is released
     - 40 us (2000 cycles)
     - array gate line 22.8 us and sink bias line 33.5 us after the start of a 10 us supply ramp, at ss_1v62_m40c (`signoff sim signoff/zebline.toml ramp --corner ss_1v62_m40c --out build/ramp_ss_1v62_m40c -j 1`, extracted core)

A bias line has settled when it stays inside its band around its final level. On the mirror and array gate lines the band is 0.25 % of the unit current, which the benches take as 0.25 mV. The gate lines move by 121 to 159 mV for each neper of bench current over the three corners (model bench, v_slope_mv in the table of the code-sweep records, `make records`), so 0.25 mV is at most 0.21 % of the unit current. On the sink bias line the band is 1 % of the sink current, taken as 1 mV, because that current only shifts the output. The gain switching and ramp benches print no figure unless every line has settled inside its hold.

The power-up settling at each corner is given below, in microseconds after the start of the 10 us supply ramp, from `signoff sim signoff/zebline.toml ramp --corner CORNER --out build/ramp_CORNER -j 1` (extracted core). The start-up figure of the performance table is the later of the two gate lines.

.. list-table::
   :header-rows: 1

   * - Bias line
     - Band
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - Mirror gate line
     - 0.25 mV
     - 13.7
     - 19.9
     - 18.4
   * - Array gate line
     - 0.25 mV
     - 16.2
     - 22.8
     - 20.5
   * - Sink bias line
     - 1 mV
     - 31.1
     - 33.5
     - 28.6

In the whole-circuit ramp the sequencer's hold reads 40.018 us from the release of its reset to the fall of rst at the macro, at every corner.

Ports
-----

.. list-table:: Macro zebline (cells/zebline.spice)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - input
     - bench current, 1.56 uA sunk into the macro
   * - rst
     - input
     - high holds vint at vdd and dumps every group, low runs the ramp
   * - b3, b2, b1, b0
     - input
     - code k, change only while rst is high (see Pin timing)
   * - rng
     - input
     - low for range A, high for range B, change only inside a reset held for the range hold (see Pin timing)
   * - out
     - output
     - ramp into the comparator inputs, 200 pF
   * - vint
     - analog test pin
     - integration node, for testbenches only
   * - vcal_hi, vcal_lo
     - input
     - calibration levels, 350 mV apart, from 0.1 to 0.7 V, each from 10 kOhm or less (see Calibration)
   * - t7 to t0
     - input
     - trim code of the reference current, t7 the most significant bit, 119 nominal
   * - cal_en
     - input
     - high powers the calibration comparator, low leaves it without current
   * - cal_az
     - input
     - high auto-zeroes the calibration comparator
   * - cal_sel0, cal_sel1
     - input
     - high put one quarter and the other three quarters of the calibration input on vcal_lo
   * - cal_trip
     - output
     - the calibration comparator's decision, high once out has fallen past its threshold, low while cal_en is low

.. list-table:: Sequencer zebline_seq (rtl/zebline_seq.sv)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - pixel clock, 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; its release must be synchronous to clk (see below)
   * - enable
     - input
     - low raises rst on the next clock edge and holds it, high again starts with a full reset of 50 cycles
   * - code_in[3:0]
     - input
     - code of the next row
   * - range_in, frame_start
     - input
     - a one-clock frame_start latches range_in in any state; a new range takes effect on the first clock edge after rst rises, or at once inside a reset, and starts the range hold
   * - rst, code[3:0], rng
     - output
     - to the macro's rst, b3 to b0 and rng
   * - row_done
     - output
     - one-clock pulse when a ramp of 200 cycles ends, never in a calibration row
   * - cal_req
     - input
     - a one-clock pulse requests a calibration, which starts where the next row would
   * - cal_trip
     - input
     - from the macro's cal_trip
   * - trim_force, trim_in[7:0]
     - input
     - high forces the trim to trim_in and keeps any calibration from running
   * - trim[7:0], cal_en, cal_az, cal_sel[1:0]
     - output
     - to the macro's t7 to t0, cal_en, cal_az, cal_sel1 and cal_sel0
   * - cal_done, cal_err
     - output
     - cal_done rises when a calibration ends and falls when the next starts; cal_err is set with it when the calibration failed

The sequencer has no synchroniser of its own. rst_n clears every flop at once when it falls, but its rising edge must meet the recovery and removal times of the flops on clk, so you must release it from a reset synchroniser on clk (two flops, asserted asynchronously and released on clk). enable, code_in, range_in and frame_start are sampled on the rising edge of clk and must meet its setup and hold times. The flow times them with input delays of 0.5 ns to 4 ns after that edge, so they must change inside that window.

Bring frame_start and range_in from another clock domain as follows. Pass frame_start through a two-flop synchroniser on clk followed by an edge detector, so that the sequencer sees a one-clock pulse, and set range_in before the frame start and hold it until at least three clk cycles after it, so that it is steady when the pulse samples it. Never drive frame_start straight from another clock. It reaches the range flop and the hold counter's flops through paths of different delay, so an edge that arrives between their sampling instants applies the new range with the old count and skips the range hold.

Interface
---------

Around the macro you provide one supply, the bench current on iref and the sequencer's outputs on rst, b3 to b0 and rng. The figures below are what the circuit around it must allow for. Each comes from the extracted core with the drive, the integrator and the buffer as schematics, as in Performance, and names its run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
     - Run
   * - iref pin voltage, range A (mV)
     - 821.0
     - 848.7
     - 795.4
     - pins
   * - iref pin voltage, range B (mV)
     - 674.0
     - 723.1
     - 631.8
     - pins
   * - Peak supply current after rst rises at the end of a code-15 row, range A (mA)
     - 1.74
     - 1.19
     - 2.27
     - peak_current
   * - Time from the rise of rst to that peak (ns)
     - 27
     - 38
     - 24
     - peak_current
   * - Power over one code-15 row in range A, with the bench current (mW)
     - 0.383
     - 0.360
     - 0.407
     - peak_current
   * - Input capacitance of rst, with rst high and low (fF)
     - 11.5 and 16.3
     - 11.5 and 16.2
     - 12.3 and 16.4
     - pins
   * - Input capacitance of each of b3 to b0 (fF)
     - 3.93
     - 3.91
     - 3.97
     - pins
   * - Input capacitance of rng (fF)
     - 1.51
     - 1.50
     - 1.53
     - pins

The runs are `signoff sim benches/datasheet.toml pins` and `signoff sim benches/datasheet.toml peak_current`, each at the three corners.

The bench current flows into iref, whose voltage the reference mirror sets and the range moves. Its source must hold 1.56 uA, within the accuracy given under Bench current, with the pin anywhere from 632 to 849 mV, which leaves it 0.77 V of headroom below the lowest supply. The testbenches give the source 1 GOhm of output resistance, so the step of iref between the ranges (126 to 164 mV) moves the current by about 0.01 %.

The supply current peaks as rst rises, while the reset switch recharges vint and the follower pulls the 200 pF load up behind it, and it is back within 5 % of its rise above the reset's 0.20 to 0.22 mA after 150 to 250 ns. As rst falls it spikes to 0.61 to 0.92 mA within a nanosecond, and in the middle of the ramp it is 0.17 to 0.19 mA. The power is averaged over one 5 us row and includes the bench current, as in the budget row, and the figure at tt equals that row's 0.383 mW. The peak_current bench steps at 1 ns at most. Its ff_1v98_85c deck, rerun by hand in ngspice at 0.25 ns, gave the same peak and power to four digits.

Each input pin drives only gates of the drive. The input capacitance is the pin's admittance at 1 MHz in an AC run from its 1 kOhm source, at the operating point with the pin high and with it low, and the table gives the larger of the two. Only the figure of rst differs between rst high and rst low by more than 0.02 fF. The route from the macro's edge to the drive is not drawn and is not included.

Power-up order
~~~~~~~~~~~~~~

Every testbench powers up vdd and the bench current together: the bench current's source ramps with vdd over 10 us (benches/ramp.spice), and the sequencer's reset is released 5 ns after the ramp ends. The power-up hold of 40 us counts from that release, not from the supply, while the bias lines settle from the moment that the bench current flows. If the bench current starts later than the supply, release the sequencer's reset only once the bench current has reached its value, so that the hold starts after it.

The late_current bench shows the difference. It ramps the bench current's source 20 us after vdd, lets the sequencer run three code-15 rows in range A, and compares the first row with the third, whose bias lines have long settled (`signoff sim benches/datasheet.toml late_current --at tlate=0,20u` and `signoff sim benches/datasheet.toml late_current --at tlate=20u --at trelease=20u`, extracted core).

.. list-table::
   :header-rows: 1

   * - Power-up
     - Figure
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - Together (tlate=0)
     - Start level, first row less third (mV)
     - -0.02
     - -0.00
     - -0.04
   * -
     - Slope, first row against third (%)
     - -0.015
     - -0.012
     - -0.017
   * -
     - Code-15 INL, first and third row (uV)
     - 105.7 and 97.9
     - 88.2 and 82.1
     - 161.4 and 151.2
   * - Bench current 20 us late, reset released with the supply (tlate=20u)
     - Start level, first row less third (mV)
     - +0.56
     - +0.94
     - +0.29
   * -
     - Slope, first row against third (%)
     - +0.074
     - +0.140
     - +0.030
   * -
     - Code-15 INL, first and third row (uV)
     - 68.2 and 95.0
     - 34.4 and 77.0
     - 137.8 and 149.7
   * - Bench current 20 us late, reset released 20 us late (tlate=20u, trelease=20u)
     - Start level, first row less third (mV)
     - -0.02
     - -0.00
     - -0.04
   * -
     - Slope, first row against third (%)
     - -0.015
     - -0.012
     - -0.017
   * -
     - Code-15 INL, first and third row (uV)
     - 105.7 and 97.9
     - 88.2 and 82.1
     - 161.4 and 151.2

With the bench current 20 us late and the reset released with the supply, the first row starts up to 0.94 mV high and its INL differs by up to 43 uV, because the bias lines are still moving. With the release moved behind the bench current, the first row is as good as with both powered together. In every case the third row follows a full row after a 1 us reset and has 6 to 10 uV less code-15 INL than a first row.

Load range
~~~~~~~~~~

The follower is sized for 200 pF of comparator inputs. The INL and back-to-back rows were run again with 100 pF and 300 pF in place of the 200 pF (`signoff sim signoff/zebline.toml row_conversion back_to_back --corner CORNER --at load=100p,300p` at each corner, extracted core). The 200 pF figures come from the same benches without --at.

.. list-table::
   :header-rows: 1

   * - Figure
     - Load
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - INL, code 15 (uV)
     - 100 pF
     - 102.6
     - 88.8
     - 144.3
   * -
     - 200 pF
     - 106.1
     - 88.7
     - 161.9
   * -
     - 300 pF
     - 173.7
     - 101.1
     - 404.7
   * - Settling after a full row (us)
     - 100 pF
     - 0.26
     - 0.35
     - 0.22
   * -
     - 200 pF
     - 0.32
     - 0.38
     - 0.31
   * -
     - 300 pF
     - 0.39
     - 0.43
     - 0.42

Both rows hold from 100 to 300 pF at every corner, against 500 uV and 1.0 us, except the first code-15 row after a calibration that ends on its last trial code (see Calibration), whose INL reads 547.0 uV at 300 pF at ff_1v98_85c (final trim 85) against 500 uV; 100 pF at every corner and 300 pF at ss_1v62_m40c hold for that row (the run that Calibration names, on the previous balance device). Above 200 pF the code-15 INL at ff_1v98_85c grows fast, to 758.3 uV at 350 pF and 1283 uV at 400 pF (the same benches at ff_1v98_85c with --at load=350p,400p), so keep the load at 300 pF or less. At 300 pF the row meets its limit by 95 uV only, and the 150 uV stretch goal is missed at tt as well as at ff_1v98_85c. The minimum reset width under Pin timing holds for 200 pF.

Pin timing
----------

The drive gates b3 to b0 with rst straight into the steering switches. While rst is high, every group is dumped and a code change has no effect until rst falls. While rst is low, a code change steers the array at once and moves the slope in the middle of the row. rng drives the range switches directly at any time, and the bias lines then need the range hold to settle. Drive the macro's pins by these rules.

.. list-table::
   :header-rows: 1

   * - Pin
     - Rule
   * - b3 to b0
     - change only while rst is high, at least 20 ns after rst rises and at least 20 ns before it falls
   * - rng
     - change only while rst is high and at least 20 ns after it rises, then hold rst high for the range hold (30 us)
   * - rst
     - high for at least 400 ns between rows, and for the range hold and the power-up hold

The 20 ns are one period of the pixel clock. The runs below show that they are margin rather than a measured limit. The code_timing bench runs two rows in range A, from 1 to 5 us and from 6 to 10 us, at code 7, and raises b3 at tcode so that the code becomes 15 (`signoff sim benches/datasheet.toml code_timing --at tcode=3u,5u,5.02u,5.1u,5.98u,6u`, extracted core). With the change inside the reset, the second row's slope and swing agree to within one unit of the last printed digit wherever the change falls.

.. list-table::
   :header-rows: 1

   * - b3 rises
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - 900 ns before rst falls (tcode=5.1u)
     - 120.968 and 476.686
     - 108.060 and 427.215
     - 136.375 and 535.564
   * - 20 ns before rst falls (tcode=5.98u)
     - 120.968 and 476.686
     - 108.060 and 427.215
     - 136.375 and 535.564
   * - 20 ns after rst rises (tcode=5.02u)
     - 120.968 and 476.686
     - 108.060 and 427.215
     - 136.375 and 535.564
   * - as rst rises (tcode=5u)
     - 120.968 and 476.686
     - 108.060 and 427.215
     - 136.375 and 535.564
   * - as rst falls (tcode=6u)
     - 120.968 and 476.685
     - 108.060 and 427.215
     - 136.374 and 535.564

Each entry is the second row's slope (mV/us) and its swing over 4 us (mV). A change as rst rises also reaches the end of the first row, whose swing on vint grew by 2 uV at tt and 15 uV at ff_1v98_85c against the other runs. A change as rst falls moved the second row's code-15 INL by 6 nV at ff_1v98_85c.

With b3 rising 2 us into the first row (tcode=3u), the slope doubles at once, and vint lies within 1 mV of its new line about 3 ns after the edge. The change also steps vint up by a few millivolts, from the charge of the switched group's steering devices and of its drain node, which sat at vdd while the group was dumped.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - Slope before and after the change (mV/us)
     - 60.48 and 120.95
     - 54.03 and 108.06
     - 68.16 and 136.32
   * - Step of vint at the change (mV)
     - +3.27
     - +2.12
     - +4.61
   * - Time until vint stays within 1 mV of its new line (ns)
     - 3.1
     - 3.3
     - 3.0

The reset between rows must last until vint and the follower have returned to the start level. The reset_width bench runs a code-15 row in range A, a reset of treset and a second such row, and compares the second row's start level (out as rst falls) with the first row's (`signoff sim benches/datasheet.toml reset_width --at treset=150n,200n,250n,300n,350n,400n,500n,1u`, and at ss_1v62_m40c also --at treset=360n,370n,380n,390n, extracted core).

.. list-table::
   :header-rows: 1

   * - Reset width
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - 300 ns
     - -1.44
     - -5.07
     - -1.26
   * - 350 ns
     - -0.45
     - -1.95
     - -0.47
   * - 380 ns
     -
     - -1.07
     -
   * - 390 ns
     -
     - -0.87
     -
   * - 400 ns
     - -0.13
     - -0.71
     - -0.17
   * - 500 ns
     - +0.00
     - -0.08
     - -0.01

The entries are the second row's start level less the first row's (mV). The error is largest as the row starts and shrinks along it, and it comes mostly from the follower, because vint is within 0.19 mV at 390 ns at ss_1v62_m40c. The shortest reset that keeps the next row's start within 1 mV is 390 ns at ss_1v62_m40c, the worst corner here, so rst must stay high for at least 400 ns (20 clock cycles). The sequencer's reset of 50 cycles leaves 600 ns of margin.

The sequencer keeps to these rules. On the edge that ends or cuts a ramp it raises rst alone, and it changes the code and the range only on a later edge, which finds rst already high. The code is therefore loaded on every edge of a reset from 20 ns after rst rises to one clock before rst falls, and a new range pending at the end of a ramp is applied one edge after rst rises and starts the range hold there, so that reset lasts 1501 cycles. The one exception is the asynchronous reset: rst_n low raises rst and clears the code and the range at once, which cuts a running row. The logic bench checks the rules on every clock edge, both on the sequencer's outputs and at the pins of its macro model. A code or rng change while rst is low or within 20 ns after it rises, or a fall of rst within 20 ns of a code change, counts as a failure there (`signoff sim signoff/zebline.toml logic`: failures 0, unknown outputs 0, unknown state 0).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Bench current
     - 1.56 uA, within -6 % and +9 % uncalibrated and within +-10 % calibrated (see below)
   * - Load on out
     - 200 pF of comparator inputs, 100 to 300 pF allowed, except for the first row after a calibration that ends on its last trial code, which fails 500 uV at 300 pF at ff_1v98_85c (see Load range)
   * - Pixel clock
     - 50 MHz
   * - Input edges at the macro
     - from a 1 kOhm source, as in every testbench

Performance
-----------

Each row below is held at the three sign-off corners: tt (1.8 V, 27 C), ss_1v62_m40c (1.62 V, -40 C, res and cap high) and ff_1v98_85c (1.98 V, 85 C, res and cap low). The figures come from these runs:

- extracted core: `signoff run signoff/zebline.toml` (SIGNOFF PASS), with the core drawn by layout/core.py and extracted for capacitance, and the drive, the integrator and the buffer as schematics with estimated wire loads. signoff's record calls these runs "schematic", because three of the four blocks are schematics, and this datasheet calls them "extracted core".
- schematic: `signoff sim signoff/zebline.toml BENCH --schematic` for every whole-circuit bench at the three corners (`make schematic`), with the core as its schematic too.
- model: the model bench in the same sign-off run, which compares the Verilog-A model (model/zebline.va) with the transistors on the code-15 INL and on the noise of a held mid-ramp.

The table is written by `python3 -m zebline.datasheet --no-schematic` from the sign-off run; the schematic view (`make schematic`, then `make datasheet`) was not run at this revision.

.. include:: datasheet_rows.rst

A depletion gate on vint balances the capacitance of the steering drains (see the design notes), so the code-15 INL of rows that follow the full holds meets the 150 uV stretch goal at every corner on the stock extraction. Magic gives the balance capacitors of the core, whose source and drain are both on vint, the whole node's junction area on one terminal, so the extracted core carries 121.8 um2 and 854.5 um of junction on vint against 69.6 um2 drawn (vint junction bench of the core configuration), and the figures above carry that excess. The first code-15 row after a calibration that ends on its last trial code misses the stretch goal at every corner (see Calibration). Every other row and stretch goal is met at every corner.

At the slow, cold, cap-low crossing (ss, -40 C, 1.62 V with res and cap low) the code-15 INL reads 12.5 uV, and at ff, 85 C and 1.62 V 55.2 uV (`signoff sim benches/crossings.toml row_conversion --corner CROSSING`, extracted core). The other crossings were not rerun with the balance on vint.

The first three plots are drawn by `make plots` from the records of the sign-off run above (extracted core). The slope against code comes from the model, in `make records`.

.. image:: ramp_corners.png
   :alt: Code-15 row after power-up at the three corners

.. image:: inl.png
   :alt: Code-15 row less its endpoint line at the three corners

.. image:: noise.png
   :alt: Output noise density mid-ramp at the three corners

.. image:: slope_code.png
   :alt: Slope against code in both ranges, from the model

Power
-----

The macro takes 0.392 mW at tt in range A at code 15, averaged over one row and including the bench current (budget bench in the sign-off run in CI of revision 3be7019, extracted core). The sequencer, with its calibration state and the calibration registers on a clock that the kit's gate cell stops outside calibration, takes 121.1 uW at tt, 1.8 V and 50 MHz over ten steady rows at code 15 in range A with the calibration idle, and 333.8 uW during the power-up calibration. These figures come from OpenSTA's power report of the routed sequencer, with the activity of every pin read from gate-level VCDs of the routed netlist in Icarus (flow bench in the sign-off run in CI of revision 3be7019). With 0.1 transitions a cycle on every input instead, OpenSTA estimates 759 uW. The calibration runs only after power-up and on request, so the steady figure is the one that adds to the macro's, and the sum stays under the 0.75 mW that the specification allows. The comparator draws 6.4 to 7.4 uA while cal_en is high and under 0.3 nA while it is low (calibration comparator span bench, schematic).

Calibration
-----------

The start-up slope calibration trims the reference current until code 15 in range A falls at 125 mV/us against the pixel clock. Untrimmed, that slope follows the bench current and the integration capacitance, so at the nominal trim and bench current it spans 106.8 to 136.7 mV/us over the three corners (absolute gain bench in the sign-off run, extracted core).

A replica column comparator in the macro compares out, through one capacitor of four MIM units, with the calibration input, through four more units that each switch between vcal_hi and vcal_lo. After an auto-zero with every unit on vcal_hi and out at its reset level, one unit on vcal_lo puts the threshold 87.5 mV below out's start, and all four put it 350 mV below. The sequencer counts half-clocks of the pixel clock, on both edges, from the fall of rst to the comparator's trip in each of two rows, and the difference of the two counts stands for 262.5 mV alone. The ramp's start level and the comparator's offset, delay and auto-zero residue are the same in both rows, so they cancel. At 125 mV/us and 50 MHz the difference is 210 half-clocks. The trim is a programmable mirror between iref and the reference, g = 0.70 + code x 0.75/255, with a fixed part, seven equal units for the top three bits and binary strings for the rest, so its steps stay positive over mismatch. The range switches divide the trimmed current, so range B follows, and the buffer's bias is taken from the pin before the trim, so the follower does not move with it.

The sequencer runs a successive approximation over the 8 trim bits, most significant first. Each trial loads the trial code, holds reset for the trim hold (25 us), auto-zeroes for the last 60 cycles of it, converts at code 15 with one quarter switched, resets for 1 us with all four switched, converts again, and keeps the bit when the difference exceeds 210 half-clocks. A row ends at its trip. A second row that runs its whole 200 cycles without a trip counts as slow. The search takes at most 8 x (25 us + 10 us) = 280 us after the power-up hold.

Pins and levels
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - vcal_hi - vcal_lo
     - 350 mV, its error passes straight to the slope (0.1 % of span gives 0.1 % of slope)
   * - Levels
     - vcal_lo from 0.1 V, vcal_hi up to 0.7 V
   * - Source impedance
     - 10 kOhm or less on each level, steady over the pair (about 6 us)
   * - Pixel clock
     - 50 MHz, duty cycle 45 to 55 %
   * - Bench current
     - within +-10 % of 1.56 uA when calibrated, within -6 % and +9 % uncalibrated (see Bench current)

The half-clock count assumes equal half-periods. With a duty cycle d, the two half-periods differ by (2d - 1) x 20 ns, and the two counts can differ by one half-period of either kind, so a duty cycle within 45 to 55 % keeps that error under 2 ns of the 2.1 us span, 0.1 % of the slope. This limit is worked out from the count, not simulated.

Sequence and results
~~~~~~~~~~~~~~~~~~~~

The calibration runs after the power-up hold and again on each cal_req, a one-clock pulse that is kept until a row would start. Entering from range B holds reset for the longer of the range and trim holds. When the search ends, the trim stays, cal_done rises, and rows resume with the presented code and range behind a reset stretched to the range hold if the range is B, and to the trim hold if the final code differs from the last trial. A pair cut by enable repeats from a whole auto-zero. A frame_start or range change during the search waits for its end.

The whole macro's calibration on transistors is the calibration bench (benches/calibration.spice), which ramps the supply, lets the sequencer in co-simulation run its power-up hold and the search with the calibration levels at 0.6 and 0.25 V from 10 kOhm, and then runs a code-15 row in range A and, after the range hold, one in range B. Its rows (calibration slope within 2 % of 125 mV/us, cal_err low, B/A inside the gain switching limits, time at most 280 us) are kept in benches/calibration.toml and run with `make calibration`, because a run takes over 30 minutes a corner. Its three runs at the previous revision had not finished after 90 minutes each on a loaded machine, and it was not run at this revision, so the transistor figures are not given here and the rows stand in signoff/pending.

The model runs the same deck with the measured trim and comparator (`make records`). The runs below were made with the previous revision's cards, whose balance on vint was an n+ junction, and finished before that command was stopped, with 8 of its 18 calibrations done; the command was not rerun with this revision's cards. Each is the first row after the search, with the bench current off by the given fraction and the integration capacitance of the ff_1v98_85c card (46.83 pF) or of the ss_1v62_m40c card (59.28 pF). The calibrated slopes all lie 0.20 to 0.49 % under 125 mV/us, inside a count and a trim step of the target, which is the search's quantization, and B/A reads 0.2501 in every run.

.. list-table::
   :header-rows: 1

   * - Model card
     - Bench current
     - C (pF)
     - Trim
     - Slope error (%)
     - Time (us)
   * - tt
     - -10 %
     - 46.83
     - 124
     - -0.40
     - 239.9
   * - tt
     - 0
     - 46.83
     - 88
     - -0.21
     - 238.6
   * - tt
     - +10 %
     - 46.83
     - 58
     - -0.20
     - 238.4
   * - tt
     - -10 %
     - 59.28
     - 221
     - -0.30
     - 240.0
   * - tt
     - 0
     - 59.28
     - 174
     - -0.45
     - 239.2
   * - tt
     - +10 %
     - 59.28
     - 136
     - -0.49
     - 238.0
   * - ss_1v62_m40c
     - -10 %
     - 46.83
     - 129
     - -0.31
     - 237.5
   * - ss_1v62_m40c
     - 0
     - 46.83
     - 92
     - -0.32
     - 238.7

The logic bench runs the same search around a macro model whose trip times come from a slope, and its converged searches at untrimmed slopes from 97 to 150 mV/us all end within one count and one trim step of 125 mV/us. The search ends on the last trial that read slow, so it lands on average about 0.4 % under the target, inside the 2 % budget.

cal_err rises with cal_done when the first row of a trial never trips (no calibration levels, a dead comparator) or when the search ends at code 0 or 255. The sequencer then restores the nominal trim (119), so the macro still ramps, untrimmed, and the bench current must then meet the uncalibrated requirement. Run cal_req again once the cause is cleared.

First row after a calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the search keeps its last trial code, the sequencer resumes rows behind a plain 1 us reset, 0.98 us after cal_en falls. cal_en low cuts the comparator's bias, so the core's bias leg that feeds ibias_cal collapses and pulls iref_t down by 2.9 to 3.6 mV and the array gate line by 0.9 to 1.5 mV, which recover over 5 to 8 us, across the first row. The first code-15 row after such a calibration therefore misses the 150 uV stretch goal at every corner, and the rows after it recover. It meets the 500 uV limit at 200 pF at the three corners and at the crossings of supply and temperature. The model does not show it.

The figures come from a run of the whole macro with the sequencer co-simulated from a 10 us supply ramp (extracted core, 200 pF, 1.56 uA, calibration levels 0.6 and 0.25 V from 10 kOhm), made on the previous revision, whose balance on vint was an n+ junction, and not rerun here. At ss_1v62_m40c (final trim 179) the first row's code-15 INL read 251.7 uV and the second row's 41.1 uV; at ff_1v98_85c (trim 85), 393.0 and 127.1 uV. At tt the search ended on a new code (130), which gets the trim hold, and the first row read 9.8 uV, but with the bench current 2 % high the search kept its last trial (123) and the first row read 304.7 uV. The first row is also 0.4 to 0.7 % slower than the second.

Forcing and reading the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

trim[7:0] is the sequencer's output to the macro's t7 to t0 and can be read at any time. trim_force high makes trim follow trim_in at once and drops a calibration that runs (cal_done rises with cal_err low), and a cal_req that arrives while it is high lapses. Hold reset for the trim hold after forcing a new code, because the sequencer applies no hold to a forced code.

Bench current
-------------

The slope follows the bench current, so the absolute gain limit of 100 to 150 mV/us sets the accuracy that the bench current needs. The slowest corner is the binding one. The figures below come from a code-15 row in range A at ss_1v62_m40c with the bench current moved by the given fraction (`signoff sim benches/datasheet.toml bench_current --corner ss_1v62_m40c --at iref_error=-0.1,-0.05,0,0.05,0.1`, extracted core).

.. list-table::
   :header-rows: 1

   * - Bench current error
     - -10 %
     - -5 %
     - 0
     - +5 %
     - +10 %
   * - Slope at ss_1v62_m40c (mV/us)
     - 96.0
     - 101.4
     - 106.8
     - 112.1
     - 117.5

A bench current 10 % low misses the 100 mV/us limit at the slow corner. Scaled from these runs, the slope stays at 100 mV/us or more down to a bench current 6.3 % low, and at ff_1v98_85c (136.7 mV/us, absolute gain bench in the sign-off run) it stays at 150 mV/us or less up to 9.7 % high. Uncalibrated, at the nominal trim, the bench current must therefore lie within -6 % and +9 % of 1.56 uA over supply and temperature. The window was -7 % to +9 % before the balance on vint and the trim, whose gain still moves by about 2 % between the corners (see the design notes). With the start-up slope calibration (see Calibration), the bench current may lie anywhere within +-10 %.

Supply sensitivity and reset noise
----------------------------------

vint resets to the supply, so the start level of every ramp follows vdd, and supply noise at the moment the reset opens moves the whole ramp, in every column alike (row noise). The figures below are estimates from short runs with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
     - Run
   * - Start level (mV)
     - 1218.5
     - 974.2
     - 1454.1
     - supply bench, operating point with rst high
   * - Start level against supply at 1 kHz (mV/V)
     - 999
     - 999
     - 999
     - supply bench, AC from vdd to out with rst high
   * - Noise sampled on vint as the reset opens (uVrms)
     - 8.2
     - 6.9
     - 9.5
     - supply bench, .noise of vint with rst high, 1 Hz to 10 GHz
   * - Slope against supply, 1.75 to 1.85 V (%/V)
     - 0.06
     -
     -
     - absolute gain bench at tt with vdd 1.75, 1.8 and 1.85 V

The supply bench is `signoff sim benches/datasheet.toml supply`, and the slope runs are `signoff sim signoff/zebline.toml absolute_gain --corner tt --at vdd=1.75,1.8,1.85`, which gave 120.965, 120.968 and 120.972 mV/us. A supply disturbance of 1 mV at the instant the reset opens therefore shifts that row by 1 mV, so supply noise at that instant must stay well under the ADC's least significant bit. The sampled reset noise is a .noise estimate of the reset switch and the 50 pF capacitor in equilibrium, because ngspice has no periodic noise analysis. The textbook kT/C of 50 pF at 27 C is 9.1 uVrms, and of the 51.3 pF that the model bench measures on vint at tt it is 9.0 uVrms. The estimate lies about 9 % under that, and the difference was not traced. The noise sampled on vint appears at out through the follower's gain of 0.994.

Model
-----

model/zebline.va is a Verilog-A model of the macro for system and column simulation, compiled with OpenVAF (`make model`). It has the macro's ports and an input for its noise, uses continuous-time equations only, and takes reset, code and range as level inputs. Every parameter is measured by the model bench (`signoff sim signoff/zebline.toml model`) from the transistors at the same corner, and the bench writes the model card with them. The model contains:

- the five group currents, measured one by one in each range, so a missing or swapped group shows at its codes, with their output conductance and the leakage into vint;
- the bench current on iref, which the unit current follows, and the mirror gate line and the sink bias line as internal nodes with their measured time constants;
- the capacitance on vint as a cubic in vint with a code-dependent part, and slow branches on vint that carry the rest of the ramp's bend;
- the reset switch with its measured current against the voltage across it, the charge left on vint when it opens, and the coupling from vdd onto vint;
- the follower's cubic transfer curve, its gate and output capacitances and its supply gain, and its large-signal drive: the current that it sources or stops sourcing against its overdrive, measured with out forced from 0.4 V below its rest level to 0.2 V above it, so that the reset step, a kick in either direction and the cut-off on a kick that lifts out all follow the transistors;
- the supply current of the sink and of the dumped groups;
- noise densities at codes 0, 7 and 15 of both ranges, each measured on the blocks with vint held as in the dark frame bench, and taken between the codes along a parabola in the number of units.

Verilog-A noise acts only in .noise, and a column bench is a transient, so the model's SPICE wrapper adds one seeded trrandom source, a unit value held for 10 ns, which the model scales into a current into vint and a voltage at out with the densities of the present code and range.

The model holds for rows that follow the full holds of the Operation section. Its bias lines are single lags from their measured time constants, while on the transistors they slew at first, so a shortened hold is not modelled. With a 5 us power-up hold at ff_1v98_85c, the transistors' first row is 4.29 % steep with 2220 uV of INL and starts 30.2 mV high, against -0.24 %, 379 uV and 4.5 mV on the model, and after a range change with a 5 us hold it is 2.36 % steep against 0.50 %. With the 40 us and 30 us holds both agree within 0.01 %. These runs were made in the design review of the repairs and the model, with the model bench's harness and the extracted core, and they are not part of the model bench.

The model bench compares the model with the transistors at every corner, and each comparison is a row of this macro's own configuration. The model's rows run at a 1 ns maximum step, and the kicked rows on both views at 1 ns too. The figures below come from the sign-off run (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - Code-7 slope, model against transistors (%)
     - 2
     - 0.003
     - 0.003
     - 0.005
   * - Code-15 INL, transistors and model (uV)
     - within 10 uV
     - 10.1 and 12.0
     - 8.3 and 5.7
     - 62.2 and 68.1
   * - Output 0.4 us into a code-15 row, model less transistors (mV)
     - within 0.5 mV
     - -0.076
     - -0.035
     - -0.126
   * - Start level, model less transistors (mV)
     - within 0.2 mV
     - 0.000
     - 0.000
     - 0.001
   * - Output 1 us after a 10 mV supply step, transistors and model (mV)
     - within 15 %
     - 0.157 and 0.166
     - 0.098 and 0.108
     - 0.172 and 0.187
   * - Noise of a held mid-ramp at code 15, .noise estimate and model transient rms (uVrms)
     - within 15 %
     - 13.81 and 13.07
     - 11.89 and 11.33
     - 16.11 and 15.12
   * - The same at code 0 (uVrms)
     - within 15 %
     - 10.44 and 10.52
     - 8.98 and 9.25
     - 12.10 and 12.04
   * - The same at code 15 in range B (uVrms)
     - within 15 %
     - 11.58 and 11.50
     - 9.94 and 10.04
     - 13.44 and 13.13
   * - Settling to 1 mV after a full code-15 row, transistors and model (us)
     - within 0.05 us
     - 0.324 and 0.333
     - 0.394 and 0.415
     - 0.318 and 0.326
   * - Peak supply current within 200 ns of the rise of rst, transistors and model (mA)
     - within 15 %
     - 1.71 and 1.63
     - 1.17 and 1.08
     - 2.24 and 2.16
   * - Worst change of out 10, 50 and 200 ns after a kick of 1 pC either way, model less transistors (mV)
     - within 0.12 mV
     - -0.028
     - -0.032
     - -0.027
   * - The same after a kick of 10 pC either way (mV)
     - within 1 mV
     - -0.35
     - -0.45
     - -0.30
   * - Supply current mid-row, model against transistors (%)
     - printed
     - 0.01
     - -0.07
     - -0.17

Each kick is a charge driven into out over 10 ns, 2 us into a code-15 row in range A. At ff_1v98_85c a 10 pC kick leaves 3.85 mV on the transistors and 3.87 mV on the model 200 ns after a kick that lifts out, and -1.84 mV against -1.89 mV after one that lowers it, because the follower cuts off in the first case and the sink alone pulls out back.

The main parameters at each corner, read from the model cards of this revision (`make cards`, extracted core, at the nominal trim 119), are these.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_1v62_m40c
     - ff_1v98_85c
   * - Unit current, range A and range B (nA)
     - 402.33 and 100.64
     - 397.13 and 99.33
     - 404.89 and 101.32
   * - Capacitance on vint at code 7 (pF)
     - 52.97
     - 59.18
     - 47.10
   * - Follower gain and offset (mV)
     - 0.9941 and -570.9
     - 0.9942 and -636.3
     - 0.9938 and -513.6
   * - Follower output resistance (Ohm)
     - 246.9
     - 201.0
     - 295.5
   * - Follower rest current and knee of its drive curve (uA, mV)
     - 194.4 and 62.6
     - 205.8 and 54.7
     - 185.5 and 72.4
   * - Coupling from vdd onto vint (fF)
     - 715
     - 724
     - 720
   * - Gate line time constant, into range A and into range B (us)
     - 2.81 and 1.94
     - 2.80 and 2.40
     - 2.90 and 1.83
   * - Sink bias line time constant (us)
     - 4.66
     - 4.70
     - 4.53
   * - Supply current (uA)
     - 209.4
     - 218.4
     - 202.7
   * - Reset switch at 10 mV, and the knee of its curve (Ohm, V)
     - 695 and 0.99
     - 888 and 0.49
     - 606 and 1.51

In the same run (extracted core), the drive curve fits the forced sweep within 2.7, 2.3 and 3.2 % of its current plus the rest current, and the reset switch's curve fits within 9.5, 12.7 and 5.1 % (tt, ss_1v62_m40c, ff_1v98_85c). The model's INL is compared only at code 15 in range A. `make records` runs every code in both ranges once on the model, and 8 noisy code-15 rows in each range, at each corner (doc/records.rst). It runs no corner whose model bench misses a row, and then fails.

Using the model
~~~~~~~~~~~~~~~

Each corner has its own card in model/cards: zebline_tt.spice, zebline_ss_1v62_m40c.spice and zebline_ff_1v98_85c.spice. A card contains the measured model card zebline_model and two subcircuits with the macro's ports, zebline_noisy with the seeded noise source and zebline_quiet without it. The cards are generated files, and their first lines name the model bench run that measured them (extracted core). `make cards` runs the model bench at the three corners, two at a time, and rewrites all three cards; it took about 11 minutes a corner at the previous revision, and the bench alone at tt now takes about 4 minutes. It writes none when a corner fails. Run it after every change to model/zebline.va. Every card uses the same names, so you include exactly one card in a deck and change the corner by changing that include.

To run the model in your own testbench:

1. Compile the model with `make model`, which writes build/model/zebline.osdi, and load it with ``pre_osdi`` in the deck's ``.control`` section. A card names no path, and ngspice takes a relative path from the folder in which it runs.
2. Include the card and set vdd to the card's supply (1.8, 1.62 or 1.98 V, on its first line), because the follower's supply gain is measured around it.
3. Instantiate zebline_noisy, or zebline_quiet for fast runs, with the port order of the Ports section. Drive 1.56 uA into iref and load out with your comparator inputs, because the card contains no load.
4. Set the seed of the noise source with ``.options seed=N``. Without a seed, two runs of zebline_noisy differ.
5. Use a maximum time step of 1 ns. The example below, with its noisy wrapper, gives crossings within 0.1 ns of its 1 ns ones at 0.5, 2 and 10 ns at every corner (the example deck with its step changed, run from model/example). Longer steps were not run, and the noise source holds each value for 10 ns. `make check` runs two rows of codes 0 and 15 on every card's noisy wrapper at 0.5, 1 and 2 ns.

Start the transient from the operating point with rst high, as the example does, or hold rst for the power-up hold first, because the model's bias lines settle over microseconds as the transistors' do. A range change needs the range hold on the model too.

Note that ngspice ignores an unknown model parameter with only a warning ("unrecognized parameter") and runs with the model's default value. Check your log for that warning after a model change.

The example column bench, model/example/column.spice, is a testbench that you can copy. It includes the tt card, instantiates zebline_noisy with seed 1, drives 1.56 uA into iref and rst, the code and rng through 1 kOhm, loads out with 200 pF, and runs two code-15 rows in range A at a 1 ns maximum step. Four columns each have a behavioural comparator (a B-source) that trips when out falls below the column's level, 0.7, 0.8, 0.9 and 1.0 V under vdd. For each row and column the deck prints the crossing time after the fall of rst and the count of the 50 MHz pixel clock that it implies. Run it from its own folder after `make model`::

    cd model/example
    ngspice -b column.spice

It takes about 0.25 s in ngspice 45 on one thread. Its first row reads as follows (model, with the tt card measured on the extracted core).

.. list-table::
   :header-rows: 1

   * - Column
     - Level (V)
     - Crossing after the fall of rst (us)
     - Count
   * - 1
     - 1.1
     - 1.040
     - 51
   * - 2
     - 1.0
     - 1.867
     - 93
   * - 3
     - 0.9
     - 2.696
     - 134
   * - 4
     - 0.8
     - 3.523
     - 176

The second row crosses within 0.7 ns of the first at every corner. To run another corner, change the include and vdd to that card's. `make check` runs the example on every card from a temporary folder and holds the slope between neighbouring columns to 16 i_u_a / c_int times the card's follower gain within 1 %. It reads 120.8, 106.7 and 136.7 mV/us against 120.9, 106.9 and 136.8 mV/us from the cards at tt, ss_1v62_m40c and ff_1v98_85c. The test fails when the card is missing, truncated or garbled, or when ngspice warns of an unknown parameter.

Limits of this release
----------------------

The core (reference mirror, array and steering switches) is drawn and extracted, but the drive, the integrator and the buffer are schematics, and the routes between the blocks are estimated capacitances. The follower's p-well and deep n-well junctions are estimated capacitances too, because the kit's diode models lose current in ngspice. Noise is a .noise estimate at a held mid-ramp point, not a periodic noise analysis. The sequencer has no reset synchroniser of its own, so its reset must be released by one on clk.

The core's layout is clean in Magic's full rules and the kit's KLayout deck, and the kit's density deck finds no rule missed on it when it is judged as a finished tile (`signoff run signoff/core.toml`). The sign-off DRC leaves antenna rules out, so the core configuration runs Magic's antenna check in a bench of its own, which finds no violation. The flow's GDS of the sequencer passes the kit's KLayout deck, without the density deck, which belongs to the chip's top level.

Design notes
------------

These notes give the reasons for some of the sizes and settings above. Each names the run that it comes from.

Solver tolerance
~~~~~~~~~~~~~~~~

Every transient runs at reltol 1e-5 with a 10 ns maximum step. To show that this keeps the solver's share of the INL budget small, row conversion and back-to-back rows of the first cut were rerun by hand at tt with reltol 1e-6 and a 5 ns maximum step, from the decks that the sign-off command wrote for its tt runs (schematic).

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

Array gate filter
~~~~~~~~~~~~~~~~~

The filter resistors make noise of their own, 5.3 uV each over 100 kHz to 2 GHz in the dark frame bench's contributions at ff_1v98_85c, so the output noise at ff fell only from 16.47 to 16.29 uVrms when the filter went from 112 to 224 kOhm. Most of the drop from the first cut's 23.7 uVrms came with the stacked unit, which alone gave 16.96 uVrms at ff, before the filter and the longer follower (dark frame bench, `signoff sim`, schematic of each cut).

Follower length
~~~~~~~~~~~~~~~

Lengthening the follower from L = 0.5 um to 1 um at the same W/L took the code-15 INL at ff_1v98_85c from 134 to 88 uV, in a run with narrow steering switches. A follower at L = 2 um (W = 1600 um) made it worse, 246 uV at ff, because its larger gate adds more nonlinear capacitance on vint, so L = 1 um is kept. A drain that follows the source was tried in a copy of the buffer, with an nfet_01v8_lvt (W = 800 um, L = 0.5 um) whose gate is on vint feeding the follower's drain, so that the follower's Vds stays nearly constant. At ff_1v98_85c it cut the follower's share of the code-15 INL from 72 to 38 uV, but its own gate added nonlinear load on vint (107 to 124 uV there), so the output fell only from 179 to 162 uV, and it is not kept. In the buffer testbench the follower's Vgs is 0.65 V at ss and -40 C and its gm is 3.6 mS at ff and 85 C. Each figure comes from the schematic, in row conversion runs (`signoff sim`) or the buffer testbench (benches/blocks/buffer.sp).

Drawn core
~~~~~~~~~~

layout/core.py draws the core as one row of 41 unit columns at a 3.8 um pitch (171.7 um by 78.6 um), with the cascodes in a matched row on the same diffusions as their mirror stacks and two dummy units at each end of the row. The units of the odd-sized legs (the three switched ibias units and the plain unit of the ncas leg) cannot all sit about the centre, so they are placed near the row's ends. No dummy rows run above or below the array, because every unit has the same neighbours in that direction (its cascode above, the tap row below). In `signoff run signoff/core.toml`, 146 devices and 17 ports match in LVS, and extraction gives 994 fF of wiring (80 fF on vint, 188 fF on the array gate line).

With the core extracted, the top cell keeps estimated loads only for the routes between blocks. The vint route from the core's edge across the capacitor to the follower gate is taken as 300 um (110 fF), where the first cut's 400 um also counted the run across the array.

Sequencer constraints
~~~~~~~~~~~~~~~~~~~~~

The flow constrains the sequencer on a 20 ns clock with output delays of 4 ns (0 ns at minimum), a 20 fF load on each output, the input delays given under Ports, and a 5 % derate on every cell and net. rst_n has the same input delays as the other inputs, so its release is timed by the recovery and removal checks. Both corners are timed with the flow's one nominal parasitic extraction, not with corner RC.
