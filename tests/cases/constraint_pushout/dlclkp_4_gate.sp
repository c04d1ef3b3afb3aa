constraint_pushout dlclkp_4 GATE against CLK rising
* gate_on and gate_off place the GATE 50 % rise and fall crossings relative to the CLK
* 50 % rise crossing; a gate_off of 1 s keeps GATE high for the whole run.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option trtol=1 reltol=1e-5
.param vdd=1.8 clk_ramp=88.5548p gate_ramp=88.5548p gate_on=-2n gate_off=1 cload=0.5f
.param clk_start=3n high=5n

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {clk_start} 0 {clk_start+clk_ramp} {vdd} {clk_start+high} {vdd} {clk_start+high+clk_ramp} 0)
vgate gate 0 pwl(0 0 {clk_start+clk_ramp/2+gate_on-gate_ramp/2} 0 {clk_start+clk_ramp/2+gate_on+gate_ramp/2} {vdd}
+ {clk_start+clk_ramp/2+gate_off-gate_ramp/2} {vdd} {clk_start+clk_ramp/2+gate_off+gate_ramp/2} 0)
x1 clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_4
cload gclk 0 {cload}
.end
