Zebline core block testbench

.include ../../cells/zebline_core.spice
.param vdd=1.8 head=1.3

* Tight tolerances because the droop and range figures are differences of 1e-4.
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* supply and bench current
Vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vvss vss 0 0
* The bench current falls off within 20 mV of vdd, as a real source would, because an ideal one drives iref to kilovolts while vdd is still low.
Biref vdd iref i = 1.56u * tanh((v(vdd) - v(iref)) / 0.02)
Rref vdd iref 1G

* held pins
Vvint vint 0 dc {head} pwl(0 0 10u {head})
Vibias ibias 0 dc {vdd-0.8} pwl(0 0 10u {vdd-0.8})

* steering and range inputs
Vionu ion_n_u 0 dc 0 pwl(0 0 10u 0)
Vion0 ion_n_0 0 dc 0 pwl(0 0 10u 0)
Vion1 ion_n_1 0 dc 0 pwl(0 0 10u 0)
Vion2 ion_n_2 0 dc 0 pwl(0 0 10u 0)
Vion3 ion_n_3 0 dc 0 pwl(0 0 10u 0)
Vdmpu dmp_n_u 0 dc {vdd} pwl(0 0 10u {vdd})
Vdmp0 dmp_n_0 0 dc {vdd} pwl(0 0 10u {vdd})
Vdmp1 dmp_n_1 0 dc {vdd} pwl(0 0 10u {vdd})
Vdmp2 dmp_n_2 0 dc {vdd} pwl(0 0 10u {vdd})
Vdmp3 dmp_n_3 0 dc {vdd} pwl(0 0 10u {vdd})
Vrngq rng_q 0 dc 0 pwl(0 0 10u 0)
Vrngqn rng_qn 0 dc {vdd} pwl(0 0 10u {vdd})

Xcore vdd vss iref vint ibias ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3 dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rng_q rng_qn zebline_core

.control
set numdgt=7

* start-up from a supply ramp, range A, code 15
* The unit current is read from one b3 mirror because the ramp of vint adds tens of nA of displacement current at vint.
echo "running supply ramp"
save @m.xcore.xma31b.msky130_fd_pr__nfet_01v8[id] vvint#branch iref
tran 20n 40u
let unit = @m.xcore.xma31b.msky130_fd_pr__nfet_01v8[id]
let sink = -i(Vvint)
meas tran unit_final avg unit from=39u to=40u
meas tran sink_final avg sink from=39u to=40u
let threshold = 0.01 * unit_final
meas tran startup_1pct_s when unit=$&threshold rise=1
let outside = abs(unit - unit_final) gt threshold
let startup_settled_s = vecmax(outside * time)
let ng_peak = vecmax(v(iref))
set ramp = $curplot
delete all

* range A, code 15
echo "running range A, code 15"
op
let supply = v(vdd)
let vint_held = v(vint)
set vsup = $&supply
set vhead = $&vint_held
set start = $curplot
alter Vrngq dc=0
alter Vrngqn dc=$vsup
op
let sink = -i(Vvint)
let ibias = -i(Vibias)
let ncas = v(xcore.ncas)
let mirror_vds = v(xcore.array_3_1)
let margin_mirror = @m.xcore.xma31a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xma31a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = @m.xcore.xca31.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xca31.msky130_fd_pr__nfet_01v8[vdsat]
let margin_reference_mirror = @m.xcore.xmr1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmr1a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_reference_cascode = @m.xcore.xcr1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcr1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_bias_cascode = @m.xcore.xcb1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcb1.msky130_fd_pr__nfet_01v8[vdsat]
set a15 = $curplot

* output resistance at code 15
echo "running vint at 1.55 V and 1.05 V"
alter Vvint dc=1.55
op
let sink = -i(Vvint)
set high = $curplot
alter Vvint dc=1.05
op
let sink = -i(Vvint)
let drain_b3 = v(xcore.drain_3)
let margin_mirror = @m.xcore.xma31a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xma31a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = @m.xcore.xca31.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xca31.msky130_fd_pr__nfet_01v8[vdsat]
let margin_reference_mirror = @m.xcore.xmr1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmr1a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_reference_cascode = @m.xcore.xcr1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcr1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_bias_cascode = @m.xcore.xcb1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcb1.msky130_fd_pr__nfet_01v8[vdsat]
set low = $curplot
alter Vvint dc=$vhead

