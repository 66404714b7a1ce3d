* Zebline reference and array

.subckt zebline_core vdd vss iref vint ibias ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3 dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rng_q rng_qn

* dummies, left end
* Each dummy is a unit and its cascode, tied off to vss.
XDUM1A vss vss dum_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XDUM1B dum_1s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XDUM1C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDUM2A vss vss dum_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XDUM2B dum_2s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XDUM2C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* reference, fixed units
* The mirror gate line is the iref pin itself, so the bench current lifts it at power-up while every cascode is still off.
* Every mirror unit is two L = 20 um halves in one diffusion (72 um2), because the kit's bins stop at L = 20 um.
* The lower half runs in triode and the upper half at gm/ID 9.7 /V at 390 nA (tt).
* Each cascode has the mirror's width for matched rows, and its 4 um length gives over 10 GOhm a unit.
XMR1A ref_1 iref ref_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR1B ref_1s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR1 iref ncas ref_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR2A ref_2 iref ref_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR2B ref_2s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR2 iref ncas ref_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR3A ref_3 iref ref_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR3B ref_3s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR3 iref ncas ref_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR4A ref_4 iref ref_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR4B ref_4s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR4 iref ncas ref_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* reference, range B units
* Range B units sit on ncas_range, which is grounded in range A to switch them off.
XMR5A ref_5 iref ref_5s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR5B ref_5s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR5 iref ncas_range ref_5 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR6A ref_6 iref ref_6s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR6B ref_6s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR6 iref ncas_range ref_6 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR7A ref_7 iref ref_7s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR7B ref_7s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR7 iref ncas_range ref_7 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR8A ref_8 iref ref_8s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR8B ref_8s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR8 iref ncas_range ref_8 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR9A ref_9 iref ref_9s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR9B ref_9s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR9 iref ncas_range ref_9 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR10A ref_10 iref ref_10s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR10B ref_10s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR10 iref ncas_range ref_10 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR11A ref_11 iref ref_11s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR11B ref_11s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR11 iref ncas_range ref_11 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR12A ref_12 iref ref_12s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR12B ref_12s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR12 iref ncas_range ref_12 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR13A ref_13 iref ref_13s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR13B ref_13s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR13 iref ncas_range ref_13 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR14A ref_14 iref ref_14s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR14B ref_14s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR14 iref ncas_range ref_14 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR15A ref_15 iref ref_15s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR15B ref_15s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR15 iref ncas_range ref_15 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMR16A ref_16 iref ref_16s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMR16B ref_16s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCR16 iref ncas_range ref_16 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* array gate filter
* The array gates sit behind 224 kOhm, so the reference units' noise is cut above about 100 kHz.
XRF1 iref gate_1 vss sky130_fd_pr__res_high_po W=0.35 L=120 $ 112 kOhm a segment, two with 6.7 pF of array gates put the pole near 105 kHz
XRF2 gate_1 gate vss sky130_fd_pr__res_high_po W=0.35 L=120

* array group u
XMU1A array_u_1 gate array_u_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMU1B array_u_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCU1 drain_u ncas array_u_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* array group b0
XMA01A array_0_1 gate array_0_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA01B array_0_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA01 drain_0 ncas array_0_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* array group b1
XMA11A array_1_1 gate array_1_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA11B array_1_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA11 drain_1 ncas array_1_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA12A array_1_2 gate array_1_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA12B array_1_2s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA12 drain_1 ncas array_1_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* array group b2
XMA21A array_2_1 gate array_2_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA21B array_2_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA21 drain_2 ncas array_2_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA22A array_2_2 gate array_2_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA22B array_2_2s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA22 drain_2 ncas array_2_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA23A array_2_3 gate array_2_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA23B array_2_3s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA23 drain_2 ncas array_2_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA24A array_2_4 gate array_2_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA24B array_2_4s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA24 drain_2 ncas array_2_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* array group b3
XMA31A array_3_1 gate array_3_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA31B array_3_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA31 drain_3 ncas array_3_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA32A array_3_2 gate array_3_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA32B array_3_2s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA32 drain_3 ncas array_3_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA33A array_3_3 gate array_3_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA33B array_3_3s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA33 drain_3 ncas array_3_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA34A array_3_4 gate array_3_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA34B array_3_4s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA34 drain_3 ncas array_3_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA35A array_3_5 gate array_3_5s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA35B array_3_5s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA35 drain_3 ncas array_3_5 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA36A array_3_6 gate array_3_6s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA36B array_3_6s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA36 drain_3 ncas array_3_6 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA37A array_3_7 gate array_3_7s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA37B array_3_7s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA37 drain_3 ncas array_3_7 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMA38A array_3_8 gate array_3_8s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMA38B array_3_8s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCA38 drain_3 ncas array_3_8 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* ibias leg, one unit in range A and four in range B
XMB1A bias_1 iref bias_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMB1B bias_1s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCB1 ibias ncas bias_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMB2A bias_2 iref bias_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMB2B bias_2s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCB2 ibias ncas_range bias_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMB3A bias_3 iref bias_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMB3B bias_3s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCB3 ibias ncas_range bias_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMB4A bias_4 iref bias_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XMB4B bias_4s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XCB4 ibias ncas_range bias_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* dummies, right end
XDUM3A vss vss dum_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XDUM3B dum_3s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XDUM3C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDUM4A vss vss dum_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XDUM4B dum_4s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XDUM4C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* cascode bias
* The leg's unit has no cascode, so the leg conducts as soon as iref rises, and the 8 um2 pfet pair
* copies its current 1:1 into the ncas stack.
XNBA pgate iref nb_s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42
XNBB nb_s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18
XPD pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM ncas pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1 ncas ncas ncas_stack vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow 40 um stack keeps the mirrors 68 mV above Vdsat in range A and 38 mV in range B at the worst crossing
XND2 ncas_stack ncas vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider lower half trims ncas to the middle of its window

