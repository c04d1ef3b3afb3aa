.subckt nokit_mixed a b
r1 a b 1k
.ends
.include "loose_ends.spice"
