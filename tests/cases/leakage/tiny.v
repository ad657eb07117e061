/* Hand-made netlist for the leakage test */
module tiny(CLK, D, Q);
  input CLK;
  input D;
  output Q;
  wire n1, n2, n3;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(CLK),
    .Y(n1)
  );
  sky130_fd_sc_hd__dfrtn_1 \stage[0]$_DFF_NN0_  (
    .CLK_N(n1),
    .D(D),
    .Q(n2),
    .RESET_B(1'b1)
  );
  sky130_fd_sc_hd__dfrtn_1 stage_1 (.CLK_N(n1), .D(n2), .Q(n3), .RESET_B(1'b1));
  sky130_fd_sc_hd__dfrtn_1 stage_2 (.CLK_N(n1), .D(n3), .Q(Q), .RESET_B(1'b1));
  // A commented-out instance is not counted
  // sky130_fd_sc_hd__inv_1 spare (.A(1'b0), .Y());
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(Q),
    .Y()
  );
endmodule
