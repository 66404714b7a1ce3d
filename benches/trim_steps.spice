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

* trim code, one source a bit that follows vdd, through 1 kOhm
Et0 t0_source 0 vdd 0 0
Et1 t1_source 0 vdd 0 0
Et2 t2_source 0 vdd 0 0
Et3 t3_source 0 vdd 0 0
Et4 t4_source 0 vdd 0 0
Et5 t5_source 0 vdd 0 0
Et6 t6_source 0 vdd 0 0
Et7 t7_source 0 vdd 0 0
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
set appendwrite

* every code in one sample, the output and bench currents of each
* The bit sources are altered rather than the deck reparsed, which keeps each code to one
* operating point.
let code = 0
while code < 256
  let bit = code - 2 * floor(code / 2)
  alter et0 gain = $&bit
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alter et1 gain = $&bit
  let bit = floor(code / 4) - 2 * floor(code / 8)
  alter et2 gain = $&bit
  let bit = floor(code / 8) - 2 * floor(code / 16)
  alter et3 gain = $&bit
  let bit = floor(code / 16) - 2 * floor(code / 32)
  alter et4 gain = $&bit
  let bit = floor(code / 32) - 2 * floor(code / 64)
  alter et5 gain = $&bit
  let bit = floor(code / 64) - 2 * floor(code / 128)
  alter et6 gain = $&bit
  let bit = floor(code / 128)
  alter et7 gain = $&bit
  op
  let trim_current = i(vline)
  let bench = i(vpin)
  let buffer_bias = -i(vbias)
  wrdata trim_steps.dat code trim_current bench buffer_bias
  let code = code + 1
end
.endc
.end
