Zebline peak supply current bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* one full code-15 row in range A, ramp then reset
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

* Keep the step at 1 ns, because the peak at the rise of rst lasts only tens of nanoseconds.
.save v(rst) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 1n 6.1u 0 1n
let supply_current = -i(vdd)
wrdata peak_current.dat v(rst) v(vdd) supply_current
.endc
.end
