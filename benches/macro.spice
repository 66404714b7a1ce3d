* Zebline macro in the testbenches

.include ../cells/zebline.spice

* device under test
Vss vss 0 0
Xdut vdd vss iref rst b0 b1 b2 b3 rng out vint vcal_hi vcal_lo t0 t1 t2 t3 t4 t5 t6 t7
+ cal_en cal_az cal_sel0 cal_sel1 cal_trip zebline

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
Rt0 t0_source t0 1k
Rt1 t1_source t1 1k
Rt2 t2_source t2 1k
Rt3 t3_source t3 1k
Rt4 t4_source t4 1k
Rt5 t5_source t5 1k
Rt6 t6_source t6 1k
Rt7 t7_source t7 1k
Rcal_en cal_en_source cal_en 1k
Rcal_az cal_az_source cal_az 1k
Rcal_sel0 cal_sel0_source cal_sel0 1k
Rcal_sel1 cal_sel1_source cal_sel1 1k

* calibration levels from the platform's reference DAC
.param vcal_hi_level=0.6
.param vcal_lo_level={vcal_hi_level-0.35}
.param vcal_source=10k
Vcal_hi vcal_hi_source 0 {vcal_hi_level}
Vcal_lo vcal_lo_source 0 {vcal_lo_level}
Rcal_hi vcal_hi_source vcal_hi {vcal_source}
Rcal_lo vcal_lo_source vcal_lo {vcal_source}

* comparator inputs
.param load=200p
Cload out vss {load}

* solver accuracy
.options reltol=1e-5
