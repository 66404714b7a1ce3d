Zebline back-to-back bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* code-15 row in range A, then 4 us of reset
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

.control
set wr_singlescale
set wr_vecnames
tran 2n 9u 0 10n
wrdata back_to_back.dat v(rst) v(out)
.endc
.end
