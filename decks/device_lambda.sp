gipicap device lambda {{device}}
* Points Q and Q' of the output characteristic: one gate voltage, two drain voltages.
* The source sits on its rail and the body on the source; gate and drain are set
* from the source, negative for a p-channel device.
.lib {{models}} {{section}}
.temp {{temperature}}

vsource s 0 {{rail}}
vbody b s 0
vgate g s {{v_gs}}
vdrain d s {{v_ds}}
{{instance}}

.control
set noaskquit
op
let v_ds = abs(v(d) - v(s))
let i_d = abs(i(vdrain))
echo "gipicap lambda v_ds=$&v_ds i_d=$&i_d"
alter vdrain dc={{v_ds2}}
op
let v_ds = abs(v(d) - v(s))
let i_d = abs(i(vdrain))
echo "gipicap lambda v_ds=$&v_ds i_d=$&i_d"
.endc
.end
