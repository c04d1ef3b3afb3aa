gipicap device playback {{device}}
* Level-1 card of the fit, run in diode mode at the top of the window. W = L, so KP is
* the fitted k, and TNOM is the run temperature, so KP and VTO are used unchanged.
.temp {{temperature}}
{{card}}

vsource s 0 {{rail}}
vbody b s 0
vdrain d s {{v_ds}}
egate g s d s 1
mfit d g s b fit w=1u l=1u

.control
set noaskquit
op
let v_gs = abs(v(g) - v(s))
let v_ds = abs(v(d) - v(s))
let i_d = abs(i(vdrain))
echo "gipicap playback v_gs=$&v_gs v_ds=$&v_ds i_d=$&i_d"
.endc
.end
