gipicap verify {{cell}} {{arc}} {{corner}} side state {{state}}
* windows 5
* fall window 4 after related fall
* The stimulus is that of flop_clear. The active-low clear is held from the start and
* released in window 1. CLK rises in window 2 and captures D high, so the output is high.
* In window 3 CLK and D move to the side state, and in window 4 the clear falls (the
* output falls). Every copy of the cell hangs on the same sources and drives its own load.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}
.param side_clk={{side_CLK}} side_d={{side_D}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_fast} {vdd} {3*tw} {vdd} {3*tw+ramp_fast} {side_clk})
vd d 0 pwl(0 {vdd} {3*tw} {vdd} {3*tw+ramp_fast} {side_d})
vrn {{related}} 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd} {4*tw} {vdd} {4*tw+ramp_fall} 0)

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
