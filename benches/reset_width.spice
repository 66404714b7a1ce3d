Zebline reset width bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* code-15 rows in range A, the second after a reset of treset
.param treset=1u
.param tnext={5u+treset}
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} {tnext} {vdd} {tnext+1n} 0
+ {tnext+4u} 0 {tnext+4u+1n} {vdd})
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

.tran 2n {tnext+4.5u} 0 10n
.save v(rst) v(out) v(vint)

.control
set wr_singlescale
set wr_vecnames
run
wrdata reset_width.dat v(rst) v(out) v(vint)
.endc
.end
