gipicap verify {{cell}} {{arc}} {{corner}} side state {{state}}
* windows 7
* rise window 3 after related fall
* fall window 6 after related fall
* The stimulus is that of latch_open_low. The active-low gate is open from the start with the
* data pin low, and closes in window 1. The data pin rises in window 2 and the gate opens in
* window 3 (the output rises), closes in window 4, the data pin falls in window 5 and the gate
* opens in window 6 (the output falls). Every copy of the cell hangs on the same sources and
* drives its own load.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vgate {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd} {3*tw} {vdd} {3*tw+ramp_fall} 0 {4*tw} 0 {4*tw+ramp_fast} {vdd} {6*tw} {vdd} {6*tw+ramp_fall} 0)
vdata {{data}} 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_fast} {vdd} {5*tw} {vdd} {5*tw+ramp_fast} 0)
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
