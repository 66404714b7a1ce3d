* Hold times with no trim hold

.param thold_range=30u
.param thold_power=40u
