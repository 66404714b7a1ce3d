* Junction areas on vint, three terminals on vint and one device off it
.subckt zebline_core vdd vss vint a b g
X1 a g vint vdd sky130_fd_pr__pfet_01v8 ad=1 as=20 pd=2 ps=30 w=1 l=1
X2 vint g b vdd sky130_fd_pr__pfet_01v8 ad=3 as=40 pd=4 ps=50
+ w=1 l=1
X3 vint g vint vdd sky130_fd_pr__pfet_01v8 ad=100 as=200 pd=5 ps=6 w=1 l=1
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1000 as=1000 pd=1000 ps=1000 w=1 l=1
C1 vint vss 1f
.ends
