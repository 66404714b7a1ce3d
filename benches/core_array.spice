Zebline core array current bench

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* bench current with a finite output resistance
Bref vdd iref I = 1.56u * (1 - exp(-max(v(vdd, iref), 0) / 5m))
Riref vdd iref 1G

* integration node held at mid-ramp, follower sink diode on ibias
Vvint vint 0 {vdd-0.3}
XMP0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* steering and range inputs through 1 kOhm
Vionu ion_u_source 0 0
Vion0 ion_0_source 0 0
Vion1 ion_1_source 0 0
Vion2 ion_2_source 0 0
Vion3 ion_3_source 0 0
Vdmpu dmp_u_source 0 {vdd}
Vdmp0 dmp_0_source 0 {vdd}
Vdmp1 dmp_1_source 0 {vdd}
Vdmp2 dmp_2_source 0 {vdd}
Vdmp3 dmp_3_source 0 {vdd}
Vrngq rng_q_source 0 0
Vrngqn rng_qn_source 0 {vdd}
Rionu ion_u_source ion_n_u 1k
Rion0 ion_0_source ion_n_0 1k
Rion1 ion_1_source ion_n_1 1k
Rion2 ion_2_source ion_n_2 1k
Rion3 ion_3_source ion_n_3 1k
Rdmpu dmp_u_source dmp_n_u 1k
Rdmp0 dmp_0_source dmp_n_0 1k
Rdmp1 dmp_1_source dmp_n_1 1k
Rdmp2 dmp_2_source dmp_n_2 1k
Rdmp3 dmp_3_source dmp_n_3 1k
Rrngq rng_q_source rng_q 1k
Rrngqn rng_qn_source rng_qn 1k

Xcore vdd vss iref vint ibias ion_n_u ion_n_0 ion_n_1 ion_n_2 ion_n_3
+ dmp_n_u dmp_n_0 dmp_n_1 dmp_n_2 dmp_n_3 rng_q rng_qn zebline_core

.options reltol=1e-6 abstol=1e-14

.control
op
let supply = v(vdd)
set supply = "$&supply"

* every code in both ranges, the array current drawn from vint
foreach range 0 1
  let high = $range * $supply
  let low = (1 - $range) * $supply
  alter vrngq dc = $&high
  alter vrngqn dc = $&low
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let c = $code
    let bit0 = c - 2 * floor(c / 2)
    let bit1 = floor(c / 2) - 2 * floor(c / 4)
    let bit2 = floor(c / 4) - 2 * floor(c / 8)
    let bit3 = floor(c / 8)
    let on0 = (1 - bit0) * $supply
    let on1 = (1 - bit1) * $supply
    let on2 = (1 - bit2) * $supply
    let on3 = (1 - bit3) * $supply
    let off0 = bit0 * $supply
    let off1 = bit1 * $supply
    let off2 = bit2 * $supply
    let off3 = bit3 * $supply
    alter vion0 dc = $&on0
    alter vion1 dc = $&on1
    alter vion2 dc = $&on2
    alter vion3 dc = $&on3
    alter vdmp0 dc = $&off0
    alter vdmp1 dc = $&off1
    alter vdmp2 dc = $&off2
    alter vdmp3 dc = $&off3
    op
    let sink = -i(vvint)
    echo "array_current $range $code $&sink"
  end
end
.endc
.end
