gipicap device common_source {{device}}
* Common-source stage: the gate at V_G with an AC magnitude of 1, the source and body at
* ground, and the drain fed from the supply through R_D.
.lib {{models}} {{section}}
.temp {{temperature}}

vsupply dd 0 {{vdd}}
vgate g 0 dc {{v_g}} ac 1
vsource s 0 0
vbody b s 0
rdrain dd d {{r_d}}
{{instance}}

.control
set noaskquit
op
let v_g = v(g)
let v_d = v(d)
let i_d = -i(vsupply)
let g_m = {{g_m}}
echo "gipicap op v_g=$&v_g v_d=$&v_d i_d=$&i_d g_m=$&g_m"
ac lin 1 {{frequency}} {{frequency}}
let hertz = real(frequency)
let gain = mag(v(d))
let phase = 180 / pi * ph(v(d))
echo "gipicap ac frequency=$&hertz gain=$&gain phase=$&phase"
.endc
.end
