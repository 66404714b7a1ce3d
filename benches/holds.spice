* Zebline reset holds

* Hold after a range change, after power-up and after a trim change, shared by the benches and
* the sequencer
.param thold_range=30u
.param thold_power=40u
.param thold_trim=40u
