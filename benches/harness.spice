* Zebline testbench harness

.include macro.spice

* reference trim, one source a bit that follows vdd, at code 119 unless a run sets trim_code
.param trim_code=119
.param trim_b0={trim_code-2*floor(trim_code/2)}
.param trim_b1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_b2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_b3={floor(trim_code/8)-2*floor(trim_code/16)}
.param trim_b4={floor(trim_code/16)-2*floor(trim_code/32)}
.param trim_b5={floor(trim_code/32)-2*floor(trim_code/64)}
.param trim_b6={floor(trim_code/64)-2*floor(trim_code/128)}
.param trim_b7={floor(trim_code/128)-2*floor(trim_code/256)}
Et0 t0_source 0 vdd 0 {trim_b0}
Et1 t1_source 0 vdd 0 {trim_b1}
Et2 t2_source 0 vdd 0 {trim_b2}
Et3 t3_source 0 vdd 0 {trim_b3}
Et4 t4_source 0 vdd 0 {trim_b4}
Et5 t5_source 0 vdd 0 {trim_b5}
Et6 t6_source 0 vdd 0 {trim_b6}
Et7 t7_source 0 vdd 0 {trim_b7}

* calibration comparator off, and the sequencer, where a bench has one, with its trim forced
.param calibrate=0
Vcal_en cal_en_source 0 0
Vcal_az cal_az_source 0 0
Vcal_sel0 cal_sel0_source 0 0
Vcal_sel1 cal_sel1_source 0 0
