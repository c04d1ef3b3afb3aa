.param nokit_vth0 = 0.55 nokit_kp = 1.5e-4
