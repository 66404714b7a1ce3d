* Zebline core block testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/zebline_core.spice
.temp 27
.param supply=1.8 head=1.3

* supply and bench current
Vvdd vdd 0 {supply}
Vvss vss 0 0
Iref vdd iref 1.56u
Rref vdd iref 1G

* held pins
Vvint vint 0 {head}
Vibias ibias 0 {supply-0.8}

* steering and range inputs
Vionu ion_n_u 0 0
Vion0 ion_n_0 0 0
Vion1 ion_n_1 0 0
Vion2 ion_n_2 0 0
Vion3 ion_n_3 0 0
Vdmpu dmp_n_u 0 {supply}
Vdmp0 dmp_n_0 0 {supply}
Vdmp1 dmp_n_1 0 {supply}
Vdmp2 dmp_n_2 0 {supply}
Vdmp3 dmp_n_3 0 {supply}
Vrngq rng_q 0 0
Vrngqn rng_qn 0 {supply}

Xcore vdd vss iref vint ibias ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3 dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rng_q rng_qn zebline_core

.control
op
let value = v(vdd)
set vsup = $&value
let value = v(vint)
set vhead = $&value
echo "supply = $vsup"
echo "vint_held = $vhead"

* range A, code 15
echo "running range A, code 15"
alter Vrngq dc=0
alter Vrngqn dc=$vsup
op
let value = -i(Vvint)
set i15_a = $&value
let value = -i(Vibias)
set ibias_a = $&value
let value = v(iref)
set ng_a = $&value
let value = v(xcore.ncas)
set ncas_a = $&value
let value = v(xcore.array_3_1)
set mirror_vds_a = $&value

* output resistance at code 15
echo "running vint at 1.55 V and 1.05 V"
alter Vvint dc=1.55
op
let value = -i(Vvint)
set i15_high = $&value
alter Vvint dc=1.05
op
let value = -i(Vvint)
set i15_low = $&value
let value = v(xcore.drain_3)
set drain_low = $&value
alter Vvint dc=$vhead

* range A, code 0
echo "running range A, code 0"
foreach group 0 1 2 3
  alter Vion$group dc=$vsup
  alter Vdmp$group dc=0
end
op
let value = -i(Vvint)
set i0_a = $&value

* range B, code 0
echo "running range B, code 0"
alter Vrngq dc=$vsup
alter Vrngqn dc=0
op
let value = -i(Vvint)
set i0_b = $&value

* range B, code 15
echo "running range B, code 15"
foreach group 0 1 2 3
  alter Vion$group dc=0
  alter Vdmp$group dc=$vsup
end
op
let value = -i(Vvint)
set i15_b = $&value
let value = -i(Vibias)
set ibias_b = $&value
let value = v(iref)
set ng_b = $&value
let value = v(xcore.ncas)
set ncas_b = $&value
let value = v(xcore.array_3_1)
set mirror_vds_b = $&value

* derived figures
let ratio_b_a = $i15_b / $i15_a
let code15_error_pct = 100 * ($i15_a / 6.24e-6 - 1)
let droop_pct = 100 * ($i15_high - $i15_low) / $i15_high
let rout_ohm = 0.5 / ($i15_high - $i15_low)
let ibias_change_pct = 100 * ($ibias_b / $ibias_a - 1)
let code0_ratio_a = 16 * $i0_a / $i15_a
let code0_ratio_b = 16 * $i0_b / $i15_b

* report
echo "i15_a = $i15_a"
echo "i0_a = $i0_a"
echo "i15_b = $i15_b"
echo "i0_b = $i0_b"
echo "ibias_a = $ibias_a"
echo "ibias_b = $ibias_b"
echo "ng_a = $ng_a"
echo "ng_b = $ng_b"
echo "ncas_a = $ncas_a"
echo "ncas_b = $ncas_b"
echo "mirror_vds_a = $mirror_vds_a"
echo "mirror_vds_b = $mirror_vds_b"
echo "i15_vint_1v55 = $i15_high"
echo "i15_vint_1v05 = $i15_low"
echo "drain_b3_vint_1v05 = $drain_low"
echo "rout_ohm = $&rout_ohm"
echo "droop_pct = $&droop_pct"
echo "code15_error_pct = $&code15_error_pct"
echo "ratio_b_a = $&ratio_b_a"
echo "ibias_change_pct = $&ibias_change_pct"
echo "code0_ratio_a = $&code0_ratio_a"
echo "code0_ratio_b = $&code0_ratio_b"
.endc

.end
