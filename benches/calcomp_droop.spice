Zebline calibration comparator droop bench
.include ../cells/zebline_calcomp.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* calibration levels and the start of out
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
* Three first crossings, each after its own auto-zero: at once, after 10 us with the inputs balanced,
* and after 10 us with all four quarters on vcal_lo as between the two rows of a pair.
* The first auto-zero lasts 3 us, because the inputs start from 0 V after enable and a 1 us
* auto-zero leaves a residue of a few tenths of a millivolt there, which the later ones do not share.
.param taz=1u
.param thold=10u
.param ta=3u
.param ra={ta+taz+0.12u}
.param tb={ra+0.14/slope+0.5u}
.param rb={tb+taz+thold+0.12u}
.param tc={rb+0.14/slope+0.5u}
.param rc={tc+taz+thold+0.12u}
.param tend={rc+0.14/slope+0.5u}

* ideal ramp through the follower's output resistance
Vramp out_source 0 PWL(0 {v0} {ra} {v0} {ra+0.14/slope} {v0-0.14} {ra+0.14/slope+0.1u} {v0}
+ {rb} {v0} {rb+0.14/slope} {v0-0.14} {rb+0.14/slope+0.1u} {v0}
+ {rc} {v0} {rc+0.14/slope} {v0-0.14} {rc+0.14/slope+0.1u} {v0})
Rout out_source out 300

* controls with 1 ns edges through 1 kOhm
Ven en_source 0 PWL(0 0 2u 0 {2u+1n} {vdd})
Vaz az_source 0 PWL(0 0 {ta-2u} 0 {ta-2u+1n} {vdd} {ta+taz} {vdd} {ta+taz+1n} 0
+ {tb} 0 {tb+1n} {vdd} {tb+taz} {vdd} {tb+taz+1n} 0
+ {tc} 0 {tc+1n} {vdd} {tc+taz} {vdd} {tc+taz+1n} 0)
Vsel0 sel0_source 0 PWL(0 0 {ra-0.06u} 0 {ra-0.06u+1n} {vdd} {tb-0.3u} {vdd} {tb-0.3u+1n} 0
+ {rb-0.06u} 0 {rb-0.06u+1n} {vdd} {tc-0.3u} {vdd} {tc-0.3u+1n} 0
+ {tc+taz+0.06u} 0 {tc+taz+0.06u+1n} {vdd} {tend-0.3u} {vdd} {tend-0.3u+1n} 0)
Vsel1 sel1_source 0 PWL(0 0 {tc+taz+0.06u} 0 {tc+taz+0.06u+1n} {vdd} {rc-0.06u} {vdd} {rc-0.06u+1n} 0)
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
wrdata calcomp_droop.dat v(out) v(cal_trip) v(cal_az) v(cal_sel0) v(cal_sel1)
.endc
.end
