Zebline bench current bench
.include harness.spice

* bench current off by iref_error, a fraction (0.1 is 10 % high)
.param iref_error=0
.param bench_current={1.56u*(1+iref_error)}

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* one code-15 row in range A
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

.control
set wr_singlescale
set wr_vecnames
tran 2n 5.5u 0 10n
wrdata absolute_gain.dat v(rst) v(out)
.endc
.end
