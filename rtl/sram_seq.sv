// ------------------------------------------------------------------------------
// sram_seq.sv        power-down sequencer of the SRAM periphery
// ------------------------------------------------------------------------------

module sram_seq (
    input  logic CLK,
    input  logic PD,
    input  logic RST_N,
    output logic CKEN,
    output logic READY,
    output logic CLAMP,
    output logic ISO,
    output logic SLEEP0,
    output logic SLEEP1
);

    typedef enum logic [2:0] {
        RUNNING  = 3'd0,
        STOPPED  = 3'd1,
        CLAMPED  = 3'd2,
        PARKED   = 3'd3,
        RAMPING  = 3'd4
    } state_t;

    state_t state, state_next;
    logic   reset_meta, reset_n;

    // ==== Reset synchronizer ===================================================
    // Assertion is asynchronous and release waits two edges, so the first edge
    // that can sample PD low never races the end of reset.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // ==== Order of power-down and release ======================================
    // Once started, each order runs to its end whatever PD does.
    always_comb begin
        state_next = state;
        case (state)
            RUNNING: if (PD) state_next = STOPPED;
            STOPPED:         state_next = CLAMPED;
            CLAMPED:         state_next = PARKED;
            PARKED:  if (!PD) state_next = RAMPING;
            RAMPING:         state_next = RUNNING;
            default:         state_next = PARKED;
        endcase
    end

    // ==== State and output registers ===========================================
    // Outputs are decoded from the next state and registered, so every one of
    // them comes straight from a flip-flop and cannot glitch.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state  <= PARKED;
            CKEN   <= 1'b0;
            READY  <= 1'b0;
            CLAMP  <= 1'b1;
            ISO    <= 1'b1;
            SLEEP0 <= 1'b1;
            SLEEP1 <= 1'b1;
        end else begin
            state  <= state_next;
            CKEN   <= (state_next == RUNNING);
            READY  <= (state_next == RUNNING);
            CLAMP  <= (state_next != RUNNING) && (state_next != STOPPED);
            ISO    <= (state_next != RUNNING) && (state_next != STOPPED);
            SLEEP0 <= (state_next == PARKED);
            SLEEP1 <= (state_next == PARKED) || (state_next == RAMPING);
        end
    end

endmodule
