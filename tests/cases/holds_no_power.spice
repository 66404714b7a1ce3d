* Hold times with no power-up hold

.param thold_range=30u
.param thold_trim=40u
