* Zebline reset holds, a test input with both holds shorter than a ramp

.param thold_range=2u
.param thold_power=2.4u
