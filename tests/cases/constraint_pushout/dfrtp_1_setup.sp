constraint_pushout dfrtp_1 setup of D rising against CLK rising
* RESET_B is released 3 ns before CLK rises so that Q starts low, then held high.
* setup is the time from the D 50 % crossing to the CLK 50 % crossing.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option trtol=1 reltol=1e-5
.param vdd=1.8 clk_ramp=88.5548p d_ramp=88.5548p setup=2n cload=3.5228f
.param clk_start=4n high=5n

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {clk_start} 0 {clk_start+clk_ramp} {vdd} {clk_start+high} {vdd} {clk_start+high+clk_ramp} 0)
vd d 0 pwl(0 0 {clk_start+clk_ramp/2-setup-d_ramp/2} 0 {clk_start+clk_ramp/2-setup+d_ramp/2} {vdd})
vrn rn 0 pwl(0 0 1n 0 {1n+d_ramp} {vdd})
x1 clk d rn vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
cload q 0 {cload}
.end
