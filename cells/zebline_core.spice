* Zebline reference and array

.subckt zebline_core vdd vss iref vint ibias ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3 dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rng_q rng_qn

* dummies, left end
XDUM1A vss vss dum_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ dummy unit, upper half
XDUM1B dum_1s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ dummy unit, lower half
XDUM1C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy cascode
XDUM2A vss vss dum_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ dummy unit, upper half
XDUM2B dum_2s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ dummy unit, lower half
XDUM2C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy cascode

* reference, fixed units
* The mirror gate line is the iref pin itself, so the bench current lifts it at power-up while every cascode is still off.
XMR1A ref_1 iref ref_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ 72 um2 unit of two L = 20 um halves in one diffusion, because the kit's bins stop at L = 20 um
XMR1B ref_1s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ lower half in triode, upper half at gm/ID 9.7 /V at 390 nA (tt)
XCR1 iref ncas ref_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ mirror width for matched rows, 4 um length gives over 10 GOhm a unit
XMR2A ref_2 iref ref_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR2B ref_2s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR2 iref ncas ref_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR3A ref_3 iref ref_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR3B ref_3s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR3 iref ncas ref_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR4A ref_4 iref ref_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR4B ref_4s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR4 iref ncas ref_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* reference, range B units
* Range B units sit on ncas_range, which is grounded in range A to switch them off.
XMR5A ref_5 iref ref_5s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR5B ref_5s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR5 iref ncas_range ref_5 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR6A ref_6 iref ref_6s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR6B ref_6s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR6 iref ncas_range ref_6 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR7A ref_7 iref ref_7s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR7B ref_7s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR7 iref ncas_range ref_7 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR8A ref_8 iref ref_8s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR8B ref_8s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR8 iref ncas_range ref_8 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR9A ref_9 iref ref_9s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR9B ref_9s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR9 iref ncas_range ref_9 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR10A ref_10 iref ref_10s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR10B ref_10s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR10 iref ncas_range ref_10 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR11A ref_11 iref ref_11s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR11B ref_11s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR11 iref ncas_range ref_11 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR12A ref_12 iref ref_12s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR12B ref_12s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR12 iref ncas_range ref_12 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR13A ref_13 iref ref_13s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR13B ref_13s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR13 iref ncas_range ref_13 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR14A ref_14 iref ref_14s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR14B ref_14s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR14 iref ncas_range ref_14 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR15A ref_15 iref ref_15s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR15B ref_15s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR15 iref ncas_range ref_15 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMR16A ref_16 iref ref_16s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMR16B ref_16s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCR16 iref ncas_range ref_16 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array gate filter
* The array gates sit behind 224 kOhm, so the reference units' noise is cut above about 100 kHz.
XRF1 iref gate_1 vss sky130_fd_pr__res_high_po W=0.35 L=120 $ 112 kOhm a segment, two with 6.7 pF of array gates put the pole near 105 kHz
XRF2 gate_1 gate vss sky130_fd_pr__res_high_po W=0.35 L=120 $ second segment

* array group u
XMU1A array_u_1 gate array_u_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMU1B array_u_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCU1 drain_u ncas array_u_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b0
XMA01A array_0_1 gate array_0_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA01B array_0_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA01 drain_0 ncas array_0_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b1
XMA11A array_1_1 gate array_1_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA11B array_1_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA11 drain_1 ncas array_1_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA12A array_1_2 gate array_1_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA12B array_1_2s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA12 drain_1 ncas array_1_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b2
XMA21A array_2_1 gate array_2_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA21B array_2_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA21 drain_2 ncas array_2_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA22A array_2_2 gate array_2_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA22B array_2_2s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA22 drain_2 ncas array_2_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA23A array_2_3 gate array_2_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA23B array_2_3s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA23 drain_2 ncas array_2_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA24A array_2_4 gate array_2_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA24B array_2_4s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA24 drain_2 ncas array_2_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* array group b3
XMA31A array_3_1 gate array_3_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA31B array_3_1s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA31 drain_3 ncas array_3_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA32A array_3_2 gate array_3_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA32B array_3_2s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA32 drain_3 ncas array_3_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA33A array_3_3 gate array_3_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA33B array_3_3s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA33 drain_3 ncas array_3_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA34A array_3_4 gate array_3_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA34B array_3_4s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA34 drain_3 ncas array_3_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA35A array_3_5 gate array_3_5s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA35B array_3_5s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA35 drain_3 ncas array_3_5 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA36A array_3_6 gate array_3_6s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA36B array_3_6s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA36 drain_3 ncas array_3_6 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA37A array_3_7 gate array_3_7s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA37B array_3_7s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA37 drain_3 ncas array_3_7 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMA38A array_3_8 gate array_3_8s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMA38B array_3_8s gate vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCA38 drain_3 ncas array_3_8 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* ibias leg
XMB1A bias_1 iref bias_1s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ one unit in range A, four in range B
XMB1B bias_1s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCB1 ibias ncas bias_1 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMB2A bias_2 iref bias_2s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMB2B bias_2s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCB2 ibias ncas_range bias_2 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMB3A bias_3 iref bias_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMB3B bias_3s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCB3 ibias ncas_range bias_3 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode
XMB4A bias_4 iref bias_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ same unit, upper half
XMB4B bias_4s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ same unit, lower half
XCB4 ibias ncas_range bias_4 vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same unit cascode

