gipicap verify {{cell}} {{arc}} {{corner}} side state {{state}}
* windows 3
* rise window 1 after related rise
* fall window 2 after related fall
* The stimulus is that of clock_gate. GATE is high from the start, so the latch, open while
* CLK is low, holds a high enable when CLK rises in window 1 (GCLK rises). Halfway through the
* high phase GATE moves to its side level, and CLK falls in window 2 (GCLK falls). Every copy
* of the cell hangs on the same sources and drives its own load.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclock {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_rise} {vdd} {2*tw} {vdd} {2*tw+ramp_fall} 0)
vgate gate 0 pwl(0 {vdd} {1.5*tw} {vdd} {1.5*tw+ramp_fast} {{side_GATE}})

{{copies}}
.control
set noaskquit
save {{saved}}
* Copies in one transient share its time steps, of at most 10 ps. Going from eight copies a deck
* to two moved a delay by up to 0.09 ps, a slew by up to 0.19 ps and an equal-delay load by up
* to 0.30 %, so a figure within 0.5 % of its bound is judged again on its tree alone.
tran 10p {{stop}} 0 10p
{{measures}}
.endc
.end
