* Zebline testbench harness

.include ../cells/zebline.spice

* device under test
Vss vss 0 0
Xdut vdd vss iref rst b0 b1 b2 b3 rng out vint zebline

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

* comparator inputs
.param load=200p
Cload out vss {load}

* solver accuracy
.options reltol=1e-5
