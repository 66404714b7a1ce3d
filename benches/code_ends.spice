Zebline code ends bench, code 0 against code 15 in range B
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* one row of range B, each code in its own run from the operating point
.param code=0
Vrst rst_source 0 PULSE({vdd} 0 1u 1n 1n 4u 5u)
Vb0 b0_source 0 {vdd*code/15}
Vb1 b1_source 0 {vdd*code/15}
Vb2 b2_source 0 {vdd*code/15}
Vb3 b3_source 0 {vdd*code/15}
Vrng rng_source 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 2n 5.5u 0 10n
wrdata code_ends_0.dat v(rst) v(out)
alterparam code=15
reset
tran 2n 5.5u 0 10n
wrdata code_ends_15.dat v(rst) v(out)
.endc
.end
