gipicap {{cell}} {{arc}} {{corner}} side state {{state}}
{{provenance}}
* windows 3
* rise window 1
* fall window 2
* GATE is high from the start, so the latch, open while CLK is low, holds a high enable
* when CLK rises in window 1 (GCLK rises). Halfway through the high phase GATE moves to its
* side level, and CLK falls in window 2 (GCLK falls, while a low GATE enters the latch).
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
* trtol=1 and reltol=1e-5 keep the edges on fine steps, so the largest step can be 100 ps
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclock {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_rise} {vdd} {2*tw} {vdd} {2*tw+ramp_fall} 0)
vgate gate 0 pwl(0 {vdd} {1.5*tw} {vdd} {1.5*tw+ramp_fast} {{side_GATE}})
{{instance}}
cload {{out}} 0 {cload}

.control
set noaskquit
{{points}}
.endc
.end
