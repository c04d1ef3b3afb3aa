# Held levels of the other inputs of each receiver cell, while its own transistors load a net
# in verify's direct runs. Clocks rest low, clears and latch enables are inactive, and the
# enables of the enable flop and the clock gate are on, as in normal operation.

[sky130_fd_sc_hd__dfrtp_1]
CLK = 0
D = 0
RESET_B = 1

[sky130_fd_sc_hd__sdfxtp_4]
CLK = 0
D = 0
SCD = 0
SCE = 0

[sky130_fd_sc_hd__edfxtp_1]
CLK = 0
D = 0
DE = 1

[sky130_fd_sc_hd__dlxtn_2]
D = 0
GATE_N = 1

[sky130_fd_sc_hd__dlclkp_4]
CLK = 0
GATE = 1

[sky130_fd_sc_hd__dfxbp_2]
CLK = 0
D = 0
