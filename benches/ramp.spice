Zebline ramp bench
.include harness.spice
.include holds.spice

* supplies and bench current ramp up together
.param tsupply=10u
.param tfall={tsupply+thold_power}
Vdd vdd 0 PWL(0 0 {tsupply} {vdd})
Vref vref 0 PWL(0 0 {tsupply} {vdd})

* reset held through the power-up hold, then one code-15 row in range A
Vrst rst_source 0 PWL(0 0 {tsupply} {vdd} {tfall} {vdd} {tfall+1n} 0 {tfall+4u} 0 {tfall+4u+1n} {vdd})
Vb0 b0_source 0 PWL(0 0 {tsupply} {vdd})
Vb1 b1_source 0 PWL(0 0 {tsupply} {vdd})
Vb2 b2_source 0 PWL(0 0 {tsupply} {vdd})
Vb3 b3_source 0 PWL(0 0 {tsupply} {vdd})
Vrng rng_source 0 0

.tran 2n {tfall+5u} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.dat v(vdd) v(rst) v(out) v(vint) v(iref) v(xdut.xcore.gate) v(xdut.xbuf.nbias)
.endc
.end
