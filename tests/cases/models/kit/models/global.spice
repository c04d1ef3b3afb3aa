.option scale=1.0u
.param nokit_lambda = 0.05