* range switch
XRN ncas rng_q ncas_range vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, carries no DC current
XRP ncas rng_qn ncas_range vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes ncas when the nfet is weak at ss
XRD ncas_range rng_qn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to cut leakage off ncas in range B

* Steering switches are pfet_01v8 at L = 0.2 um. At 0.15 um they leak about 1000 times more at ff 85 C,
* and pfet_01v8_lvt leaks microamps there. With the n-well at vdd, a switch at Vsg 1.05 V and -40 C is
* deep in subthreshold, so the on-switches stay as wide as the first cut (W/L 600 for b3).
* Each group also has a balance capacitor on vint, a pfet with drain and source on vint whose channel
* forms while dmp_n is low, so vint carries about the same channel charge at every code. It has no
* open node, because an open drain charges to vdd in reset and leaks into vint along the row.
* Each on-switch is W/L 75 for each unit of its group, which leaves 15 mV of Vsd with vint at 1.05 V and
* the body at vdd (b3 in the core testbench at ss, -40 C, 1.62 V, cap low). Each balance capacitor is a
* quarter of its on-switch's width at five times its length, trimmed so that code 0 of range A sits
* within 0.06 % of its share. The dump switches have the full supply on their gates, so small devices,
* scaled with the group, pass it.

* steering, group u
XIONU drain_u ion_n_u vint vdd sky130_fd_pr__pfet_01v8 W=15 L=0.2 nf=2 ad=4.35 as=2.175 pd=16.16 ps=0.58
XBALU vint dmp_n_u vint vdd sky130_fd_pr__pfet_01v8 W=3.75 L=1.0 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XDMPU drain_u dmp_n_u vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering, group b0
XION0 drain_0 ion_n_0 vint vdd sky130_fd_pr__pfet_01v8 W=15 L=0.2 nf=2 ad=4.35 as=2.175 pd=16.16 ps=0.58
XBAL0 vint dmp_n_0 vint vdd sky130_fd_pr__pfet_01v8 W=3.75 L=1.0 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08
XDMP0 drain_0 dmp_n_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering, group b1
XION1 drain_1 ion_n_1 vint vdd sky130_fd_pr__pfet_01v8 W=30 L=0.2 nf=2 ad=8.7 as=4.35 pd=31.16 ps=0.58
XBAL1 vint dmp_n_1 vint vdd sky130_fd_pr__pfet_01v8 W=7.5 L=1.0 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XDMP1 drain_1 dmp_n_1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering, group b2
XION2 drain_2 ion_n_2 vint vdd sky130_fd_pr__pfet_01v8 W=60 L=0.2 nf=2 ad=17.4 as=8.7 pd=61.16 ps=0.58
XBAL2 vint dmp_n_2 vint vdd sky130_fd_pr__pfet_01v8 W=15 L=1.0 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDMP2 drain_2 dmp_n_2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering, group b3
XION3 drain_3 ion_n_3 vint vdd sky130_fd_pr__pfet_01v8 W=120 L=0.2 nf=2 ad=34.8 as=17.4 pd=121.2 ps=0.58
XBAL3 vint dmp_n_3 vint vdd sky130_fd_pr__pfet_01v8 W=30 L=1.0 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XDMP3 drain_3 dmp_n_3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

.ends zebline_core
