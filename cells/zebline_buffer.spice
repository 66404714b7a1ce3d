* Zebline output buffer
.subckt zebline_buffer vdd vss vint ibias out

* mirror ibias into the bias legs
XMP0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 8 for Vsg 0.95 V at 390 nA (1.08 V at ss -40 C)
XMP1 nref ibias vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 4x input, 1.56 uA sink reference
XMP2 ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 4x input, 1.56 uA cascode bias

* sink reference leg
XMR2 nref ncas nrs vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the sink cascode
XMR1 nrs nref vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the sink, same Vds through its cascode

* cascode bias
XMC ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ W/L 1/10 puts the sink Vds 25 to 40 mV above its Vdsat

* filter the sink gate
XR1 nref nr1 vss sky130_fd_pr__res_high_po W=0.35 L=80 $ four segments of 75 kOhm
XR2 nr1 nr2 vss sky130_fd_pr__res_high_po W=0.35 L=80 $ filter segment, 75 kOhm
XR3 nr2 nr3 vss sky130_fd_pr__res_high_po W=0.35 L=80 $ filter segment, 75 kOhm
XR4 nr3 nbias vss sky130_fd_pr__res_high_po W=0.35 L=80 $ filter segment, 75 kOhm
XMCF vss nbias vss vss sky130_fd_pr__nfet_01v8 W=60 L=20 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 8.4 pF gate, tau near 3 us with 300 kOhm

* filter the sink cascode gate
XR5 ncas nc1 vss sky130_fd_pr__res_high_po W=0.35 L=80 $ 150 kOhm and 8.4 pF, pole near 70 kHz
XR6 nc1 ncasf vss sky130_fd_pr__res_high_po W=0.35 L=80 $ filter segment, 75 kOhm
XMCC vss ncasf vss vss sky130_fd_pr__nfet_01v8 W=60 L=20 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 8.4 pF, same cell as the sink gate cap

* cascoded sink
XM2 out ncasf nsink vss sky130_fd_pr__nfet_01v8 W=128 L=0.5 nf=128 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ Vdsat 0.07 V at ss -40 C, keeps out at 0.30 V
XM1 nsink nbias vss vss sky130_fd_pr__nfet_01v8 W=128 L=2 nf=128 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 200 uA, 256 um2 of gate and gm/ID 11 to 12 (nfet_01v8.csv, L = 2) for low flicker and thermal noise

* follower in deep n-well
XMF vdd vint out out sky130_fd_pr__nfet_01v8 W=800 L=1 nf=40 ad=232 as=232 pd=1601.2 ps=1601.2 $ gm 3.6 mS at ff 85 C, Vgs 0.65 V at ss -40 C; L = 1 um at the first cut's W/L flattens gds/gm along the ramp

* The p-well and deep n-well junctions (pw2dn on out, ps2dn on vdd) are not placed, because the kit's
* models give them a series resistance near 1e-12 Ohm, which loses KCL at a free node (53 uA on out
* at ff 85 C). Their capacitances stand in the top cell beside the wire loads.
.ends zebline_buffer
