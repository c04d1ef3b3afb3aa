* stand-in cell netlist
.subckt nokit_inv a y vdd vss
xn y a vss vss nokit_nfet w=1 l=0.15
xp y a vdd vdd nokit_pfet_iso w=2 l=0.15
.ends

.subckt nokit_buf a y vdd vss
x1 a mid vdd vss nokit_inv
x2 mid y vdd vss nokit_inv
.ends

.subckt nokit_pass a y g vss
xs a g y vss nokit_special
.ends
