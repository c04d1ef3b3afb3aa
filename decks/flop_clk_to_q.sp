gipicap {{cell}} {{arc}} {{corner}} side state {{state}}
{{provenance}}
* windows 6
* Each window holds one event. The active-low clear is held from the start and released
* in window 1, so Q starts low. CLK rises in window 2 and captures D high (Q rises), D
* falls in window 3, CLK falls in window 4 and rises in window 5 to capture D low (Q falls).
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
* trtol=1 and reltol=1e-5 keep the edges on fine steps, so the largest step can be 100 ps
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_rise} {vdd} {4*tw} {vdd} {4*tw+ramp_fall} 0 {5*tw} 0 {5*tw+ramp_rise} {vdd})
vd d 0 pwl(0 {vdd} {3*tw} {vdd} {3*tw+ramp_fast} 0)
vrn rn 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd})
{{instance}}
cload q 0 {cload}

.control
set noaskquit
{{points}}
.endc
.end
