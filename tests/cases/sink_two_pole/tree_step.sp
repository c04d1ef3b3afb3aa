sink_two_pole step into the three-node tree, sink n2
* The tree is plain R and C, so the deck loads no device models.
.option trtol=1 reltol=1e-5

vin in 0 pwl(0 0 10p 0 10.01p 1)
rd in n1 1k
rseg1 n1 n2 500
rseg2 n2 n3 500
cn1 n1 0 20f
cn2 n2 0 20f
cn3 n3 0 20f

.control
set noaskquit
tran 0.001p 300p 0 0.005p
meas tran delay_n2 trig v(in) val=0.5 rise=1 targ v(n2) val=0.5 rise=1
meas tran final_n2 find v(n2) at=300p
echo "sink_two_pole delay_n2=$&delay_n2"
echo "sink_two_pole final_n2=$&final_n2"
.endc
.end
