// One-flop design for constraint lookup

module flop_design (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(CLK), .D(D), .Q(Q));
endmodule
