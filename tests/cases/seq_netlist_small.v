// ------------------------------------------------------------------------------
// seq_netlist_small.v        toggle flip-flop for the netlist converter tests
// ------------------------------------------------------------------------------

module toggle(CLK, RST_N, EN, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input EN;
  wire EN;
  output Q;
  wire Q;
  wire [1:0] n;
  wire tie;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(EN),
    .B(Q),
    .Y(n[0])
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(n[0]),
    .Y(n[1])
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg (
    .CLK(CLK),
    .D(n[1]),
    .Q(Q),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(tie)
  );
endmodule
