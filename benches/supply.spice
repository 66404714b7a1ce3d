Zebline supply sensitivity bench
.include harness.spice

* supply with a small-signal drive, reset closed at code 15, range A
Vdd vdd 0 dc {vdd} ac 1
Vref vref 0 {vdd}
Vrst rst_source 0 {vdd}
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

.control
set wr_singlescale
set wr_vecnames
op
let start_level = v(out)
wrdata supply_op.dat start_level

* supply to the start level of the ramp
ac dec 10 100 100meg
let out_gain = mag(v(out))
let vint_gain = mag(v(vint))
wrdata supply_ac.dat out_gain vint_gain

* noise that the opening reset switch leaves on vint
noise v(vint) vdd dec 20 1 10g 1
set integrated = $curplot
setplot previous
wrdata supply_noise.dat onoise_spectrum
.endc
.end
