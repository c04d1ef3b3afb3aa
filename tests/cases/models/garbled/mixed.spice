.subckt nokit_mixed a b
r1 a b 1k
.ends
.include "mixed_inner.spice"
