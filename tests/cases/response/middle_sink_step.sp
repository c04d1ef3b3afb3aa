response middle-sink tree, step through the driver resistance
* Plain R and C, so the deck loads no device models. The step is a 0.01 ps edge at 10 ps;
* each delay is timed from the edge's midpoint, 10.005 ps.
.option trtol=1 reltol=1e-5

vin in 0 pwl(0 0 10p 0 10.01p 1.8)
rd in n1 1k
rseg1 n1 n2 500
rseg2 n2 n3 500
cn1 n1 0 20f
cn2 n2 0 20f
cn3 n3 0 20f

.control
set noaskquit
tran 0.001p 300p 0 0.005p
meas tran cross_n1 when v(n1)=0.9 rise=1
meas tran cross_n2 when v(n2)=0.9 rise=1
meas tran cross_n3 when v(n3)=0.9 rise=1
let delay_n1 = cross_n1 - 10.005p
let delay_n2 = cross_n2 - 10.005p
let delay_n3 = cross_n3 - 10.005p
echo "gipicap delay_n1=$&delay_n1"
echo "gipicap delay_n2=$&delay_n2"
echo "gipicap delay_n3=$&delay_n3"
.endc
.end
