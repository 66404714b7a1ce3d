* Zebline reset holds

* Hold after a range change and after power-up, shared by the benches and the sequencer
.param thold_range=30u
.param thold_power=40u

* Hold after each trial of the trim search, for its largest step (code 128 to 64 or 192) with
* reset held, to 0.05 mV on both gate lines
.param thold_trim=25u
