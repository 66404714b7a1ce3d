* Zebline reference trim

.subckt zebline_trim vdd vss iref iref_t ibias t0 t1 t2 t3 t4 t5 t6 t7

* input diode
* Sixteen strings of the trim's own kind, so that every ratio below is a count of equal strings
* and holds at every corner. Each string carries 97.5 nA, a sixteenth of the bench current.
XI1_1 iref iref in1_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42 $ five L = 20 um devices in series, gm/ID near 8 /V
XI1_2 in1_1 iref in1_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI1_3 in1_2 iref in1_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI1_4 in1_3 iref in1_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI1_5 in1_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI2_1 iref iref in2_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI2_2 in2_1 iref in2_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI2_3 in2_2 iref in2_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI2_4 in2_3 iref in2_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI2_5 in2_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI3_1 iref iref in3_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI3_2 in3_1 iref in3_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI3_3 in3_2 iref in3_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI3_4 in3_3 iref in3_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI3_5 in3_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI4_1 iref iref in4_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI4_2 in4_1 iref in4_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI4_3 in4_2 iref in4_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI4_4 in4_3 iref in4_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI4_5 in4_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI5_1 iref iref in5_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI5_2 in5_1 iref in5_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI5_3 in5_2 iref in5_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI5_4 in5_3 iref in5_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI5_5 in5_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI6_1 iref iref in6_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI6_2 in6_1 iref in6_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI6_3 in6_2 iref in6_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI6_4 in6_3 iref in6_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI6_5 in6_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI7_1 iref iref in7_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI7_2 in7_1 iref in7_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI7_3 in7_2 iref in7_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI7_4 in7_3 iref in7_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI7_5 in7_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI8_1 iref iref in8_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI8_2 in8_1 iref in8_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI8_3 in8_2 iref in8_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI8_4 in8_3 iref in8_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI8_5 in8_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI9_1 iref iref in9_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI9_2 in9_1 iref in9_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI9_3 in9_2 iref in9_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI9_4 in9_3 iref in9_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI9_5 in9_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI10_1 iref iref in10_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI10_2 in10_1 iref in10_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI10_3 in10_2 iref in10_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI10_4 in10_3 iref in10_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI10_5 in10_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI11_1 iref iref in11_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI11_2 in11_1 iref in11_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI11_3 in11_2 iref in11_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI11_4 in11_3 iref in11_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI11_5 in11_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI12_1 iref iref in12_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI12_2 in12_1 iref in12_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI12_3 in12_2 iref in12_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI12_4 in12_3 iref in12_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI12_5 in12_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI13_1 iref iref in13_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI13_2 in13_1 iref in13_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI13_3 in13_2 iref in13_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI13_4 in13_3 iref in13_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI13_5 in13_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI14_1 iref iref in14_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI14_2 in14_1 iref in14_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI14_3 in14_2 iref in14_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI14_4 in14_3 iref in14_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI14_5 in14_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI15_1 iref iref in15_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI15_2 in15_1 iref in15_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI15_3 in15_2 iref in15_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI15_4 in15_3 iref in15_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI15_5 in15_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XI16_1 iref iref in16_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XI16_2 in16_1 iref in16_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI16_3 in16_2 iref in16_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI16_4 in16_3 iref in16_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XI16_5 in16_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* buffer bias, a quarter of the untrimmed bench current
XBI1_1 ibias iref bias1_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42 $ four strings, 390 nA whatever the trim and the range
XBI1_2 bias1_1 iref bias1_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI1_3 bias1_2 iref bias1_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI1_4 bias1_3 iref bias1_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI1_5 bias1_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XBI2_1 ibias iref bias2_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XBI2_2 bias2_1 iref bias2_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI2_3 bias2_2 iref bias2_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI2_4 bias2_3 iref bias2_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI2_5 bias2_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XBI3_1 ibias iref bias3_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XBI3_2 bias3_1 iref bias3_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI3_3 bias3_2 iref bias3_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI3_4 bias3_3 iref bias3_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI3_5 bias3_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XBI4_1 ibias iref bias4_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XBI4_2 bias4_1 iref bias4_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI4_3 bias4_2 iref bias4_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI4_4 bias4_3 iref bias4_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XBI4_5 bias4_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* Every trim string is a series of five L = 20 um devices on 0.85 um fingers, the same as the
* input diode's, and a step is 1/16 of one string's current. A plain binary array
* cannot hold its major carry over mismatch at these currents, so the top three bits drive seven
* equal units through a decoder. The largest carry is then one unit against the 31 LSB below it.

