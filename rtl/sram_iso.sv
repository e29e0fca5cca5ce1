// ------------------------------------------------------------------------------
// sram_iso.sv        output isolation bit on the always-on supply
// ------------------------------------------------------------------------------

module sram_iso (
    input  logic QIN,
    input  logic ISO,
    output logic Q
);

    assign Q = QIN & ~ISO;

endmodule
