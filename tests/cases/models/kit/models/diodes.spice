.subckt nokit_diode a c area=1
d1 a c nokit_junction area={area}
.ends nokit_diode
.model nokit_junction d is=1e-15
