.param nokit_a = 1
.ends
