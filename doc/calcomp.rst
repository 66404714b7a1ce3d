Calibration comparator
======================

zebline_calcomp is the replica column comparator of the start-up slope calibration. It compares out, through one input capacitor of four MIM units, with the calibration input, through four further units of the same size, each switched between vcal_hi and vcal_lo. After an auto-zero with every quarter on vcal_hi, switching one quarter to vcal_lo puts the threshold 87.5 mV below out's level at the auto-zero, and switching all four puts it 350 mV below. The sequencer counts half-clocks from the fall of rst to each trip, and the difference of the two counts stands for the 262.5 mV span between the crossings. The comparator's offset, delay and auto-zero residue are the same in both rows, so they cancel.

The first stage is an lvt pfet pair with diode loads, auto-zeroed by connecting each gate to its own drain. Its n-well sits on vdd, and the body effect keeps the pair saturated when its gates fall 0.33 V below the auto-zero level at the second crossing. A mirror-loaded second stage, a common-source third stage and two inverters follow. Because the diode loads do not follow the input common mode, the later stages start both crossings from the same state, and the delay is the same in both rows to within a few tenths of a nanosecond. Every bias comes from ibc, mirrored from one lvt diode unit, and every lvt source sits behind a standard pfet that cal_en switches.

Ports
-----

========== ========= ==========================================================================
Port       Direction Use
========== ========= ==========================================================================
vdd, vss   supply    1.62 to 1.98 V
out        input     the ramp, through 0.91 pF of MIM (four units of 10.5 um)
vcal_hi    input     upper calibration level
vcal_lo    input     lower calibration level, 350 mV below vcal_hi
cal_en     input     high enables every bias; low leaves leakage alone and holds cal_trip low
cal_az     input     high closes the auto-zero switches and holds cal_trip low
cal_sel0   input     high puts quarter 1 on vcal_lo
cal_sel1   input     high puts quarters 2 to 4 on vcal_lo
cal_trip   output    CMOS on vdd, rises when out has fallen past the selected threshold
ibc        bias      the core's cascoded leg sinks 0.25 to 0.65 uA here, 0.83 V or more at ss -40 C
========== ========= ==========================================================================

Operation
---------

You must hold cal_az high for at least 1 us with both selects low and out at its reset level, then raise cal_sel0 at least 60 ns before rst falls, and raise cal_sel1 during the 1 us reset between the two rows. Do not auto-zero between the rows. While cal_en is low the auto-zero switches stay closed and the input gates sit at 0 V. The first auto-zero after enable therefore starts from 0 V, and 1 us leaves a residue of a few tenths of a millivolt that both rows share.

The calibration levels may lie anywhere from vcal_lo = 0.1 V to vcal_hi = 0.7 V, each from a source of up to 10 kOhm. Above that the transmission gates settle too slowly at the slow, cold corner. Note that the levels are coupled through capacitors, so their common level does not enter the threshold.

Results
-------

Every figure below comes from the schematic, in `signoff sim signoff/zebline.toml calcomp_span --corner CORNER -j 1 --out build/calcomp_calcomp_span` and `signoff sim signoff/zebline.toml calcomp_droop --corner CORNER -j 1 --out build/calcomp_calcomp_droop`, with the delays at 100 and 160 mV/us from the first command with `--at slope=100e3,160e3`. The span bench drives out from an ideal ramp through 300 Ohm and the levels at vcal_mid = 0.425 V from 10 kOhm, with ibc at 390 nA.

================================================================ ======== ============ ============ ===========
Figure                                                           Limit    tt           ss_1v62_m40c ff_1v98_85c
================================================================ ======== ============ ============ ===========
Span at 125 mV/us (mV)                                           262.5    262.479      262.477      262.541
                                                                 ± 0.3 %
Span, levels at 0.1 to 0.45 V and 0.35 to 0.7 V (mV)             262.5    262.48       262.48       262.54
                                                                 ± 0.3 %
Offset of the first crossing, referred to out (mV)                        -0.218       +0.050       -0.412
Delay at 100 mV/us (ns)                                                   46.4         47.1         46.4
Delay at 125 mV/us (ns)                                                   45.5         46.1         45.2
Delay at 160 mV/us (ns)                                                   44.3         45.1         43.9
Droop over 10 us, balanced inputs (mV)                           ± 0.2625 -0.00001     +0.00004     +0.0004
Supply current, enabled, with the 390 nA on ibc (uA)                      7.11         6.40         7.41
Supply current, disabled (nA)                                    1        0.103        0.077        0.218
================================================================ ======== ============ ============ ===========

The droop row holds at ff_1v98_85c only, where the leakage is largest. The offset is the level of out at the first trip of a 3 mV/us ramp less its ideal level, 87.5 mV below the auto-zero level, so it holds the comparator's lag at that slope (about 0.14 mV). The delay is the time from that level to the trip at the pair's own slope. The droop is the change of the threshold, referred to out, 10 us after an auto-zero with balanced inputs. With all four quarters on vcal_lo through the hold it is at most 0.0045 mV.

From the kit's MIM mismatch model (2.8 % um over the square root of a unit's area), one unit of 10.5 um varies by about 0.27 %, and the span, which is set by three quarters against four units, by about 0.2 %. This is an estimate from the model file, because the span rows run without mismatch.
