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
Ihold vdd vint 0

.control
set wr_singlescale
set wr_vecnames

* find the array current at mid-ramp
op
let array_current = -i(vmid)
let middle_level = v(middle)

* hold vint with that current and 10 GOhm
alter rhold 10G
alter ihold dc = array_current
op
let hold_level = v(vint)
let hold_current = array_current
let level_error = hold_level - middle_level
wrdata dark_frame_op.dat hold_current level_error

* noise at out over the band
noise v(out) ihold dec 50 100k 2G 1
setplot noise1
wrdata dark_frame_noise.dat onoise_spectrum
setplot noise2
print all
.endc
.end
