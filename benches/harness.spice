* Zebline testbench harness

.include ../cells/zebline.spice

* device under test
Vss vss 0 0
Xdut vdd vss iref rst b0 b1 b2 b3 rng out vint t0 t1 t2 t3 t4 t5 t6 t7 zebline

* bench current with a finite output resistance
* The source loses its current within a few tens of millivolts of its supply, as a real one does,
* so it cannot drive iref far above vdd while the supply ramps up.
.param bench_current=1.56u
Bref vref iref I = bench_current * (1 - exp(-max(v(vref, iref), 0) / 5m))
Riref vref iref 1G

* input source impedance
Rrst rst_source rst 1k
Rb0 b0_source b0 1k
Rb1 b1_source b1 1k
Rb2 b2_source b2 1k
Rb3 b3_source b3 1k
Rrng rng_source rng 1k

* reference trim, one source a bit that follows vdd, at code 102 unless a run sets trim_code
.param trim_code=102
.param trim_b0={trim_code-2*floor(trim_code/2)}
.param trim_b1={floor(trim_code/2)-2*floor(trim_code/4)}
.param trim_b2={floor(trim_code/4)-2*floor(trim_code/8)}
.param trim_b3={floor(trim_code/8)-2*floor(trim_code/16)}
.param trim_b4={floor(trim_code/16)-2*floor(trim_code/32)}
.param trim_b5={floor(trim_code/32)-2*floor(trim_code/64)}
.param trim_b6={floor(trim_code/64)-2*floor(trim_code/128)}
.param trim_b7={floor(trim_code/128)-2*floor(trim_code/256)}
Et0 t0_source 0 vdd 0 {trim_b0}
Et1 t1_source 0 vdd 0 {trim_b1}
Et2 t2_source 0 vdd 0 {trim_b2}
Et3 t3_source 0 vdd 0 {trim_b3}
Et4 t4_source 0 vdd 0 {trim_b4}
Et5 t5_source 0 vdd 0 {trim_b5}
Et6 t6_source 0 vdd 0 {trim_b6}
Et7 t7_source 0 vdd 0 {trim_b7}
Rt0 t0_source t0 1k
Rt1 t1_source t1 1k
Rt2 t2_source t2 1k
Rt3 t3_source t3 1k
Rt4 t4_source t4 1k
Rt5 t5_source t5 1k
Rt6 t6_source t6 1k
Rt7 t7_source t7 1k

* comparator inputs
.param load=200p
Cload out vss {load}

* solver accuracy
.options reltol=1e-5
