Zebline calibration bench
.include macro.spice
.include holds.spice

* supply and bench current ramp up together
.param tsupply=10u
Vdd vdd 0 PWL(0 0 {tsupply} {vdd})
Vref vref 0 PWL(0 0 {tsupply} {vdd})

* bench current 10 % low at the slow corner and 10 % high at the fast one
* A deck cannot read the corner's name, so the corner's supply picks the error.
.param bench_error={vdd < 1.7 ? -0.1 : vdd > 1.9 ? 0.1 : 0}
.param bench_current={1.56u*(1+bench_error)}

* sequencer from its own reset, through the power-up hold and the search, to a code-15 row in
* range A and, after the range hold, one in range B
.param calibrate=1
.include sequencer.spice

* calibration outputs to the macro, and cal_done and cal_err for the record
abridge_cal [seq_trim7 seq_trim6 seq_trim5 seq_trim4 seq_trim3 seq_trim2 seq_trim1 seq_trim0
+ seq_cal_en seq_cal_az seq_cal_sel1 seq_cal_sel0 seq_cal_done seq_cal_err]
+ [drv_t7 drv_t6 drv_t5 drv_t4 drv_t3 drv_t2 drv_t1 drv_t0
+ drv_cal_en drv_cal_az drv_cal_sel1 drv_cal_sel0 cal_done cal_err] output_bridge
Xdrv_t7 drv_t7 t7_source vdd vss output_driver
Xdrv_t6 drv_t6 t6_source vdd vss output_driver
Xdrv_t5 drv_t5 t5_source vdd vss output_driver
Xdrv_t4 drv_t4 t4_source vdd vss output_driver
Xdrv_t3 drv_t3 t3_source vdd vss output_driver
Xdrv_t2 drv_t2 t2_source vdd vss output_driver
Xdrv_t1 drv_t1 t1_source vdd vss output_driver
Xdrv_t0 drv_t0 t0_source vdd vss output_driver
Xdrv_cal_en drv_cal_en cal_en_source vdd vss output_driver
Xdrv_cal_az drv_cal_az cal_az_source vdd vss output_driver
Xdrv_cal_sel1 drv_cal_sel1 cal_sel1_source vdd vss output_driver
Xdrv_cal_sel0 drv_cal_sel0 cal_sel0_source vdd vss output_driver

* The search needs no INL, so it runs at the kit's usual tolerance, which takes this record about
* twenty times faster than the row benches' 1e-5.
.options reltol=1e-4

* power-up hold, eight trials of at most a trim hold and 10 us each, the exit hold, the range-A
* row, the range hold and the range-B row
.tran 2n {tsupply+thold_power+9*thold_trim+80u+thold_range+12u} 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(rst) v(rng) v(out) v(cal_en) v(cal_done) v(cal_err) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.iref_t) v(xdut.xcore.gate) v(xdut.xbuf.nbias)
run
wrdata calibration.dat v(rst) v(rng) v(out) v(cal_en) v(cal_done) v(cal_err) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.iref_t) v(xdut.xcore.gate) v(xdut.xbuf.nbias)
.endc
.end