* fixed part, 240 LSB, always on
XF1_1 sum iref fixed1_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42 $ fifteen strings, 240 LSB, 0.70 of the bench current at code 0 with the 3:4 output mirror
XF1_2 fixed1_1 iref fixed1_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF1_3 fixed1_2 iref fixed1_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF1_4 fixed1_3 iref fixed1_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF1_5 fixed1_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF2_1 sum iref fixed2_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF2_2 fixed2_1 iref fixed2_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF2_3 fixed2_2 iref fixed2_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF2_4 fixed2_3 iref fixed2_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF2_5 fixed2_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF3_1 sum iref fixed3_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF3_2 fixed3_1 iref fixed3_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF3_3 fixed3_2 iref fixed3_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF3_4 fixed3_3 iref fixed3_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF3_5 fixed3_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF4_1 sum iref fixed4_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF4_2 fixed4_1 iref fixed4_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF4_3 fixed4_2 iref fixed4_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF4_4 fixed4_3 iref fixed4_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF4_5 fixed4_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF5_1 sum iref fixed5_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF5_2 fixed5_1 iref fixed5_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF5_3 fixed5_2 iref fixed5_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF5_4 fixed5_3 iref fixed5_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF5_5 fixed5_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF6_1 sum iref fixed6_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF6_2 fixed6_1 iref fixed6_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF6_3 fixed6_2 iref fixed6_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF6_4 fixed6_3 iref fixed6_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF6_5 fixed6_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF7_1 sum iref fixed7_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF7_2 fixed7_1 iref fixed7_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF7_3 fixed7_2 iref fixed7_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF7_4 fixed7_3 iref fixed7_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF7_5 fixed7_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF8_1 sum iref fixed8_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF8_2 fixed8_1 iref fixed8_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF8_3 fixed8_2 iref fixed8_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF8_4 fixed8_3 iref fixed8_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF8_5 fixed8_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF9_1 sum iref fixed9_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF9_2 fixed9_1 iref fixed9_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF9_3 fixed9_2 iref fixed9_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF9_4 fixed9_3 iref fixed9_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF9_5 fixed9_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF10_1 sum iref fixed10_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF10_2 fixed10_1 iref fixed10_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF10_3 fixed10_2 iref fixed10_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF10_4 fixed10_3 iref fixed10_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF10_5 fixed10_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF11_1 sum iref fixed11_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF11_2 fixed11_1 iref fixed11_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF11_3 fixed11_2 iref fixed11_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF11_4 fixed11_3 iref fixed11_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF11_5 fixed11_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF12_1 sum iref fixed12_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF12_2 fixed12_1 iref fixed12_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF12_3 fixed12_2 iref fixed12_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF12_4 fixed12_3 iref fixed12_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF12_5 fixed12_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF13_1 sum iref fixed13_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF13_2 fixed13_1 iref fixed13_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF13_3 fixed13_2 iref fixed13_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF13_4 fixed13_3 iref fixed13_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF13_5 fixed13_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF14_1 sum iref fixed14_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF14_2 fixed14_1 iref fixed14_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF14_3 fixed14_2 iref fixed14_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF14_4 fixed14_3 iref fixed14_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF14_5 fixed14_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XF15_1 sum iref fixed15_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XF15_2 fixed15_1 iref fixed15_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF15_3 fixed15_2 iref fixed15_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF15_4 fixed15_3 iref fixed15_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XF15_5 fixed15_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* thermometer unit 1, 32 LSB
XU1A1 unit_1 iref unit1_1a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42 $ two strings like bit 4, so a unit weighs two of its fingers at every corner
XU1A2 unit1_1a iref unit1_2a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU1A3 unit1_2a iref unit1_3a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU1A4 unit1_3a iref unit1_4a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU1A5 unit1_4a iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XU1B1 unit_1 iref unit1_1b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU1B2 unit1_1b iref unit1_2b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU1B3 unit1_2b iref unit1_3b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU1B4 unit1_3b iref unit1_4b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU1B5 unit1_4b iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* thermometer unit 2, 32 LSB
XU2A1 unit_2 iref unit2_1a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU2A2 unit2_1a iref unit2_2a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU2A3 unit2_2a iref unit2_3a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU2A4 unit2_3a iref unit2_4a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU2A5 unit2_4a iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XU2B1 unit_2 iref unit2_1b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU2B2 unit2_1b iref unit2_2b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU2B3 unit2_2b iref unit2_3b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU2B4 unit2_3b iref unit2_4b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU2B5 unit2_4b iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* thermometer unit 3, 32 LSB
XU3A1 unit_3 iref unit3_1a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU3A2 unit3_1a iref unit3_2a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU3A3 unit3_2a iref unit3_3a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU3A4 unit3_3a iref unit3_4a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU3A5 unit3_4a iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XU3B1 unit_3 iref unit3_1b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU3B2 unit3_1b iref unit3_2b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU3B3 unit3_2b iref unit3_3b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU3B4 unit3_3b iref unit3_4b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU3B5 unit3_4b iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* thermometer unit 4, 32 LSB
XU4A1 unit_4 iref unit4_1a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU4A2 unit4_1a iref unit4_2a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU4A3 unit4_2a iref unit4_3a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU4A4 unit4_3a iref unit4_4a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU4A5 unit4_4a iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XU4B1 unit_4 iref unit4_1b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU4B2 unit4_1b iref unit4_2b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU4B3 unit4_2b iref unit4_3b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU4B4 unit4_3b iref unit4_4b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU4B5 unit4_4b iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* thermometer unit 5, 32 LSB
XU5A1 unit_5 iref unit5_1a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU5A2 unit5_1a iref unit5_2a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU5A3 unit5_2a iref unit5_3a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU5A4 unit5_3a iref unit5_4a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU5A5 unit5_4a iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XU5B1 unit_5 iref unit5_1b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU5B2 unit5_1b iref unit5_2b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU5B3 unit5_2b iref unit5_3b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU5B4 unit5_3b iref unit5_4b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU5B5 unit5_4b iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* thermometer unit 6, 32 LSB
XU6A1 unit_6 iref unit6_1a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU6A2 unit6_1a iref unit6_2a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU6A3 unit6_2a iref unit6_3a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU6A4 unit6_3a iref unit6_4a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU6A5 unit6_4a iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XU6B1 unit_6 iref unit6_1b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU6B2 unit6_1b iref unit6_2b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU6B3 unit6_2b iref unit6_3b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU6B4 unit6_3b iref unit6_4b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU6B5 unit6_4b iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* thermometer unit 7, 32 LSB
XU7A1 unit_7 iref unit7_1a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU7A2 unit7_1a iref unit7_2a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU7A3 unit7_2a iref unit7_3a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU7A4 unit7_3a iref unit7_4a vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU7A5 unit7_4a iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28
XU7B1 unit_7 iref unit7_1b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XU7B2 unit7_1b iref unit7_2b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU7B3 unit7_2b iref unit7_3b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU7B4 unit7_3b iref unit7_4b vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XU7B5 unit7_4b iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* bit 4, 16 LSB
XB41 bit_4 iref bit4_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42 $ one finger
XB42 bit4_1 iref bit4_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XB43 bit4_2 iref bit4_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XB44 bit4_3 iref bit4_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XB45 bit4_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

