driver_slew sky130_fd_sc_hd__dfrtp_1 Q edges tt_025C_1v80
* Same stimulus as decks/flop_clk_to_q.sp at one point: CLK table slew 0.0531329 ns,
* 65.9 fF on Q. Ramps are 0-100 % times, the table slew over the 20/80 span of 0.6.
* The window is 1.5 ns + 25 ns/pF * 65.9 fF + twice the CLK ramp, as in the cell TOML.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option trtol=1 reltol=1e-5
.param vdd=1.8 ramp_rise=88.5548p ramp_fall=88.5548p ramp_fast=16.6667p tw=3.32461n cload=65.9f

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_rise} {vdd} {4*tw} {vdd} {4*tw+ramp_fall} 0 {5*tw} 0 {5*tw+ramp_rise} {vdd})
vd d 0 pwl(0 {vdd} {3*tw} {vdd} {3*tw+ramp_fast} 0)
vrn rn 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd})
x1 clk d rn vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
cload q 0 {cload}

.control
set noaskquit
tran 100p 19.9477n

* Q rise after the first capture
meas tran rise_t20 trig v(clk) val=0.9 rise=1 targ v(q) val=0.36 rise=1
meas tran rise_t50 trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
meas tran rise_t80 trig v(clk) val=0.9 rise=1 targ v(q) val=1.44 rise=1

* Q fall after the second capture
meas tran fall_t20 trig v(clk) val=0.9 rise=2 targ v(q) val=1.44 fall=1
meas tran fall_t50 trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1
meas tran fall_t80 trig v(clk) val=0.9 rise=2 targ v(q) val=0.36 fall=1

echo "driver_slew rise_t20=$&rise_t20"
echo "driver_slew rise_t50=$&rise_t50"
echo "driver_slew rise_t80=$&rise_t80"
echo "driver_slew fall_t20=$&fall_t20"
echo "driver_slew fall_t50=$&fall_t50"
echo "driver_slew fall_t80=$&fall_t80"
.endc
.end
