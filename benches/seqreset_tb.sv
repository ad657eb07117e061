// ----------------------------------------------------------------------------
// seqreset_tb.sv  reset test of agorom_seq from unknown flops
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One reset case, with its own sequencer
// ----------------------------------------------------------------------------

module seqreset_case #(
    parameter bit   CLOCK_HELD  = 1'b0,     // CLK held at CLOCK_LEVEL until CLOCK_START
    parameter logic CLOCK_LEVEL = 1'b0,
    parameter real  CLOCK_START = 0.0,
    parameter real  PD_RISE     = 5.0,      // 0 holds PD high from time zero
    parameter real  PD_FALL     = 60.5,
    parameter real  SETTLE      = 5.0       // reset reaches RDEN and A through two 1 ns kit flops
) (
    output int unknown_bits,
    output int words,
    output bit ready_seen,
    output bit in_order,
    output bit finished
);

    localparam int  MAX_FALLS  = 40;
    localparam int  HOLD_FALLS = 3;
    localparam real START_TIME = 2.0;

    logic       CLK;
    logic       PD;
    logic       PG;
    wire        SLEEP;
    wire        RDEN;
    wire  [3:0] A;
    wire        QV;
    wire        READY;

    agorom_seq dut (
        .CLK(CLK), .PD(PD), .PG(PG),
        .SLEEP(SLEEP), .RDEN(RDEN), .A(A), .QV(QV), .READY(READY)
    );

    // ------------------------------------------------------------------------
    // Start state
    // ------------------------------------------------------------------------

    // The start state is loaded once the inputs have settled. A case whose PD
    // is high from time zero has no time before reset and keeps the X start.
`ifdef START_STATE
    task automatic force_start_state();
        `include "start_state.svh"
    endtask

    initial if (PD_RISE > START_TIME + 1.0) #(START_TIME) force_start_state();
