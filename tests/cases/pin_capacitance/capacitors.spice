* pin capacitance stand-in cells
* The inputs are plain capacitors, so their charge over swing is known from their values. The
* swapped cell lists its inputs in the other order and carries the larger capacitor on A.

.subckt capacitors A B VGND VNB VPB VPWR Y
ca A VGND 2f
cb B VGND 5f
ry Y VGND 10k
.ends

.subckt capacitors_swapped B A VGND VNB VPB VPWR Y
ca A VGND 5f
cb B VGND 2f
ry Y VGND 10k
.ends
