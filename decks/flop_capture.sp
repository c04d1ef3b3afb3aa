gipicap {{cell}} {{arc}} {{corner}} side state {{state}}
{{provenance}}
* windows 7
* rise window 4
* fall window 6
* CLK captures the data pin low in window 1, so the flop starts from a known state without
* a reset. The data pin rises in window 3 and CLK captures it in window 4, then the data pin
* falls in window 5 and CLK captures it in window 6. The other inputs hold their side levels.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
* trtol=1 and reltol=1e-5 keep the edges on fine steps, so the largest step can be 100 ps
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclock {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd} {2*tw} {vdd} {2*tw+ramp_fast} 0 {4*tw} 0 {4*tw+ramp_rise} {vdd} {5*tw} {vdd} {5*tw+ramp_fall} 0 {6*tw} 0 {6*tw+ramp_rise} {vdd})
vdata {{data}} 0 pwl(0 0 {3*tw} 0 {3*tw+ramp_fast} {vdd} {5*tw} {vdd} {5*tw+ramp_fast} 0)
{{sources}}
{{instance}}
cload {{out}} 0 {cload}

.control
set noaskquit
{{points}}
.endc
.end
