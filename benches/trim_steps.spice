Zebline trim steps bench
.include ../cells/zebline_trim.spice

* device under test
Vss vss 0 0
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Xtrim vdd vss iref iref_t ibias t0 t1 t2 t3 t4 t5 t6 t7 zebline_trim

* bench current with a finite output resistance, through an ammeter
.param bench_current=1.56u
Bref vref pin I = bench_current * (1 - exp(-max(v(vref, pin), 0) / 5m))
Riref vref pin 1G
Vpin pin iref 0

* reference line and the buffer's diode held at their levels
Vline iref_t 0 0.8
Vbias ibias 0 {vdd-0.95}

* trim code from one swept source: each bit's source follows vdd where its bit of the code is
* set, and reaches the pin through 1 kOhm. floor(v(code) + 0.5) reads the swept value as a whole code.
Vcode code 0 0
Bt0 t0_source 0 V = v(vdd) * (floor(floor(v(code) + 0.5) / 1) - 2 * floor(floor(v(code) + 0.5) / 2))
Bt1 t1_source 0 V = v(vdd) * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
Bt2 t2_source 0 V = v(vdd) * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
Bt3 t3_source 0 V = v(vdd) * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
Bt4 t4_source 0 V = v(vdd) * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
Bt5 t5_source 0 V = v(vdd) * (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64))
Bt6 t6_source 0 V = v(vdd) * (floor(floor(v(code) + 0.5) / 64) - 2 * floor(floor(v(code) + 0.5) / 128))
Bt7 t7_source 0 V = v(vdd) * floor(floor(v(code) + 0.5) / 128)
Rt0 t0_source t0 1k
Rt1 t1_source t1 1k
Rt2 t2_source t2 1k
Rt3 t3_source t3 1k
Rt4 t4_source t4 1k
Rt5 t5_source t5 1k
Rt6 t6_source t6 1k
Rt7 t7_source t7 1k

.options reltol=1e-6 abstol=1e-15

.control
set num_threads=1

* every code in one sample, the output and bench currents of each
* One dc sweep of the code starts each code from the solution of the code before, about ten
* times faster than an operating point of its own for each code, to the same currents.
dc vcode 0 255 1
let trim_current = i(vline)
let bench = i(vpin)
let buffer_bias = -i(vbias)
wrdata trim_steps.dat v(code) trim_current bench buffer_bias
.endc
.end
