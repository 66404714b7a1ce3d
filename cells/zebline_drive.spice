* Zebline steering drive

.subckt zebline_drive vdd vss rst b0 b1 b2 b3 rng ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3
+ dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rst_n rng_q rng_qn

* reset inverter, also drives the integrator switch
XMrp rst_n rst vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kOhm edge on the 10 um reset switch gate
XMrn rst_n rst vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width

* range buffer and its complement
XMgp rng_qn rng vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter, static line
XMgn rng_qn rng vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XMqp rng_q rng_qn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter, static line
XMqn rng_q rng_qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* group u, on whenever rst is low
* ion_n_u = nor(rst_n, dmp_n_u)
XMu1p iu1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ two in series
XMu2p ion_n_u dmp_n_u iu1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ two in series
XMu1n ion_n_u rst_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMu2n ion_n_u dmp_n_u vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* dmp_n_u = nor(rst, ion_n_u)
XMu3p du1 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ two in series
XMu4p dmp_n_u ion_n_u du1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ two in series
XMu3n dmp_n_u rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMu4n dmp_n_u ion_n_u vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* group 0
XM0ip bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XM0in bb0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
* ion_n_0 = aoi21(rst_n, b0, dmp_n_0)
XM01p ia0 rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM02p ia0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM03p ion_n_0 dmp_n_0 ia0 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series device
XM01n ion_n_0 rst_n in0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM02n in0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM03n ion_n_0 dmp_n_0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* dmp_n_0 = nor3(rst, bb0, ion_n_0)
XM04p da0 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM05p db0 bb0 da0 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM06p dmp_n_0 ion_n_0 db0 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM04n dmp_n_0 rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM05n dmp_n_0 bb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM06n dmp_n_0 ion_n_0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* group 1
XM1ip bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XM1in bb1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XM11p ia1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM12p ia1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM13p ion_n_1 dmp_n_1 ia1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series device
XM11n ion_n_1 rst_n in1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM12n in1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM13n ion_n_1 dmp_n_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM14p da1 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM15p db1 bb1 da1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM16p dmp_n_1 ion_n_1 db1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM14n dmp_n_1 rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM15n dmp_n_1 bb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM16n dmp_n_1 ion_n_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* group 2
XM2ip bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XM2in bb2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XM21p ia2 rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM22p ia2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM23p ion_n_2 dmp_n_2 ia2 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series device
XM21n ion_n_2 rst_n in2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM22n in2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM23n ion_n_2 dmp_n_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM24p da2 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM25p db2 bb2 da2 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM26p dmp_n_2 ion_n_2 db2 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM24n dmp_n_2 rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM25n dmp_n_2 bb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM26n dmp_n_2 ion_n_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* group 3
XM3ip bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XM3in bb3 b3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XM31p ia3 rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM32p ia3 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ parallel pair over one series device
XM33p ion_n_3 dmp_n_3 ia3 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ series device
XM31n ion_n_3 rst_n in3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM32n in3 b3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XM33n ion_n_3 dmp_n_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM34p da3 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM35p db3 bb3 da3 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM36p dmp_n_3 ion_n_3 db3 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series
XM34n dmp_n_3 rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM35n dmp_n_3 bb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM36n dmp_n_3 ion_n_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends zebline_drive
