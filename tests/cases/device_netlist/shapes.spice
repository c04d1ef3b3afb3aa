* Made-up cells: an output on the source side, continuation lines, and a device between two outputs.

* X0 has Y on its source, X1 on its drain; X2 and X3 only see Y on their gates.
.subckt source_on_output A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_1# Y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_1# Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.SUBCKT continued A VGND VNB VPB VPWR Y
+ Z
X0 Y A VPWR VPB
* a comment line inside a continued device
+ sky130_fd_pr__pfet_01v8_hvt w = 1e+06u
+ l=150000u m=2
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3
X2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A Z VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ENDS