* range A, code 0
echo "running range A, code 0"
foreach group 0 1 2 3
  alter Vion$group dc=$vsup
  alter Vdmp$group dc=0
end
op
let sink = -i(Vvint)
set a0 = $curplot

* range B, code 0
echo "running range B, code 0"
alter Vrngq dc=$vsup
alter Vrngqn dc=0
op
let sink = -i(Vvint)
set b0 = $curplot

* range B, code 15
echo "running range B, code 15"
foreach group 0 1 2 3
  alter Vion$group dc=0
  alter Vdmp$group dc=$vsup
end
op
let sink = -i(Vvint)
let ibias = -i(Vibias)
let ncas = v(xcore.ncas)
let mirror_vds = v(xcore.array_3_1)
let margin_mirror = @m.xcore.xma31a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xma31a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = @m.xcore.xca31.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xca31.msky130_fd_pr__nfet_01v8[vdsat]
let margin_reference_mirror = @m.xcore.xmr1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmr1a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_reference_cascode = @m.xcore.xcr1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcr1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_bias_cascode = @m.xcore.xcb1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcb1.msky130_fd_pr__nfet_01v8[vdsat]
set b15 = $curplot

* collect figures
let supply = {$start}.supply
let vint_held = {$start}.vint_held
let startup_1pct_s = {$ramp}.startup_1pct_s
let startup_settled_s = {$ramp}.startup_settled_s
let startup_unit_final = {$ramp}.unit_final
let startup_sink_final = {$ramp}.sink_final
let startup_ng_peak = {$ramp}.ng_peak
let i15_a = {$a15}.sink
let i0_a = {$a0}.sink
let i15_b = {$b15}.sink
let i0_b = {$b0}.sink
let ibias_a = {$a15}.ibias
let ibias_b = {$b15}.ibias
let ng_a = {$a15}.v(iref)
let ng_b = {$b15}.v(iref)
let ncas_a = {$a15}.ncas
let ncas_b = {$b15}.ncas
let i15_vint_1v55 = {$high}.sink
let i15_vint_1v05 = {$low}.sink
let drain_b3_vint_1v05 = {$low}.drain_b3
let margin_mirror_a = {$a15}.margin_mirror
let margin_mirror_b = {$b15}.margin_mirror
let margin_reference_mirror_a = {$a15}.margin_reference_mirror
let margin_reference_mirror_b = {$b15}.margin_reference_mirror
let margin_cascode_vint_1v05 = {$low}.margin_cascode
let margin_reference_cascode_a = {$a15}.margin_reference_cascode
let margin_reference_cascode_b = {$b15}.margin_reference_cascode
let margin_bias_cascode_a = {$a15}.margin_bias_cascode
let margin_bias_cascode_b = {$b15}.margin_bias_cascode

* derived figures
let rout_ohm = 0.5 / (i15_vint_1v55 - i15_vint_1v05)
let droop_pct = 100 * (i15_vint_1v55 - i15_vint_1v05) / i15_vint_1v55
let code15_error_pct = 100 * (i15_a / 6.24e-6 - 1)
let ratio_b_a = i15_b / i15_a
let ibias_change_pct = 100 * (ibias_b / ibias_a - 1)
let code0_ratio_a = 16 * i0_a / i15_a
let code0_ratio_b = 16 * i0_b / i15_b

* report
print supply vint_held
print startup_1pct_s startup_settled_s startup_unit_final startup_sink_final startup_ng_peak
print i15_a i0_a i15_b i0_b ibias_a ibias_b
print ng_a ng_b ncas_a ncas_b
print i15_vint_1v55 i15_vint_1v05 drain_b3_vint_1v05 rout_ohm droop_pct
print margin_mirror_a margin_mirror_b margin_reference_mirror_a margin_reference_mirror_b
print margin_cascode_vint_1v05 margin_reference_cascode_a margin_reference_cascode_b margin_bias_cascode_a margin_bias_cascode_b
print code15_error_pct ratio_b_a ibias_change_pct code0_ratio_a code0_ratio_b
.endc

.end
