gipicap {{cell}} {{arc}} {{corner}} side state {{state}}
{{provenance}}
* windows 3
* rise window 1
* fall window 2
* The related pin rises in window 1 and falls in window 2 while the side pins hold their
* levels, so a positive-unate output follows it.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
* trtol=1 and reltol=1e-5 keep the edges on fine steps, so the largest step can be 100 ps
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vinput {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_rise} {vdd} {2*tw} {vdd} {2*tw+ramp_fall} 0)
* side pins are not driven
{{instance}}
cload {{out}} 0 {cload}

.control
set noaskquit
{{points}}
.endc
.end
