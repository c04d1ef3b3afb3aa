gipicap verify {{cell}} {{arc}} {{corner}} side state {{state}}
* windows 6
* rise window 2 after related rise
* fall window 5 after related rise
* The stimulus is that of flop_clk_to_q. The active-low clear is held from the start and
* released in window 1, so Q starts low. CLK rises in window 2 and captures D high (Q rises),
* D falls in window 3, CLK falls in window 4 and rises in window 5 to capture D low (Q falls).
* Every copy of the cell hangs on the same sources and drives its own load.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_rise} {vdd} {4*tw} {vdd} {4*tw+ramp_fall} 0 {5*tw} 0 {5*tw+ramp_rise} {vdd})
vd d 0 pwl(0 {vdd} {3*tw} {vdd} {3*tw+ramp_fast} 0)
vrn rn 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd})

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
