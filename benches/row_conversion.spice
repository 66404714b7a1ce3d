Zebline row conversion bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* code 0 row, then code 15 row, range A
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd})
Vb0 b0_source 0 PWL(0 0 5.5u 0 5.501u {vdd})
Vb1 b1_source 0 PWL(0 0 5.5u 0 5.501u {vdd})
Vb2 b2_source 0 PWL(0 0 5.5u 0 5.501u {vdd})
Vb3 b3_source 0 PWL(0 0 5.5u 0 5.501u {vdd})
Vrng rng_source 0 0

.control
set wr_singlescale
set wr_vecnames
tran 2n 10.5u 0 10n
wrdata row_conversion.dat v(rst) v(out)
.endc
.end
