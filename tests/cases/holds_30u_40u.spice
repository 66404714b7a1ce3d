* Hold times for the hold include tests

.param thold_range=30u
.param thold_power=40u
.param thold_trim=40u
