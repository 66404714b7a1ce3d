Zebline code timing bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* two rows in range A with a 1 us reset between them
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd})

* code 7, then code 15 from tcode, which may fall in the first row or in the reset
.param tcode=5.98u
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 PWL(0 0 {tcode} 0 {tcode+1n} {vdd})
Vrng rng_source 0 0

.save v(rst) v(b3) v(out) v(vint)

.control
set wr_singlescale
set wr_vecnames
tran 2n 10.5u 0 10n
wrdata code_timing.dat v(rst) v(b3) v(out) v(vint)
.endc
.end
