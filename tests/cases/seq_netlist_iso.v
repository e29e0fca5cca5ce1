// ------------------------------------------------------------------------------
// seq_netlist_iso.v        isolation bit with ports in Yosys order
// ------------------------------------------------------------------------------

module sram_iso(Q, ISO, QIN);
  output Q;
  wire Q;
  input ISO;
  wire ISO;
  input QIN;
  wire QIN;
  sky130_fd_sc_hd__nor2b_1 _0_ (
    .A(ISO),
    .B_N(QIN),
    .Y(Q)
  );
endmodule
