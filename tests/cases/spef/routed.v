module spef_routed (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;

  sky130_fd_sc_hd__dfrtp_1 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
  sky130_fd_sc_hd__dfrtp_1 capture_a (.CLK(clk), .D(q), .RESET_B(rst_n));
  sky130_fd_sc_hd__dfxbp_2 capture_b (.CLK(clk), .D(q));
  sky130_fd_sc_hd__sdfxtp_4 capture_c (.CLK(clk), .SCD(q));
endmodule
