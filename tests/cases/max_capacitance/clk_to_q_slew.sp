dfrtp_1 CLK->Q output slew at the written max_capacitance
* Same stimulus as decks/flop_clk_to_q.sp at one point, with a 1 ps largest step, so that
* the slew that sets max_capacitance is simulated apart from the characterisation decks.
.lib {{models}} tt
.include {{netlist}}
.temp {{temperature}}
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} ramp_rise={{ramp_rise}} ramp_fall={{ramp_fall}} ramp_fast={{ramp_fast}} tw={{tw}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 {2*tw} 0 {2*tw+ramp_rise} {vdd} {4*tw} {vdd} {4*tw+ramp_fall} 0 {5*tw} 0 {5*tw+ramp_rise} {vdd})
vd d 0 pwl(0 {vdd} {3*tw} {vdd} {3*tw+ramp_fast} 0)
vrn rn 0 pwl(0 0 {tw} 0 {tw+ramp_fast} {vdd})
x1 clk d rn vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
cload q 0 {{cload}}

.control
set noaskquit
tran 1p {{stop}}
meas tran rise_transition trig v(q) val={{slew_low_rise}} rise=1 targ v(q) val={{slew_high_rise}} rise=1
meas tran fall_transition trig v(q) val={{slew_high_fall}} fall=1 targ v(q) val={{slew_low_fall}} fall=1
echo "gipicap rise_transition=$&rise_transition"
echo "gipicap fall_transition=$&fall_transition"
.endc
.end