* bit 3, 8 LSB
XB31 bit_3 iref bit3_1 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.2506 as=0.1814 pd=2.308 ps=0.42 $ ten devices halve the string, and 0.864 um makes up what the longer string loses
XB32 bit3_1 iref bit3_2 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB33 bit3_2 iref bit3_3 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB34 bit3_3 iref bit3_4 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB35 bit3_4 iref bit3_5 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB36 bit3_5 iref bit3_6 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB37 bit3_6 iref bit3_7 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB38 bit3_7 iref bit3_8 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB39 bit3_8 iref bit3_9 vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.1814 pd=0.42 ps=0.42
XB310 bit3_9 iref vss vss sky130_fd_pr__nfet_01v8 W=0.864 L=20 nf=1 ad=0.1814 as=0.2506 pd=0.42 ps=2.308

* bits 0 to 2
* A 4.6 nA string would be 80 devices long, so one 8 LSB string feeds eight equal devices on the
* same gate, which split its current by the MOS current-division principle. The eighth share is
* always dumped. The shares move with their drain voltage in weak inversion, so they are dumped
* into a diode (XP3) near the level of sum rather than into vdd.
XS1 split iref split_1 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.2523 as=0.1827 pd=2.32 ps=0.42 $ 0.87 um sets the eight shares to the weight of bit 3
XS2 split_1 iref split_2 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS3 split_2 iref split_3 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS4 split_3 iref split_4 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS5 split_4 iref split_5 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS6 split_5 iref split_6 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS7 split_6 iref split_7 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS8 split_7 iref split_8 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS9 split_8 iref split_9 vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.1827 pd=0.42 ps=0.42
XS10 split_9 iref vss vss sky130_fd_pr__nfet_01v8 W=0.87 L=20 nf=1 ad=0.1827 as=0.2523 pd=0.42 ps=2.32
XSP1 bit_2 iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XSP2 bit_2 iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XSP3 bit_2 iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XSP4 bit_2 iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XSP5 bit_1 iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XSP6 bit_1 iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XSP7 bit_0 iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XSP8 dump iref split vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* steering
* Each string always conducts and is steered to sum or to its dump, so its drain never collapses
* and the gate line sees little charge when the code changes.
XONunit1 unit_1 therm_1 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 um keeps an off switch's leakage low at ff 85 C
XOFFunit1 unit_1 therm_1_n vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONunit2 unit_2 therm_2 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFunit2 unit_2 therm_2_n vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONunit3 unit_3 therm_3 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFunit3 unit_3 therm_3_n vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONunit4 unit_4 tb7 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFunit4 unit_4 tn7 vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONunit5 unit_5 therm_5 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFunit5 unit_5 therm_5_n vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONunit6 unit_6 therm_6 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFunit6 unit_6 therm_6_n vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONunit7 unit_7 therm_7 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFunit7 unit_7 therm_7_n vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONbit4 bit_4 tb4 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFbit4 bit_4 tn4 vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONbit3 bit_3 tb3 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFbit3 bit_3 tn3 vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONbit2 bit_2 tb2 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFbit2 bit_2 tn2 dump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONbit1 bit_1 tb1 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFbit1 bit_1 tn1 dump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONbit0 bit_0 tb0 sum vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFbit0 bit_0 tn0 dump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input buffers
* Minimum logic, static, so the trim draws no supply current once its code is set.
XPI0A tn0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI0A tn0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0B tb0 tn0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI0B tb0 tn0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1A tn1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1A tn1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1B tb1 tn1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1B tb1 tn1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2A tn2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI2A tn2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2B tb2 tn2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI2B tb2 tn2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3A tn3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI3A tn3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3B tb3 tn3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI3B tb3 tn3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4A tn4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI4A tn4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4B tb4 tn4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI4B tb4 tn4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI5A tn5 t5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI5A tn5 t5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI5B tb5 tn5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI5B tb5 tn5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI6A tn6 t6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI6A tn6 t6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI6B tb6 tn6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI6B tb6 tn6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI7A tn7 t7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI7A tn7 t7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI7B tb7 tn7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI7B tb7 tn7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thermometer decoder, unit k on when the top three bits count k or more
* unit 1, any of the three
XPT1A t1_a tb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT1B t1_b tb6 t1_a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT1C therm_1_n tb7 t1_b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT1A therm_1_n tb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT1B therm_1_n tb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT1C therm_1_n tb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 2, bit 6 or 7
XPT2A t2_a tb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT2B therm_2_n tb7 t2_a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2A therm_2_n tb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2B therm_2_n tb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 3, bit 7, or bits 6 and 5
XPT3A t3_a tb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT3B therm_3_n tb6 t3_a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT3C therm_3_n tb5 t3_a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT3A therm_3_n tb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT3B therm_3_n tb6 t3_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT3C t3_b tb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 5, bit 7 with bit 6 or 5
XPT5A therm_5_n tb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT5B t5_a tb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT5C therm_5_n tb5 t5_a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT5A therm_5_n tb7 t5_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT5B t5_b tb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT5C t5_b tb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 6, bits 7 and 6
XPT6A therm_6_n tb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT6B therm_6_n tb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT6A therm_6_n tb7 t6_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT6B t6_a tb6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit 7, all three
XPT7A therm_7_n tb7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT7B therm_7_n tb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT7C therm_7_n tb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT7A therm_7_n tb7 t7_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT7B t7_a tb6 t7_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT7C t7_b tb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* true outputs, unit 4 takes bit 7 itself
XPT1 therm_1 therm_1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT1 therm_1 therm_1_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2 therm_2 therm_2_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2 therm_2 therm_2_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT3 therm_3 therm_3_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT3 therm_3 therm_3_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT5 therm_5 therm_5_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT5 therm_5 therm_5_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT6 therm_6 therm_6_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT6 therm_6 therm_6_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT7 therm_7 therm_7_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT7 therm_7 therm_7_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output mirror
* The mirror has no loop of its own, so the bench current starts it as soon as the supply lets XP1
* conduct, and the always-on fixed part keeps it from a zero-current state at every code.
XP1 sum sum vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=8 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ wide, so that sum stays high enough for the strings at ss -40 C
XP2 out_mid sum vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=8 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ three of XP1's four fingers, so g = (240 + code) / 256 x 3/4 at every corner
XP2C iref_t pcas out_mid vdd sky130_fd_pr__pfet_01v8 W=18 L=1 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ holds the current as the range or the supply moves the reference line
XP3 dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=8 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ near XP1's density at 1 to 8 dumped shares

* cascode bias, a 16 LSB string into a long diode
XPB1 pcas pcas pb_1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.0882 pd=1.42 ps=0.42 $ 48 um of strong inversion leaves XP2 over 0.2 V at ss -40 C
XPB2 pb_1 pcas pb_2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.0882 as=0.0882 pd=0.42 ps=0.42
XPB3 pb_2 pcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.0882 as=0.1218 pd=0.42 ps=1.42
XCB1 pcas iref cas_1 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.2465 as=0.1785 pd=2.28 ps=0.42
XCB2 cas_1 iref cas_2 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XCB3 cas_2 iref cas_3 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XCB4 cas_3 iref cas_4 vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.1785 pd=0.42 ps=0.42
XCB5 cas_4 iref vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=20 nf=1 ad=0.1785 as=0.2465 pd=0.42 ps=2.28

.ends zebline_trim
