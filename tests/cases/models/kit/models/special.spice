.subckt nokit_special d g s b
m1 d g s b nokit_nmos_model w=2 l=1
.ends nokit_special
