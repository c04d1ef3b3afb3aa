gipicap {{cell}} {{arc}} {{corner}} side state {{state}}
{{provenance}}
* windows 5
* The active-low clear is held from the start and released in window 1. CLK rises in
* window 2 and captures D high, so Q is high. In window 3 CLK and D move to the side
* state, and in window 4 the clear falls (Q falls).
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
* trtol=1 and reltol=1e-5 keep the edges on fine steps, so the largest step can be 100 ps
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}
.param side_clk={{side_CLK}} side_d={{side_D}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_fast} {vdd} {3*tw} {vdd} {3*tw+ramp_fast} {side_clk})
vd d 0 pwl(0 {vdd} {3*tw} {vdd} {3*tw+ramp_fast} {side_d})
vrn rn 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd} {4*tw} {vdd} {4*tw+ramp_fall} 0)
{{instance}}
cload q 0 {cload}

.control
set noaskquit
{{points}}
.endc
.end
