Zebline late bench current bench
.include harness.spice
.include holds.spice

* supply ramp, and the same ramp on the bench current's supply tlate later
.param tramp=10u
.param tlate=20u
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vref vref 0 PWL(0 0 {tlate} 0 {tlate+tramp} {vdd})

* sequencer from its own reset, through the power-up hold, to three code-15 rows in range A
* The sequencer's reset is released 5 ns after tsupply, which trelease can move past the end of
* the supply ramp.
.param trelease=0
.param tsupply={tramp+trelease}
.include sequencer.spice

.tran 2n {tsupply+thold_power+14.8u} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
wrdata late_current.dat v(vdd) v(vref) v(por) v(rst) v(out)
.endc
.end
