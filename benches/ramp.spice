Zebline ramp bench
.include harness.spice
.include holds.spice

* supplies and bench current ramp up together
.param tsupply=10u
Vdd vdd 0 PWL(0 0 {tsupply} {vdd})
Vref vref 0 PWL(0 0 {tsupply} {vdd})

* sequencer from its own reset, through the power-up hold, to one code-15 row in range A
.include sequencer.spice

.tran 2n {tsupply+thold_power+4.8u} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.dat v(vdd) v(por) v(rst) v(out) v(vint) v(xdut.iref_t) v(xdut.xcore.gate) v(xdut.xbuf.nbias)
.endc
.end
