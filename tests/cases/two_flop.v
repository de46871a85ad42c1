// Two sky130_fd_sc_hd__dfxtp_1 on one clock: ff1's Q drives ff2's D. Written here for tests/test_sta_path.py.
module two_flop (clk, d, q);
  input clk, d;
  output q;
  wire n1;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(d), .Q(n1));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n1), .Q(q));
endmodule
