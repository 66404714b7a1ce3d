Zebline code consistency bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* sixteen rows, code k in row k, changed in each reset
.param range_b=0
Vrst rst_source 0 PULSE({vdd} 0 1u 1n 1n 4u 5u)
Vb0 b0_source 0 PULSE(0 {vdd} 5.5u 1n 1n 5u 10u)
Vb1 b1_source 0 PULSE(0 {vdd} 10.5u 1n 1n 10u 20u)
Vb2 b2_source 0 PULSE(0 {vdd} 20.5u 1n 1n 20u 40u)
Vb3 b3_source 0 PULSE(0 {vdd} 40.5u 1n 1n 40u 80u)
Vrng rng_source 0 {range_b*vdd}

* each range from its own DC point
.control
set wr_singlescale
set wr_vecnames
tran 2n 80.5u 0 10n
wrdata code_consistency_a.dat v(rst) v(out)
alterparam range_b=1
reset
tran 2n 80.5u 0 10n
wrdata code_consistency_b.dat v(rst) v(out)
.endc
.end
