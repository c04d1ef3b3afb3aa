module receiver_pins_top (in, out1, out2);
  input in;
  output out1;
  output out2;

  wire fanout_net;

  rps_buf driver (.A(in), .Y(fanout_net));
  rps_buf receiver1 (.A(fanout_net), .Y(out1));
  rps_buf receiver2 (.A(fanout_net), .Y(out2));
endmodule
