.subckt nokit_nfet d g s b w=1 l=1
m1 d g s b nokit_nmos_model w={w} l={l}
.ends nokit_nfet

.subckt nokit_pfet_iso d g s b w=1 l=1
m1 d g s b nokit_pmos_model w={w} l={l}
x1 b s nokit_diode area=1
.ends nokit_pfet_iso

.model nokit_nmos_model.1 nmos level=1 vto={nokit_vth0} kp={nokit_kp} lambda={nokit_lambda}
.model nokit_pmos_model.1 pmos level=1 vto={-nokit_vth0} kp={nokit_kp} lambda={nokit_lambda}
.model nokit_plain_model.1 nmos level=1 vto=0.4 kp=1e-4
