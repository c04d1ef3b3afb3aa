receiver_charge dfrtp_1 CLK charge from a ramp, directly and through a resistor
* CLK rises in windows 1 and 3 and falls in windows 2 and 4 while D and RESET_B hold their
* levels. Only the second rise and fall are measured: the first pair leaves the flop's
* internal state where those levels keep it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option trtol=1 reltol=1e-5
.param vdd=1.8 ramp=125p tw=1.75n level_d=0 level_rn=1.8 rdrive=500 cpin=1.3312f

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vd d 0 {level_d}
vrn rn 0 {level_rn}
vramp ramp 0 pwl(0 0 {tw} 0 {tw+ramp} {vdd} {2*tw} {vdd} {2*tw+ramp} 0 {3*tw} 0 {3*tw+ramp} {vdd} {4*tw} {vdd} {4*tw+ramp} 0)

* pin on the ramp
vclk ramp clk 0
x1 clk d rn vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

* lumped control on the ramp
vcap ramp cap 0
ccap cap 0 {cpin}

* pin through rdrive
vclk_far ramp drive 0
rclk_far drive clk_far {rdrive}
x2 clk_far d rn vgnd vgnd vpwr vpwr q_far sky130_fd_sc_hd__dfrtp_1

* lumped control through rdrive
vcap_far ramp drive_cap 0
rcap_far drive_cap cap_far {rdrive}
ccap_far cap_far 0 {cpin}

* Charge meters. Each ammeter's current runs from ramp into its load, so it charges a 1 F
* capacitor without a sign change and the capacitor's voltage is the charge in coulombs.
* Integrating inside the transient follows the simulator's own steps. The 1e9 ohm resistors
* only give the nodes a DC path.
bmeter_clk 0 charge_clk i=i(vclk)
cmeter_clk charge_clk 0 1
rmeter_clk charge_clk 0 1e9
bmeter_cap 0 charge_cap i=i(vcap)
cmeter_cap charge_cap 0 1
rmeter_cap charge_cap 0 1e9
bmeter_clk_far 0 charge_clk_far i=i(vclk_far)
cmeter_clk_far charge_clk_far 0 1
rmeter_clk_far charge_clk_far 0 1e9
bmeter_cap_far 0 charge_cap_far i=i(vcap_far)
cmeter_cap_far charge_cap_far 0 1
rmeter_cap_far charge_cap_far 0 1e9

.control
set noaskquit
{{points}}
.endc
.end
