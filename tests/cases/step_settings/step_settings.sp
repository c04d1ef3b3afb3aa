step settings {{cell}} clk to q {{corner}} setting {{setting}}
* windows 6
* The clear is held from the start and released in window 1, so Q starts low. CLK rises in
* window 2 and captures D high (Q rises), D falls in window 3, CLK falls in window 4 and rises
* in window 5 to capture D low (Q falls).
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}
.param vdd={{vdd}} {{params}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_rise} {vdd} {4*tw} {vdd} {4*tw+ramp_fall} 0 {5*tw} 0 {5*tw+ramp_rise} {vdd})
vd d 0 pwl(0 {vdd} {3*tw} {vdd} {3*tw+ramp_fast} 0)
vrn rn 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd})
x1 clk d rn vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {cload}

.control
set noaskquit
{{points}}
.endc
.end