`endif

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        CLK = CLOCK_LEVEL;
        if (CLOCK_HELD) #(CLOCK_START) CLK = (CLOCK_LEVEL === 1'b1) ? 1'b0 : 1'b1;
        forever #10 CLK = ~CLK;
    end

    // ------------------------------------------------------------------------
    // PD and PG
    // ------------------------------------------------------------------------

    // PG is unknown until PD falls, as from a detector whose rail is off
    initial begin
        PG = 1'bx;
        if (PD_RISE == 0.0) begin
            PD = 1'b1;
        end else begin
            PD = 1'b0;
            #(PD_RISE) PD = 1'b1;
        end
        #(PD_FALL - PD_RISE) PD = 1'b0;
        PG = 1'b0;
        #30 PG = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs after reset takes hold
    // ------------------------------------------------------------------------

    // Each output bit is counted once, however often it is unknown
    logic [8:0] seen_unknown = '0;
    bit         counting     = 1'b0;

    function automatic logic [8:0] unknown_mask();
        logic [8:0] outputs = {SLEEP, RDEN, A, QV, READY};
        logic [8:0] mask;
        for (int i = 0; i < 9; i++) mask[i] = $isunknown(outputs[i]);
        return mask;
    endfunction

    initial begin
        #(PD_RISE + SETTLE) counting = 1'b1;
        seen_unknown |= unknown_mask();
    end

    always @(SLEEP, RDEN, A, QV, READY)
        if (counting) seen_unknown |= unknown_mask();

    always_comb unknown_bits = $countones(seen_unknown);

    // ------------------------------------------------------------------------
    // Read sequence as the host takes it
    // ------------------------------------------------------------------------

    // Outputs are taken 1 ns before each CLK fall, because they change at the fall
    logic       taken_qv;
    logic       taken_ready;
    logic [3:0] taken_a;

    always @(posedge CLK) begin
        #9 {taken_qv, taken_ready, taken_a} = {QV, READY, A};
    end

    initial begin
        int falls;
        int held;
        words      = 0;
        ready_seen = 1'b0;
        in_order   = 1'b1;
        finished   = 1'b0;
        falls      = 0;
        held       = 0;

        #(PD_FALL);
        while (falls < MAX_FALLS && held < HOLD_FALLS) begin
            @(negedge CLK);
            falls++;
            if (taken_qv === 1'b1) begin
                if (taken_a !== words[3:0] || ready_seen) in_order = 1'b0;
                words++;
            end
            if (taken_ready === 1'b1) ready_seen = 1'b1;
            if (ready_seen) begin
                if (taken_ready !== 1'b1 || taken_qv !== 1'b0) in_order = 1'b0;
                held++;
            end
        end
        #1 seen_unknown |= unknown_mask();
        finished = 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

module seqreset_tb;

    localparam int  CASES      = 8;
    localparam real TIME_LIMIT = 2000.0;

    string case_names [CASES] = '{
        "running, PD rises with CLK low",
        "running, PD rises with CLK high",
        "running, PD rises 0.5 ns before a fall",
        "running, PD rises 0.5 ns after a fall",
        "held high, PD falls with CLK high",
        "held low, PD falls with CLK low",
        "PD high from time zero, CLK running",
        "PD high from time zero, CLK unknown"
    };

    int unknown_bits [CASES];
    int words        [CASES];
    bit ready_seen   [CASES];
    bit in_order     [CASES];
    bit finished     [CASES];

    seqreset_case #(.PD_RISE(5.0), .PD_FALL(60.5))
        case0 (unknown_bits[0], words[0], ready_seen[0], in_order[0], finished[0]);
    seqreset_case #(.PD_RISE(15.0), .PD_FALL(75.0))
        case1 (unknown_bits[1], words[1], ready_seen[1], in_order[1], finished[1]);
    seqreset_case #(.PD_RISE(19.5), .PD_FALL(79.5))
        case2 (unknown_bits[2], words[2], ready_seen[2], in_order[2], finished[2]);
    seqreset_case #(.PD_RISE(20.5), .PD_FALL(40.5))
        case3 (unknown_bits[3], words[3], ready_seen[3], in_order[3], finished[3]);
    seqreset_case #(.CLOCK_HELD(1), .CLOCK_LEVEL(1'b1), .CLOCK_START(100.0),
                    .PD_RISE(5.0), .PD_FALL(50.0))
        case4 (unknown_bits[4], words[4], ready_seen[4], in_order[4], finished[4]);
    seqreset_case #(.CLOCK_HELD(1), .CLOCK_LEVEL(1'b0), .CLOCK_START(100.0),
                    .PD_RISE(5.0), .PD_FALL(50.0))
        case5 (unknown_bits[5], words[5], ready_seen[5], in_order[5], finished[5]);
    seqreset_case #(.PD_RISE(0.0), .PD_FALL(60.5))
        case6 (unknown_bits[6], words[6], ready_seen[6], in_order[6], finished[6]);
    seqreset_case #(.CLOCK_HELD(1), .CLOCK_LEVEL(1'bx), .CLOCK_START(40.0),
                    .PD_RISE(0.0), .PD_FALL(50.0))
        case7 (unknown_bits[7], words[7], ready_seen[7], in_order[7], finished[7]);

    bit all_finished;
    always_comb begin
        all_finished = 1'b1;
        foreach (finished[i]) all_finished &= finished[i];
    end

    // Every case ends within 40 falls of its PD fall, so the limit only
    // catches a bench that hangs. A case cut by it counts as incomplete.
    initial begin
        int total;
        int incomplete;
        fork
            wait (all_finished);
            #(TIME_LIMIT);
        join_any

        total = 0;
        incomplete = 0;
        foreach (case_names[i]) begin
            string ready;
            string order;
            ready = ready_seen[i] ? "seen" : "missing";
            order = in_order[i] ? "right" : "wrong";
            $display("case %0d: %0d unknown output bits, %0d words, READY %s, order %s (%s)",
                     i, unknown_bits[i], words[i], ready, order, case_names[i]);
            total += unknown_bits[i];
            if (!(finished[i] && ready_seen[i] && words[i] == 16 && in_order[i])) incomplete++;
        end
        $display("cases = %0d", CASES);
        $display("incomplete_cases = %0d", incomplete);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
