Zebline integrator block testbench

.include ../../cells/zebline_integrator.spice
.param vdd=1.8

* Lower gmin, because the default 1e-12 S across the switch's drain junction alone passes 0.5 pA at 0.5 V.
* The floor of leakage_pa is then 0.5 fA.
.option gmin=1e-15

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reset from a discharged capacitor
* The switch closes at 10 ns, and vint starts from the 0 V that the .ic sets.
Vrstn rst_n 0 PWL(0 {vdd} 10n {vdd} 11n 0)
Xreset vdd vss vint rst_n zebline_integrator
.ic v(vint)=0

* off switch with vint held 0.5 V below vdd
Vhold vint_held 0 {vdd-0.5}
Xleak vdd vss vint_held vdd zebline_integrator

.control
echo "integrator: off-state leakage at vint = vdd - 0.5 V"
op
let leakage_pa = i(vhold)*1e12
echo "leakage_pa = $&leakage_pa"

echo "integrator: reset from 0 V"
tran 0.1n 2u 0 1n
let error = v(vdd) - v(vint)
meas tran t_10mv when error=10m fall=1
meas tran t_1mv when error=1m fall=1
let tau_ns = (t_1mv - t_10mv)/ln(10)*1e9
let outside = abs(error) gt 1m
let settle_ns = (vecmax(time*outside) - 11n)*1e9
echo "tau_ns = $&tau_ns"

* Report no settling time when the record ends outside the band.
if outside[length(time) - 1] eq 0
  echo "settle_ns = $&settle_ns"
else
  echo "integrator: reset record ends outside the 1 mV band"
end
.endc
.end
