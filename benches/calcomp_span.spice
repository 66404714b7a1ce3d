Zebline calibration comparator span bench
.include ../cells/zebline_calcomp.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* ramp slope and calibration levels
.param slope=125e3
.param vcal_mid=0.425
.param v0={vdd-0.58}

* bias leg of the core, which loses its current below about 0.3 V
.param ibc_current=390n
Bleg ibc vss I = ibc_current * (1 - exp(-max(v(ibc), 0) / 50m))
Rleg ibc vss 1G

* calibration levels from the platform's reference
Vhi hi_source 0 {vcal_mid+0.175}
Vlo lo_source 0 {vcal_mid-0.175}
Rhi hi_source vcal_hi 10k
Rlo lo_source vcal_lo 10k

* timing
* Pair: auto-zero, first row at one quarter, 1 us reset with all four, second row.
* Slow row: auto-zero, a step to 60 mV below the start, then 3 mV/us through the first crossing.
.param taz=1u
.param ta=3u
.param r1s={ta+taz+0.12u}
.param r1e={r1s+0.2/slope}
.param r2s={r1e+1u}
.param r2e={r2s+0.42/slope}
.param tb={r2e+0.5u}
.param s1s={tb+taz+0.12u}
.param s1e={s1s+0.1u+13u}
.param tend={s1e+0.5u}

* ideal ramp through the follower's output resistance
Vramp out_source 0 PWL(0 {v0} {r1s} {v0} {r1e} {v0-0.2} {r1e+0.1u} {v0}
+ {r2s} {v0} {r2e} {v0-0.42} {r2e+0.1u} {v0}
+ {s1s} {v0} {s1s+0.1u} {v0-0.06} {s1e} {v0-0.099} {s1e+0.1u} {v0})
Rout out_source out 300

* controls with 1 ns edges through 1 kOhm
Ven en_source 0 PWL(0 0 2u 0 {2u+1n} {vdd})
Vaz az_source 0 PWL(0 0 {ta} 0 {ta+1n} {vdd} {ta+taz} {vdd} {ta+taz+1n} 0
+ {tb} 0 {tb+1n} {vdd} {tb+taz} {vdd} {tb+taz+1n} 0)
Vsel0 sel0_source 0 PWL(0 0 {ta+taz+0.06u} 0 {ta+taz+0.06u+1n} {vdd} {r2e+0.2u} {vdd} {r2e+0.2u+1n} 0
+ {tb+taz+0.06u} 0 {tb+taz+0.06u+1n} {vdd} {s1e+0.2u} {vdd} {s1e+0.2u+1n} 0)
Vsel1 sel1_source 0 PWL(0 0 {r1e+0.2u} 0 {r1e+0.2u+1n} {vdd} {r2e+0.2u} {vdd} {r2e+0.2u+1n} 0)
Ren en_source cal_en 1k
Raz az_source cal_az 1k
Rsel0 sel0_source cal_sel0 1k
Rsel1 sel1_source cal_sel1 1k

* comparator, loaded by a sequencer input
Xdut vdd vss out vcal_hi vcal_lo cal_en cal_az cal_sel0 cal_sel1 cal_trip ibc zebline_calcomp
Ctrip cal_trip vss 5f

.options reltol=1e-5 method=gear
.tran 0.2n {tend} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply_current = -i(vdd)
wrdata calcomp_span.dat v(out) v(cal_trip) v(cal_az) v(cal_sel0) v(cal_sel1) v(cal_en) supply_current v(ibc)
.endc
.end
