// Written by gipicap nets: every driver and receiver of the short set on its net.
module nets_short (tie);
  input tie;
  wire c_dlclkp_4;
  sky130_fd_sc_hd__dlclkp_4 c_dlclkp_4_u0 (.GCLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u1 (.CLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u2 (.CLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u3 (.CLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u4 (.CLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u5 (.CLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u6 (.CLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u7 (.CLK(c_dlclkp_4));
  sky130_fd_sc_hd__dfrtp_1 c_dlclkp_4_u8 (.CLK(c_dlclkp_4));
endmodule
