response branching tree with no capacitor at n1, a 10 ps and a 500 ps ramp
* The tree of branch_ramps.sp without c1, so that three resistors meet at a node that holds
* no charge. Plain R and C, so the deck loads no device models. Both ramps start at 20 ps and
* rise to 1.8 V; each copy of the tree has its own source.
.option trtol=1 reltol=1e-5

.subckt branch in d n1 n2 s1 n3 s2 s3
rd in d 1.5k
cd d 0 1.2f
r1 d n1 120
r2 n1 n2 250
c2 n2 0 1.8f
r3 n2 s1 80
cs1 s1 0 2.6f
r4 n2 n3 400
c3 n3 0 3.1f
r5 n3 s2 150
cs2 s2 0 2.9f
r6 n1 s3 60
cs3 s3 0 2.6f
.ends

vfast fast 0 pwl(0 0 20p 0 30p 1.8)
vslow slow 0 pwl(0 0 20p 0 520p 1.8)
xfast fast fd fn1 fn2 fs1 fn3 fs2 fs3 branch
xslow slow sd sn1 sn2 ss1 sn3 ss2 ss3 branch

.control
set noaskquit
tran 0.01p 800p 0 0.01p
meas tran fast_n1 when v(fn1)=0.9 rise=1
meas tran fast_s2 when v(fs2)=0.9 rise=1
meas tran fast_s3 when v(fs3)=0.9 rise=1
meas tran slow_n1 when v(sn1)=0.9 rise=1
meas tran slow_s2 when v(ss2)=0.9 rise=1
meas tran slow_s3 when v(ss3)=0.9 rise=1
echo "gipicap fast_n1=$&fast_n1"
echo "gipicap fast_s2=$&fast_s2"
echo "gipicap fast_s3=$&fast_s3"
echo "gipicap slow_n1=$&slow_n1"
echo "gipicap slow_s2=$&slow_s2"
echo "gipicap slow_s3=$&slow_s3"
.endc
.end
