Zebline dark frame noise bench
.include harness.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* reset open at code 15, range A
Vrst rst_source 0 0
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

* mid-ramp hold of vint, first through 1 Ohm to find the array current
Vmid middle 0 {vdd-0.25}
Rhold vint middle 1
Ihold vdd vint dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* find the array current at mid-ramp
op
let array_current = -i(vmid)
set array_current = "$&array_current"

* hold vint with that current and 10 GOhm
* The held node has a 10 GOhm load, so the noise analysis needs more operating-point iterations.
alter rhold 10G
alter ihold dc = $array_current
option itl1=2000 gminsteps=200
op
let hold_current = $array_current
let level_error = v(vint) - v(middle)
wrdata dark_frame_op.dat hold_current level_error

* noise at out, with device totals
noise v(out) ihold dec 50 100k 2G 1
set integrated = $curplot
setplot previous
wrdata dark_frame_noise.dat onoise_spectrum
setplot $integrated
wrdata dark_frame_contributions.dat all
.endc
.end
