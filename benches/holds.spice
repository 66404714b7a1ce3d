* Zebline reset holds

* Hold after a range change, after power-up and after a trim change, shared by the benches and
* the sequencer
.param thold_range=30u
.param thold_power=40u

* The trim hold covers the search's largest step (code 128 to 64 or 192) with reset held, to
* 0.05 mV on both gate lines.
.param thold_trim=25u
