Fitted Thevenin driver into a pi model
* The ramp of the Ceff fit behind its resistance drives C1, R and C2; the driving point's half
* crossing is printed for the check of Gipicap's driver-pin delay.
.param vdd=1
vramp source 0 pwl(0 0 {{t0}} 0 {{t1}} {vdd})
rdriver source near {{r_driver}}
c1 near 0 {{c1}}
rpi near far {{r_pi}}
c2 far 0 {{c2}}

.control
set noaskquit
tran {{step}} {{stop}}
meas tran half when v(near)={{half}} rise=1
echo "gipicap half=$&half"
.endc
.end
