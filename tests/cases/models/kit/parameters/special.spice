.param nokit_special_mult = 1.0
