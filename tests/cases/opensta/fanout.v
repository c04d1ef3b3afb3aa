// copied from tests/cases/spef/fanout.v
module spef_fanout (clk, reset_b, d, q2, q3);
  input clk;
  input reset_b;
  input d;
  output q2;
  output q3;

  wire fanout;

  sky130_fd_sc_hd__dfrtp_1 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(fanout));
  sky130_fd_sc_hd__dfrtp_1 u2 (.CLK(clk), .D(fanout), .RESET_B(reset_b), .Q(q2));
  sky130_fd_sc_hd__dfrtp_1 u3 (.CLK(clk), .D(fanout), .RESET_B(reset_b), .Q(q3));
endmodule
