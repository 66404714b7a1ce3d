* Zebline example column bench

* model card of one corner
.include ../cards/zebline_tt.spice

* supply of that corner
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0

* ramp generator with its seeded noise
Xramp vdd vss iref rst b0 b1 b2 b3 rng out vint vcal_hi vcal_lo t0 t1 t2 t3 t4 t5 t6 t7
+ cal_en cal_az cal_sel0 cal_sel1 cal_trip zebline_noisy
.options seed=1

* bench current into iref
Iref vdd iref 1.56u

* trim at its nominal code 119 and the calibration comparator off
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vt5 t5 0 {vdd}
Vt6 t6 0 {vdd}
Vt7 t7 0 0
Vcal_en cal_en 0 0
Vcal_az cal_az 0 0
Vcal_sel0 cal_sel0 0 0
Vcal_sel1 cal_sel1 0 0
Vcal_hi vcal_hi 0 0.6
Vcal_lo vcal_lo 0 0.25

* reset, code 15 and range A through 1 kOhm
Vrst rst_source 0 PULSE({vdd} 0 1u 1n 1n 4u 5u)
Rrst rst_source rst 1k
Vb0 b0_source 0 {vdd}
Rb0 b0_source b0 1k
Vb1 b1_source 0 {vdd}
Rb1 b1_source b1 1k
Vb2 b2_source 0 {vdd}
Rb2 b2_source b2 1k
Vb3 b3_source 0 {vdd}
Rb3 b3_source b3 1k
Vrng rng_source 0 0
Rrng rng_source rng 1k

* comparator inputs
Cload out vss 200p

* column levels
* They sit 0.7 to 1.0 V under vdd, inside the code-15 span of every corner's card.
.param level1={vdd-0.7} level2={vdd-0.8} level3={vdd-0.9} level4={vdd-1.0}
.csparam vdd={vdd}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}

* column comparators, high once out falls below the column level
Bcolumn1 trip1 0 V = {vdd/2} * (1 + tanh(({level1} - v(out)) / 1m))
Bcolumn2 trip2 0 V = {vdd/2} * (1 + tanh(({level2} - v(out)) / 1m))
Bcolumn3 trip3 0 V = {vdd/2} * (1 + tanh(({level3} - v(out)) / 1m))
Bcolumn4 trip4 0 V = {vdd/2} * (1 + tanh(({level4} - v(out)) / 1m))

.control
pre_osdi ../../build/model/zebline.osdi
set num_threads=1
save v(rst) v(out) v(trip1) v(trip2) v(trip3) v(trip4)

* two rows at a 1 ns maximum step
tran 1n 10u 0 1n

* count 50 MHz clock periods from the fall of rst to each trip
let half = vdd / 2
let period = 20n
foreach row 1 2
  meas tran fall$row when v(rst)=$&half fall=$row
  foreach column 1 2 3 4
    meas tran trip$row$column when v(trip$column)=$&half rise=$row
    let level = level$column
    let delay = (trip$row$column - fall$row) * 1e6
    let count = floor(delay * 1e-6 / period)
    echo row $row column $column level $&level V crossing $&delay us count $&count
  end
end
.endc

.end
