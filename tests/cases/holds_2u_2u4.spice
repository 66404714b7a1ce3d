* Zebline reset holds, a test input with every hold shorter than a ramp

.param thold_range=2u
.param thold_power=2.4u
.param thold_trim=2.2u
