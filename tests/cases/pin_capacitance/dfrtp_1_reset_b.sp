dfrtp_1 RESET_B charge over swing, simulated apart from the pin capacitance deck
* RESET_B follows the given waveform with CLK high and D low. The charge that its source
* delivers over the measured rise and fall is found with ngspice's own integral of the
* source current, from each edge to 1.5 ns after its ramp.
.lib {{models}} tt
.include {{netlist}}
.temp {{temperature}}
.option trtol=1 reltol=1e-5
.param vdd={{vdd}}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vclk clk 0 {vdd}
vd d 0 0
vrn rn 0 pwl({{waveform}})
x1 clk d rn vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.control
set noaskquit
tran 1p {{stop}}
meas tran rise_charge integ i(vrn) from={{rise_from}} to={{rise_to}}
meas tran fall_charge integ i(vrn) from={{fall_from}} to={{fall_to}}
echo "gipicap rise_charge=$&rise_charge"
echo "gipicap fall_charge=$&fall_charge"
.endc
.end
