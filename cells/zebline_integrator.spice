* Zebline integration capacitor

.subckt zebline_integrator vdd vss vint rst_n

* reset switch
XMrst vint rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 930 Ohm at ss -40 C 1.62 V, tau 46 ns on 50 pF; L=0.35 keeps off leakage near 3 pA at ff 85 C

* depletion balance
* The steering drains on vint sit in the n-well at vdd, so their capacitance falls as vint falls and
* the ramp steepens along the row. A gate on vint over the p-substrate, with its source and drain on
* vdd so that no channel forms, holds a depletion layer that thins as vint falls, so its capacitance
* rises and cancels most of that bend. Only the gate touches vint, so no junction leaks from vint to
* the substrate; the source and drain junctions leak from vdd.
XMdb vdd vint vdd vss sky130_fd_pr__nfet_01v8 W=17.5 L=20 m=4 ad=2 as=2 pd=9 ps=9 $ 1400 um2 of gate, sized to match the bend of the drains at tt; the kit's longest L keeps the overlap onto vdd small against the area

* capacitor array, 32 units of 1.562 pF
XC00 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ 32 units of 27.8 um give 50.0 pF with the kit's edge growth
XC01 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC02 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC03 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC04 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC05 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC06 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC07 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC08 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC09 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC10 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC11 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC12 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC13 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC14 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC15 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC16 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC17 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC18 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC19 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC20 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC21 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC22 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC23 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC24 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC25 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC26 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC27 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC28 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC29 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC30 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit
XC31 vint vss sky130_fd_pr__cap_mim_m3_1 W=27.8 L=27.8 $ unit

.ends zebline_integrator
