Zebline gain switching bench
.include harness.spice
.include holds.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* range A row, hold, range B row, hold, range A row, all at code 15
* Each range change falls inside a reset that is stretched to the range hold.
.param tb={5.5u+thold_range}
.param ta={tb+4.5u+thold_range}
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd}
+ {tb} {vdd} {tb+1n} 0 {tb+4u} 0 {tb+4u+1n} {vdd}
+ {ta} {vdd} {ta+1n} 0 {ta+4u} 0 {ta+4u+1n} {vdd})
Vrng rng_source 0 PWL(0 0 5.5u 0 5.501u {vdd} {tb+4.5u} {vdd} {tb+4.5u+1n} 0)
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}

.tran 2n {ta+4.5u} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
wrdata gain_switching.dat v(rst) v(rng) v(out) v(xdut.iref_t) v(xdut.xcore.gate) v(xdut.xbuf.nbias)
.endc
.end
