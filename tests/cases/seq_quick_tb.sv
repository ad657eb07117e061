// ----------------------------------------------------------------------------
// seq_quick_tb.sv  quick sequence check of agorom_seq
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_quick_tb;

    logic       CLK = 1'b0;
    logic       PD  = 1'b0;
    logic       PG  = 1'b0;
    wire        SLEEP;
    wire        RDEN;
    wire  [3:0] A;
    wire        QV;
    wire        READY;

    int failures        = 0;
    int unknown_outputs = 0;
    int falls           = 0;
    int gated_toggles   = 0;

    agorom_seq dut (
        .CLK(CLK), .PD(PD), .PG(PG),
        .SLEEP(SLEEP), .RDEN(RDEN), .A(A), .QV(QV), .READY(READY)
    );

    // ------------------------------------------------------------------------
    // Clock and sampling
    // ------------------------------------------------------------------------

    // Outputs are sampled 0.5 ns before each fall, as the host does at the fall
    logic       sampled_rden;
    logic [3:0] sampled_a;
    logic       sampled_qv;
    logic       sampled_ready;

    initial forever begin
        #10   CLK = 1'b1;
        #9.5  {sampled_rden, sampled_a, sampled_qv, sampled_ready} = {RDEN, A, QV, READY};
        #0.5  CLK = 1'b0;
        falls++;
    end

    // Gated clock must hold while PD is high, after the fall that PD itself may make
    realtime pd_rise = 0.0;
    always @(posedge PD) pd_rise = $realtime;
    always @(dut.clock_gated)
        if (PD === 1'b1 && $realtime > pd_rise + 1.0) gated_toggles++;

    // Unknown outputs once PD has been applied
    always @(SLEEP, RDEN, A, QV, READY)
        if ($time > 1 && ^{SLEEP, RDEN, A, QV, READY} === 1'bx) begin
            unknown_outputs++;
            $display("%0t: unknown output %b %b %b %b %b", $time, SLEEP, RDEN, A, QV, READY);
        end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("%0t: FAIL %s", $time, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Wake-up sequence from PD fall
    // ------------------------------------------------------------------------

    task automatic expect_sequence(input int start, input int max_edges, input bit glitch_pg,
                                   input int last_row);
        int edges;
        while (RDEN !== 1'b1 && falls - start < 20) @(negedge CLK) #2;
        edges = falls - start;
        $display("%0t: RDEN at fall %0d after PD", $time, edges);
        check(edges >= 1 && edges <= max_edges, $sformatf("RDEN after %0d falls", edges));
        check(A === 4'd0 && QV === 1'b1 && READY === 1'b0, "first word state");

        for (int row = 0; row <= last_row; row++) begin
            if (glitch_pg && row == 2) PG = 1'b0;
            if (glitch_pg && row == 3) PG = 1'b1;
            @(negedge CLK);
            check(sampled_qv === 1'b1 && sampled_a === row[3:0] && sampled_rden === 1'b1 &&
                  sampled_ready === 1'b0, $sformatf("row %0d sampled as A %h QV %b", row,
                  sampled_a, sampled_qv));
        end
        if (last_row < 15) return;

        for (int extra = 0; extra < 3; extra++) begin
            @(negedge CLK);
            check(sampled_ready === 1'b1 && sampled_qv === 1'b0 && sampled_rden === 1'b0,
                  $sformatf("done state %0d", extra));
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int start;

    initial begin
        // Power-down with the clock running
        #1 PD = 1'b1;
        repeat (5) @(negedge CLK);
        check(SLEEP === 1'b1 && RDEN === 1'b0 && A === 4'd0 && QV === 1'b0 && READY === 1'b0,
              "power-down state");

        // Worst phase, PD falls just after a fall
        #0.5 PD = 1'b0;
        start = falls;
        #5   PG = 1'b1;
        check(SLEEP === 1'b0, "SLEEP follows PD");
        expect_sequence(start, 4, 1'b0, 15);

        // PD rises 1 ns before a fall after READY
        #18.5 PD = 1'b1;
        #0.5  check(READY === 1'b0 && SLEEP === 1'b1, "READY falls with PD");
        #4    PG = 1'b0;
        repeat (3) @(negedge CLK);
        check(RDEN === 1'b0 && A === 4'd0 && QV === 1'b0 && READY === 1'b0, "reset after READY");

        // Wake with late PG that drops once during the reads
        #5  PD = 1'b0;
        start = falls;
        #40 PG = 1'b1;
        expect_sequence(start, 6, 1'b1, 3);

        // PD rises 1 ns before a fall during the reads
        #19   PD = 1'b1;
        #0.5  check(QV === 1'b0 && READY === 1'b0, "QV falls with PD during the reads");
        #3    PG = 1'b0;
        repeat (2) @(posedge CLK);
        check(RDEN === 1'b0 && A === 4'd0 && QV === 1'b0, "reset during the reads");

        // PD falls mid-high, PG after four periods
        #4   PD = 1'b0;
        start = falls;
        #80  PG = 1'b1;
        expect_sequence(start, 8, 1'b0, 8);

        // Short PD pulse ends in a clean restart
        #2 PD = 1'b1;
        #2 PD = 1'b0;
        start = falls;
        #3 check(RDEN === 1'b0 && A === 4'd0 && QV === 1'b0, "reset by a short pulse");
        expect_sequence(start, 4, 1'b0, 15);

        check(gated_toggles == 0, $sformatf("gated clock toggled %0d times in power-down",
              gated_toggles));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
