* Zebline reference and array

.subckt zebline_core vdd vss iref vint ibias ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3 dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rng_q rng_qn

* dummies, left end
XDUM1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ unit copies for edge matching
XDUM2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy unit
XDUM3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy unit
XDUM4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy unit

* reference, fixed units
* The mirror gate line is the iref pin itself, so the bench current lifts it at power-up while every cascode is still off.
XMR1 ref_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 36 um2 gate, gm/ID 9.8 at 390 nA (tt, zebline/tables/nfet_01v8.csv), L at the 20 um bin limit, about 1 % mismatch in range B (unit_mismatch.csv scaled by area)
XCR1 iref ncas ref_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ mirror width for matched rows, 4 um length gives over 10 GOhm a unit
XMR2 ref_2 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR2 iref ncas ref_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR3 ref_3 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR3 iref ncas ref_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR4 ref_4 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR4 iref ncas ref_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* reference, range B units
* Range B units sit on ncas_range, which is grounded in range A to switch them off.
XMR5 ref_5 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR5 iref ncas_range ref_5 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR6 ref_6 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR6 iref ncas_range ref_6 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR7 ref_7 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR7 iref ncas_range ref_7 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR8 ref_8 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR8 iref ncas_range ref_8 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR9 ref_9 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR9 iref ncas_range ref_9 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR10 ref_10 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR10 iref ncas_range ref_10 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR11 ref_11 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR11 iref ncas_range ref_11 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR12 ref_12 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR12 iref ncas_range ref_12 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR13 ref_13 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR13 iref ncas_range ref_13 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR14 ref_14 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR14 iref ncas_range ref_14 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR15 ref_15 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR15 iref ncas_range ref_15 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR16 ref_16 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCR16 iref ncas_range ref_16 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group u
XMU1 array_u_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit as the reference
XCU1 drain_u ncas array_u_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b0
XMA01 array_0_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA01 drain_0 ncas array_0_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b1
XMA11 array_1_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA11 drain_1 ncas array_1_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA12 array_1_2 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA12 drain_1 ncas array_1_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b2
XMA21 array_2_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA21 drain_2 ncas array_2_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA22 array_2_2 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA22 drain_2 ncas array_2_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA23 array_2_3 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA23 drain_2 ncas array_2_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA24 array_2_4 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA24 drain_2 ncas array_2_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b3
XMA31 array_3_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA31 drain_3 ncas array_3_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA32 array_3_2 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA32 drain_3 ncas array_3_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA33 array_3_3 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA33 drain_3 ncas array_3_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA34 array_3_4 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA34 drain_3 ncas array_3_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA35 array_3_5 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA35 drain_3 ncas array_3_5 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA36 array_3_6 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA36 drain_3 ncas array_3_6 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA37 array_3_7 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA37 drain_3 ncas array_3_7 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA38 array_3_8 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCA38 drain_3 ncas array_3_8 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* ibias leg
XMB1 bias_1 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ one unit in range A, four in range B
XCB1 ibias ncas bias_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMB2 bias_2 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCB2 ibias ncas_range bias_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMB3 bias_3 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCB3 ibias ncas_range bias_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMB4 bias_4 iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit mirror
XCB4 ibias ncas_range bias_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* dummies, right end
XDUM5 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy unit
XDUM6 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy unit
XDUM7 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy unit
XDUM8 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy unit

* cascode bias
XNB pgate iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ plain unit without a cascode, so the leg conducts as soon as iref rises
XPD pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 pair copies the leg current 1:1
XPM ncas pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror half of the 1:1 pair
XND1 ncas ncas ncas_stack vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow 40 um stack keeps every mirror at least 75 mV above Vdsat
XND2 ncas_stack ncas vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider lower half trims ncas to the middle of its window

* range switch
XRN ncas rng_q ncas_range vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries no DC current
XRP ncas rng_qn ncas_range vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes ncas when the nfet is weak at ss
XRD ncas_range rng_qn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to cut leakage off ncas in range B

* Steering switches are pfet_01v8 at L = 0.2 um. At 0.15 um they leak about 1000 times more at ff 85 C,
* and pfet_01v8_lvt leaks several nA a switch there, which would skew code 0 in range B.

* steering, group u
XIONU drain_u ion_n_u vint vdd sky130_fd_pr__pfet_01v8 W=15 L=0.2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.85 uA at 50 mV with Vsg 1.05 V and body at vdd (ss, -40 C), twice the group
XDMPU drain_u dmp_n_u vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full supply on the gate, so a small device passes the group

* steering, group b0
XION0 drain_0 ion_n_0 vint vdd sky130_fd_pr__pfet_01v8 W=15 L=0.2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ twice the group current at 50 mV, ss -40 C
XDMP0 drain_0 dmp_n_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full supply on the gate, scaled with the group

* steering, group b1
XION1 drain_1 ion_n_1 vint vdd sky130_fd_pr__pfet_01v8 W=30 L=0.2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ twice the group current at 50 mV, ss -40 C
XDMP1 drain_1 dmp_n_1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full supply on the gate, scaled with the group

* steering, group b2
XION2 drain_2 ion_n_2 vint vdd sky130_fd_pr__pfet_01v8 W=60 L=0.2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ twice the group current at 50 mV, ss -40 C
XDMP2 drain_2 dmp_n_2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full supply on the gate, scaled with the group

* steering, group b3
XION3 drain_3 ion_n_3 vint vdd sky130_fd_pr__pfet_01v8 W=120 L=0.2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ twice the group current at 50 mV, ss -40 C
XDMP3 drain_3 dmp_n_3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full supply on the gate, scaled with the group

.ends zebline_core
