gipicap {{cell}} {{arc}} {{corner}} side state {{state}}
{{provenance}}
* windows 7
* rise window 3
* fall window 6
* The active-low gate is open from the start with the data pin low, and closes in window 1.
* The data pin rises in window 2 and the gate opens in window 3 (the output rises), closes
* in window 4, the data pin falls in window 5 and the gate opens in window 6 (the output falls).
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
* trtol=1 and reltol=1e-5 keep the edges on fine steps, so the largest step can be 100 ps
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vgate {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd} {3*tw} {vdd} {3*tw+ramp_fall} 0 {4*tw} 0 {4*tw+ramp_fast} {vdd} {6*tw} {vdd} {6*tw+ramp_fall} 0)
vdata {{data}} 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_fast} {vdd} {5*tw} {vdd} {5*tw+ramp_fast} 0)
{{sources}}
{{instance}}
cload {{out}} 0 {cload}

.control
set noaskquit
{{points}}
.endc
.end
