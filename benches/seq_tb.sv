// ------------------------------------------------------------------------------
// seq_tb.sv        self-checking testbench of the power-down sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_tb;

`ifdef NETLIST
    localparam string VIEW = "netlist";
`else
    localparam string VIEW = "rtl";
`endif

    localparam int RANDOM_CYCLES = 4000;
    localparam int REPORT_LIMIT  = 20;

    logic CLK   = 1'b0;
    logic PD    = 1'b0;
    logic RST_N = 1'b1;

    wire  CKEN, READY, CLAMP, ISO, SLEEP0, SLEEP1;

    sram_seq dut (
        .CLK    (CLK),
        .PD     (PD),
        .RST_N  (RST_N),
        .CKEN   (CKEN),
        .READY  (READY),
        .CLAMP  (CLAMP),
        .ISO    (ISO),
        .SLEEP0 (SLEEP0),
        .SLEEP1 (SLEEP1)
    );

    // ==== Clock ===============================================================
    // Rising edges at 5, 15, 25 ns and so on. Stimulus moves at 5.5 ns after
    // a rising edge and outputs are checked at 4 ns and 9.5 ns after it.
    always #5.0 CLK = ~CLK;

    // ==== Reference model =====================================================
    typedef enum {
        MODEL_ACTIVE,
        MODEL_STOPPING,
        MODEL_CLAMPING,
        MODEL_PARKED,
        MODEL_WAKING
    } phase_t;

    phase_t phase      = MODEL_PARKED;
    int     sync_edges = 0;
    bit     reset_seen = 1'b0;

    int     failures = 0;
    int     unknowns = 0;
    int     checks   = 0;
    int     parks    = 0;
    int     wakes    = 0;
    int     resets_by_phase [5];
    string  phase_names [5] = '{"active", "stopping", "clamping", "parked", "waking"};

    logic   expect_cken,   expect_ready;
    logic   expect_clamp,  expect_iso;
    logic   expect_sleep0, expect_sleep1;

    task model_park();
        phase         = MODEL_PARKED;
        sync_edges    = 0;
        expect_cken   = 1'b0;
        expect_ready  = 1'b0;
        expect_clamp  = 1'b1;
        expect_iso    = 1'b1;
        expect_sleep0 = 1'b1;
        expect_sleep1 = 1'b1;
    endtask

    // Assertion takes effect at once, between edges too
    always @(negedge RST_N) begin
        reset_seen = 1'b1;
        if (sync_edges >= 2)
            resets_by_phase[phase]++;
        model_park();
    end

    // Release waits for two edges, so the third edge after RST_N rises is the
    // first that can act on PD.
    always @(posedge CLK) begin
        if (RST_N !== 1'b1) begin
            model_park();
        end else if (sync_edges < 2) begin
            sync_edges++;
        end else begin
            case (phase)
                MODEL_ACTIVE: if (PD) begin
                    expect_cken  = 1'b0;
                    expect_ready = 1'b0;
                    phase        = MODEL_STOPPING;
                end
                MODEL_STOPPING: begin
                    expect_clamp = 1'b1;
                    expect_iso   = 1'b1;
                    phase        = MODEL_CLAMPING;
                end
                MODEL_CLAMPING: begin
                    expect_sleep0 = 1'b1;
                    expect_sleep1 = 1'b1;
                    phase         = MODEL_PARKED;
                    parks++;
                end
                MODEL_PARKED: if (!PD) begin
                    expect_sleep0 = 1'b0;
                    phase         = MODEL_WAKING;
                end
                MODEL_WAKING: begin
                    expect_sleep1 = 1'b0;
                    expect_clamp  = 1'b0;
                    expect_iso    = 1'b0;
                    expect_cken   = 1'b1;
                    expect_ready  = 1'b1;
                    phase         = MODEL_ACTIVE;
                    wakes++;
                end
            endcase
        end
    end

    // ==== Checks ==============================================================
    task check_output(input string name, input logic actual, input logic expected);
        if (actual !== 1'b0 && actual !== 1'b1)
            unknowns++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("%0.1f ns: %s is %b, expected %b (phase %s)",
                         $realtime, name, actual, expected, phase_names[phase]);
        end
    endtask

    task check_outputs();
        if (!reset_seen)
            return;
        checks++;
        check_output("CKEN",   CKEN,   expect_cken);
        check_output("READY",  READY,  expect_ready);
        check_output("CLAMP",  CLAMP,  expect_clamp);
        check_output("ISO",    ISO,    expect_iso);
        check_output("SLEEP0", SLEEP0, expect_sleep0);
        check_output("SLEEP1", SLEEP1, expect_sleep1);
    endtask

    initial forever begin
        @(posedge CLK);
        #4.0 check_outputs();
        #5.5 check_outputs();
    end

    // ==== Stimulus helpers ====================================================
    // Every helper starts and ends 5.5 ns after a rising edge.
    task hold_pd(input logic value, input int count);
        PD = value;
        repeat (count) begin
            @(posedge CLK);
            #5.5;
        end
    endtask

    // Asserts RST_N the given time after the current point, holds it for the
    // given edges and releases it mid-cycle, clear of any rising edge. The
    // delay must lie in 0.1 to 1.5 ns (late in this cycle) or 4.6 to 6.0 ns
    // (early in the next). A check then follows at least 2.5 ns later, after
    // the two unit delays of the netlist's reset path.
    task pulse_reset(input real delay, input int low_edges, input logic pd_at_release);
        #(delay) RST_N = 1'b0;
        repeat (low_edges) @(posedge CLK);
        #5.5;
        PD = pd_at_release;
        #0.5 RST_N = 1'b1;
        @(posedge CLK);
        #5.5;
    endtask

    // Park from running, then wake
    task park_and_wake();
        hold_pd(1'b1, 5);
        hold_pd(1'b0, 5);
    endtask

    // ==== Directed cases ======================================================
    task directed();

        // Reset while parked, released with PD high, then woken
        hold_pd(1'b1, 5);
        pulse_reset(1.0, 3, 1'b1);
        hold_pd(1'b1, 4);
        hold_pd(1'b0, 5);

        // Power-down from running and release
        park_and_wake();
        hold_pd(1'b1, 8);
        hold_pd(1'b0, 8);

        // One-cycle PD pulse: the whole park order follows
        hold_pd(1'b1, 1);
        hold_pd(1'b0, 6);

        // PD toggling through the park order and while parked
        hold_pd(1'b1, 1);
        hold_pd(1'b0, 1);
        hold_pd(1'b1, 1);
        hold_pd(1'b0, 1);
        hold_pd(1'b1, 1);
        hold_pd(1'b0, 4);

        // PD toggling through the release order
        hold_pd(1'b1, 4);
        hold_pd(1'b0, 1);
        hold_pd(1'b1, 1);
        hold_pd(1'b0, 1);
        hold_pd(1'b1, 1);
        hold_pd(1'b0, 4);

        // PD held high through the release order, which still ends running
        hold_pd(1'b1, 4);
        hold_pd(1'b0, 1);
        hold_pd(1'b1, 6);
        hold_pd(1'b0, 5);

        // Reset while running, late and early in the cycle
        pulse_reset(5.5, 2, 1'b0);
        hold_pd(1'b0, 4);
        pulse_reset(0.2, 1, 1'b0);
        hold_pd(1'b0, 4);

        // Reset during the park order, after e and after e+1
        hold_pd(1'b1, 1);
        pulse_reset(1.4, 2, 1'b0);
        hold_pd(1'b0, 5);
        hold_pd(1'b1, 2);
        pulse_reset(1.5, 2, 1'b1);
        hold_pd(1'b1, 3);
        hold_pd(1'b0, 5);

        // Reset during the release order
        hold_pd(1'b1, 4);
        hold_pd(1'b0, 1);
        pulse_reset(1.5, 2, 1'b0);
        hold_pd(1'b0, 5);

        // Reset released into PD high, then PD falls during the synchroniser
        pulse_reset(1.2, 2, 1'b1);
        hold_pd(1'b0, 5);

        // Reset pulse shorter than a cycle while parked
        hold_pd(1'b1, 5);
        #1.0 RST_N = 1'b0;
        #2.0 RST_N = 1'b1;
        @(posedge CLK);
        #5.5;
        hold_pd(1'b1, 3);
        hold_pd(1'b0, 5);

    endtask

    // ==== Random cases ========================================================
    // PD keeps its value for a random run of cycles, and about one cycle in
    // forty starts a reset pulse at a random point between edges.
    task random_cases();
        integer seed;
        int     run;
        int     choice;
        real    delay;

        seed = 7;
        run  = 0;

        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            choice = $unsigned($random(seed)) % 40;
            if (choice == 0) begin
                delay = 0.1 + ($unsigned($random(seed)) % 15) / 10.0;
                if ($random(seed) & 1)
                    delay += 4.5;
                pulse_reset(delay, 1 + $unsigned($random(seed)) % 3, $random(seed) & 1);
            end else begin
                if (run == 0) begin
                    PD  = $random(seed) & 1;
                    run = 1 + $unsigned($random(seed)) % 6;
                end
                run--;
                hold_pd(PD, 1);
            end
        end
    endtask

    // ==== Sequence ============================================================
    initial begin
        model_park();

        // First assertion before any rising edge, released clear of an edge
        #1.0 RST_N = 1'b0;
        @(posedge CLK);
        @(posedge CLK);
        #5.5;
        PD = 1'b0;
        #0.5 RST_N = 1'b1;
        @(posedge CLK);
        #5.5;
        hold_pd(1'b0, 5);

        directed();
        random_cases();
        hold_pd(1'b0, 3);

        // A case that never ran makes the bench fail
        if (parks == 0 || wakes == 0) begin
            $display("no complete park or release order was seen");
            failures++;
        end
        for (int index = 0; index < 5; index++) begin
            if (resets_by_phase[index] == 0) begin
                $display("no reset was asserted in phase %s", phase_names[index]);
                failures++;
            end
        end

        $display("%s: %0d checks, %0d park orders, %0d release orders", VIEW, checks, parks, wakes);
        $display("%s: resets by phase (active, stopping, clamping, parked, waking): %0d %0d %0d %0d %0d",
                 VIEW, resets_by_phase[0], resets_by_phase[1], resets_by_phase[2],
                 resets_by_phase[3], resets_by_phase[4]);
        $display("failures_%s = %0d", VIEW, failures);
        $display("unknown_outputs_%s = %0d", VIEW, unknowns);
        $finish;
    end

endmodule
