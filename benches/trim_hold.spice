Zebline trim hold bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* reset held, code 15 in range A
Vrst rst_source 0 {vdd}
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

* The search's second trial moves 64 codes from 128, so the trim runs 128, 64, 128, 192, and
* each code is held for 40 us. Only bits 6 and 7 change, by altering their sources.

.control
set wr_singlescale
set wr_vecnames
let start = 20u
let wait = 40u
let change_1 = start
let change_2 = start + wait
let change_3 = start + 2 * wait
let finish = start + 3 * wait

* code 128 from the operating point
alter et0 gain = 0
alter et1 gain = 0
alter et2 gain = 0
alter et3 gain = 0
alter et4 gain = 0
alter et5 gain = 0
alter et6 gain = 0
alter et7 gain = 1
save v(rst) v(t6) v(t7) v(xdut.iref_t) v(xdut.xcore.gate)

* step to 64, back to 128, then to 192
stop when time = $&change_1
stop when time = $&change_2
stop when time = $&change_3
tran 20n $&finish 0 50n
alter et6 gain = 1
alter et7 gain = 0
resume
alter et6 gain = 0
alter et7 gain = 1
resume
alter et6 gain = 1
resume
wrdata trim_hold.dat v(t6) v(t7) v(xdut.iref_t) v(xdut.xcore.gate)
.endc
.end
