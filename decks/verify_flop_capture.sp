gipicap verify {{cell}} {{arc}} {{corner}} side state {{state}}
* windows 7
* rise window 4 after related rise
* fall window 6 after related rise
* The stimulus is that of flop_capture. CLK captures the data pin low in window 1, the data
* pin rises in window 3 and CLK captures it in window 4, then the data pin falls in window 5
* and CLK captures it in window 6. The other inputs hold their side levels. Every copy of the
* cell hangs on the same sources and drives its own load.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclock {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd} {2*tw} {vdd} {2*tw+ramp_fast} 0 {4*tw} 0 {4*tw+ramp_rise} {vdd} {5*tw} {vdd} {5*tw+ramp_fall} 0 {6*tw} 0 {6*tw+ramp_rise} {vdd})
vdata {{data}} 0 pwl(0 0 {3*tw} 0 {3*tw+ramp_fast} {vdd} {5*tw} {vdd} {5*tw+ramp_fast} 0)
{{sources}}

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
