dfrtp_1 CLK->Q waveform for the check of the committed crossing tables
* Same stimulus as decks/flop_clk_to_q.sp at one point, with a 1 ps largest step, and the
* waveforms written out so that the test finds the crossings itself.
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
set wr_singlescale
tran 1p {{stop}}
wrdata waveform.txt v(clk) v(q)
.endc
.end
