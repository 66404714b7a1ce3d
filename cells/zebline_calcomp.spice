* Zebline calibration comparator
.subckt zebline_calcomp vdd vss out vcal_hi vcal_lo cal_en cal_az cal_sel0 cal_sel1 cal_trip ibc

* control inverters
* Every pfet in the logic is at least 0.35 um long, because at ff 85 C a 0.15 um pfet that is off
* leaks about 45 nA/um, far above the disabled current that the comparator may draw.
XMen_p en_n cal_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small inverter
XMen_n en_n cal_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMs0_p sel0_n cal_sel0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small inverter
XMs0_n sel0_n cal_sel0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMs1_p sel1_n cal_sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small inverter
XMs1_n sel1_n cal_sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* auto-zero, also while disabled
* The switches stay closed while cal_en is low, so that no input gate floats.
XMaz_p1 az_mid cal_az vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR of cal_az and en_n
XMaz_p2 az_b en_n az_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR, series pfet
XMaz_n1 az_b cal_az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR, parallel nfet
XMaz_n2 az_b en_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR, parallel nfet
XMaz_ip az az_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small inverter
XMaz_in az az_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* bias from ibc
* The lvt diode keeps ibc near 0.9 V at the slow, cold corner, where a standard pfet would leave 0.4 V.
* Each lvt source sits behind a standard pfet switch, which holds the disabled leakage down. The
* mirrors repeat the diode's own unit, because the kit's lvt pfet does not scale with nf.
XMsd bias_s en_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch at the branches' current density
XMpd ibc ibc bias_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, Vsg near 0.7 V at ss -40 C
XMst1 tail1_s en_n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x the diode's switch
XMt1_1 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage tail, 8 units
XMt1_2 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt1_3 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt1_4 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt1_5 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt1_6 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt1_7 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt1_8 tail1 ibc tail1_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMst2 tail2_s en_n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x the diode's switch
XMt2_1 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage tail, 8 units
XMt2_2 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt2_3 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt2_4 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt2_5 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt2_6 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt2_7 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMt2_8 tail2 ibc tail2_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMst3 load3_s en_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the diode's switch
XMl3 o2 ibc load3_s vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ third stage load, one unit

* first stage
* The input pair is lvt with its n-well on vdd. The body effect raises Vsg at the fast corner, so the
* pair stays saturated when its gates fall 0.33 V below the auto-zero level at the second crossing.
* Diode loads keep d1 and d2 near the same levels whatever the input common mode, so the stages after
* them start each crossing from the same state in both rows. The stage buffers rather than amplifies
* (gain near 0.5 at tt), because the lvt pair's gm/ID is only about 8 /V with its n-well on vdd.
XM1 d1 inp tail1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ out side, weak inversion at 4x ibc
XM2 d2 inn tail1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ calibration side, matched to XM1
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds d1 near 0.71 V at ss -40 C, which leaves the tail 0.19 V
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM3

* auto-zero switches
* L = 0.5 um keeps the off leakage of the floating inputs low at ff 85 C.
XMaz1 inp az d1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate to its own drain
XMaz2 inn az d2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XMaz1

* second stage
XM6a o1 d1 tail2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ o1 stays high until the inputs cross
XM6b e1 d2 tail2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XM6a
XM7b e1 e1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
XM7a o1 e1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
XMo1 o1 en_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds o1 low while disabled

* third stage
XM5 o2 o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of XM7a at a quarter of its current, so it switches at the mirror's level
XMo2 o2 az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds cal_trip low during auto-zero and while disabled

* output inverters
XMi1p trip_n o2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L = 0.5 um limits the crossbar current on slow edges
XMi1n trip_n o2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L = 0.5 um, as the pfet
XMi2p cal_trip trip_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the sequencer's input
XMi2n cal_trip trip_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the sequencer's input

* input capacitor, four units from out
* Every unit has its top plate (c0) on the floating gate, so both inputs see the same plate parasitics.
XCin1 inp out sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ 0.23 pF unit, four give 0.91 pF on out
XCin2 inp out sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ unit
XCin3 inp out sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ unit
XCin4 inp out sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ unit

* calibration quarters
XCq1 inn q1 sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ unit, switched by cal_sel0
XCq2 inn q2 sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ unit, switched by cal_sel1
XCq3 inn q3 sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ unit, switched by cal_sel1
XCq4 inn q4 sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ unit, switched by cal_sel1

* quarter 1 switches
XMq1ln q1 cal_sel0 vcal_lo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate to vcal_lo
XMq1lp q1 sel0_n vcal_lo vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gate to vcal_lo
XMq1hn q1 sel0_n vcal_hi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate to vcal_hi
XMq1hp q1 cal_sel0 vcal_hi vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gate to vcal_hi

* quarter 2 switches
XMq2ln q2 cal_sel1 vcal_lo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as quarter 1
XMq2lp q2 sel1_n vcal_lo vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq2hn q2 sel1_n vcal_hi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq2hp q2 cal_sel1 vcal_hi vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quarter 3 switches
XMq3ln q3 cal_sel1 vcal_lo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3lp q3 sel1_n vcal_lo vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq3hn q3 sel1_n vcal_hi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3hp q3 cal_sel1 vcal_hi vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quarter 4 switches
XMq4ln q4 cal_sel1 vcal_lo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq4lp q4 sel1_n vcal_lo vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq4hn q4 sel1_n vcal_hi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq4hp q4 cal_sel1 vcal_hi vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends zebline_calcomp
