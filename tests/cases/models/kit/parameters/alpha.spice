* parameters of section alpha
.param
+ nokit_vth0 = 0.45
* a comment inside a continued statement
+ nokit_kp = 2e-4
