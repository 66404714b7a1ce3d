Zebline pin bench
.include harness.spice

* supplies and inputs, set by the control section
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vrst rst_source 0 {vdd}
Vb0 b0_source 0 {vdd}
Vb1 b1_source 0 {vdd}
Vb2 b2_source 0 {vdd}
Vb3 b3_source 0 {vdd}
Vrng rng_source 0 0

* The input capacitance of each pin is its admittance from an AC run with that pin's source
* alone driven, at the operating point of each of four input states.
.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_level = $&supply

* rst high, code 15 in range A
alter vrst dc = $supply_level
alter vb0 dc = $supply_level
alter vb1 dc = $supply_level
alter vb2 dc = $supply_level
alter vb3 dc = $supply_level
alter vrng dc = 0
op
let iref_level = v(iref)
wrdata pins_reset_high_ones_op.dat iref_level
foreach pin rst b0 b1 b2 b3 rng
  alter v$pin acmag = 1
  ac dec 10 100k 100meg
  let capacitance = real(imag(-i(v$pin) / v($pin)) / (2 * pi * frequency))
  wrdata pins_reset_high_ones_{$pin}.dat capacitance
  alter v$pin acmag = 0
end

* rst high, code 0 in range B
alter vrst dc = $supply_level
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vrng dc = $supply_level
op
let iref_level = v(iref)
wrdata pins_reset_high_zeros_op.dat iref_level
foreach pin rst b0 b1 b2 b3 rng
  alter v$pin acmag = 1
  ac dec 10 100k 100meg
  let capacitance = real(imag(-i(v$pin) / v($pin)) / (2 * pi * frequency))
  wrdata pins_reset_high_zeros_{$pin}.dat capacitance
  alter v$pin acmag = 0
end

* rst low, code 15 in range A
alter vrst dc = 0
alter vb0 dc = $supply_level
alter vb1 dc = $supply_level
alter vb2 dc = $supply_level
alter vb3 dc = $supply_level
alter vrng dc = 0
op
let iref_level = v(iref)
wrdata pins_reset_low_ones_op.dat iref_level
foreach pin rst b0 b1 b2 b3 rng
  alter v$pin acmag = 1
  ac dec 10 100k 100meg
  let capacitance = real(imag(-i(v$pin) / v($pin)) / (2 * pi * frequency))
  wrdata pins_reset_low_ones_{$pin}.dat capacitance
  alter v$pin acmag = 0
end

* rst low, code 0 in range B
alter vrst dc = 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vrng dc = $supply_level
op
let iref_level = v(iref)
wrdata pins_reset_low_zeros_op.dat iref_level
foreach pin rst b0 b1 b2 b3 rng
  alter v$pin acmag = 1
  ac dec 10 100k 100meg
  let capacitance = real(imag(-i(v$pin) / v($pin)) / (2 * pi * frequency))
  wrdata pins_reset_low_zeros_{$pin}.dat capacitance
  alter v$pin acmag = 0
end
.endc
.end
