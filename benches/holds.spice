* Zebline reset holds

* Hold after a range change and after power-up, shared by the benches and the sequencer
.param thold_range=30u
.param thold_power=40u
