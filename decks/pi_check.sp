gipicap pi model check {{net}}
* The tree and its pi model are plain R and C, so the deck loads no device models.
.option trtol=1 reltol=1e-5

vin in 0 pwl(0 0 {{ramp}} {{vdd}})

* whole tree, t0 at the driver
rdtree in t0 {{r_driver}}
{{tree}}

* pi model, p1 at the driver
rdpi in p1 {{r_driver}}
{{pi}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}
meas tran tree_cross when v(t0)={{half}} rise=1
meas tran pi_cross when v(p1)={{half}} rise=1
let tree_delay = tree_cross - {{midpoint}}
let pi_delay = pi_cross - {{midpoint}}
echo "gipicap tree_delay=$&tree_delay"
echo "gipicap pi_delay=$&pi_delay"
.endc
.end