* dummies, right end
XDUM3A vss vss dum_3s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ dummy unit, upper half
XDUM3B dum_3s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ dummy unit, lower half
XDUM3C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy cascode
XDUM4A vss vss dum_4s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ dummy unit, upper half
XDUM4B dum_4s vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ dummy unit, lower half
XDUM4C vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=4 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy cascode

* cascode bias
XNBA pgate iref nb_s vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.522 as=0.378 pd=4.18 ps=0.42 $ plain unit without a cascode, so the leg conducts as soon as iref rises
XNBB nb_s iref vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=20 nf=1 ad=0.378 as=0.522 pd=0.42 ps=4.18 $ lower half of the plain unit
XPD pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 pair copies the leg current 1:1
XPM ncas pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror half of the 1:1 pair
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

* steering, group u
XIONU drain_u ion_n_u vint vdd sky130_fd_pr__pfet_01v8 W=15 L=0.2 nf=2 ad=4.35 as=2.175 pd=16.16 ps=0.58 $ W/L 75 for each unit of the group, as in every group: 15 mV of Vsd with vint at 1.05 V and body at vdd (b3 in the core testbench at ss, -40 C, 1.62 V, cap low)
XBALU vint dmp_n_u vint vdd sky130_fd_pr__pfet_01v8 W=3.75 L=1.0 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ a quarter of the on-switch's width at five times its length, trimmed so code 0 of range A sits within 0.06 % of its share
XDMPU drain_u dmp_n_u vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full supply on the gate, so a small device passes the group

* steering, group b0
XION0 drain_0 ion_n_0 vint vdd sky130_fd_pr__pfet_01v8 W=15 L=0.2 nf=2 ad=4.35 as=2.175 pd=16.16 ps=0.58 $ same as group u
XBAL0 vint dmp_n_0 vint vdd sky130_fd_pr__pfet_01v8 W=3.75 L=1.0 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ a quarter of its on-switch's width, L = 1 um as in group u
XDMP0 drain_0 dmp_n_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full supply on the gate, scaled with the group

* steering, group b1
XION1 drain_1 ion_n_1 vint vdd sky130_fd_pr__pfet_01v8 W=30 L=0.2 nf=2 ad=8.7 as=4.35 pd=31.16 ps=0.58 $ twice group u
XBAL1 vint dmp_n_1 vint vdd sky130_fd_pr__pfet_01v8 W=7.5 L=1.0 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ a quarter of its on-switch's width, L = 1 um as in group u
XDMP1 drain_1 dmp_n_1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full supply on the gate, scaled with the group

* steering, group b2
XION2 drain_2 ion_n_2 vint vdd sky130_fd_pr__pfet_01v8 W=60 L=0.2 nf=2 ad=17.4 as=8.7 pd=61.16 ps=0.58 $ four times group u
XBAL2 vint dmp_n_2 vint vdd sky130_fd_pr__pfet_01v8 W=15 L=1.0 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ a quarter of its on-switch's width, L = 1 um as in group u
XDMP2 drain_2 dmp_n_2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full supply on the gate, scaled with the group

* steering, group b3
XION3 drain_3 ion_n_3 vint vdd sky130_fd_pr__pfet_01v8 W=120 L=0.2 nf=2 ad=34.8 as=17.4 pd=121.2 ps=0.58 $ eight times group u
XBAL3 vint dmp_n_3 vint vdd sky130_fd_pr__pfet_01v8 W=30 L=1.0 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ a quarter of its on-switch's width, L = 1 um as in group u
XDMP3 drain_3 dmp_n_3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ full supply on the gate, scaled with the group

.ends zebline_core
