* Zebline sequencer in the testbench

* pixel clock and power-on reset
* The power-on reset starts high and falls at 10 ns, because the co-simulation hands the
* sequencer its first input values without an event. A reset that is low from 0 s never reaches
* the asynchronous reset and leaves the outputs unknown until the first clock edge. The reset
* releases the sequencer just after the supply ramp ends, between clock edges.
.param tclock=20n
.param tpor=10n
Vclock clock 0 PULSE(0 1 1u 1n 1n {tclock/2-1n} {tclock})
Vpor por 0 PWL(0 1 {tpor} 1 {tpor+1n} 0 {tsupply+5n} 0 {tsupply+6n} 1)
abridge_in [clock por] [clk rst_n] input_bridge
.model input_bridge adc_bridge in_low=0.5 in_high=0.5

* static sequencer inputs, code 15 in range A
aenable enable logic_high
acode3 code_in3 logic_high
acode2 code_in2 logic_high
acode1 code_in1 logic_high
acode0 code_in0 logic_high

* With calibrate at 0 the trim is forced to its nominal 119 and no calibration runs. With
* calibrate at 1 the sequencer calibrates after its power-up hold, and the end of the first row
* after the calibration starts a frame in range B, which follows behind the range hold.
Vcalibrate calibrate_level 0 {calibrate}
Vforce force_level 0 {1-calibrate}
abridge_mode [calibrate_level force_level cal_trip] [range_in trim_force seq_cal_trip] input_bridge
aframe [row_done seq_cal_done] frame_start frame_gate
.model frame_gate d_and
acal_req cal_req logic_low
atrim_in7 trim_in7 logic_low
atrim_in6 trim_in6 logic_high
atrim_in5 trim_in5 logic_high
atrim_in4 trim_in4 logic_high
atrim_in3 trim_in3 logic_low
atrim_in2 trim_in2 logic_high
atrim_in1 trim_in1 logic_high
atrim_in0 trim_in0 logic_high
.model logic_high d_pullup
.model logic_low d_pulldown

* sequencer RTL in Icarus
aseq [clk rst_n enable code_in3 code_in2 code_in1 code_in0 range_in frame_start
+ cal_req seq_cal_trip trim_force trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [seq_rst seq_b3 seq_b2 seq_b1 seq_b0 seq_rng row_done
+ seq_trim7 seq_trim6 seq_trim5 seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0
+ seq_cal_en seq_cal_az seq_cal_sel1 seq_cal_sel0 seq_cal_done seq_cal_err] sequencer
.model sequencer d_cosim simulation="ivlng" irreversible=1 sim_args=["$ROOT/build/rtl/zebline_seq.vvp"]

* output bridges and drivers
* Each output is a two-stage CMOS buffer on vdd, so it follows the supply ramp as the sequencer's own cells would.
abridge [seq_rst seq_b3 seq_b2 seq_b1 seq_b0 seq_rng] [drv_rst drv_b3 drv_b2 drv_b1 drv_b0 drv_rng] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Xdrv_rst drv_rst rst_source vdd vss output_driver
Xdrv_b3 drv_b3 b3_source vdd vss output_driver
Xdrv_b2 drv_b2 b2_source vdd vss output_driver
Xdrv_b1 drv_b1 b1_source vdd vss output_driver
Xdrv_b0 drv_b0 b0_source vdd vss output_driver
Xdrv_rng drv_rng rng_source vdd vss output_driver

.subckt output_driver in out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the size of an inv_1 of sky130hd
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ the size of an inv_1 of sky130hd
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice inv_1, as the output stage of a buf_2
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice inv_1, as the output stage of a buf_2
.ends output_driver
