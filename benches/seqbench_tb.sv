// ----------------------------------------------------------------------------
// seqbench_tb.sv  self-checking sequencer bench around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seqbench_tb;

    logic        CLK = 1'b0;
    logic        PD;
    wire  [15:0] Q;
    wire  [3:0]  A;
    wire         QV;
    wire         READY;
    supply1      VDD;
    supply0      VSS;

    agorom dut (
        .CLK(CLK), .PD(PD), .Q(Q), .A(A), .QV(QV), .READY(READY),
        .VDD(VDD), .VSS(VSS)
    );

    localparam real PERIOD = 20.0;

    // CLK rises at 10 ns and falls at every multiple of 20 ns
    initial forever begin
        #(PERIOD / 2) CLK = 1'b1;
        #(PERIOD / 2) CLK = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Code and failure log
    // ------------------------------------------------------------------------
    logic [15:0] code [0:15];
    int    failures = 0;
    int    checks   = 0;
    string scenario = "power-up";

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %.2f ns: %s", scenario, $realtime, what);
    endtask

    string path;

    initial begin
        path = "rom/code.hex";
        void'($value$plusargs("agorom_code=%s", path));
        $readmemh(path, code);
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // A wake delivers rows 0 to 15 in order, each word equal to the code, and
    // READY rises at the fall after row 15. PD resets the count.
    int  next_row  = 0;
    int  words     = 0;
    int  wakes_done = 0;
    real pd_fall_time = 0.0;
    int  falls_since_pd = 0;

    always @(posedge PD) begin
        next_row = 0;
        words    = 0;
    end

    always @(negedge PD) begin
        pd_fall_time   = $realtime;
        falls_since_pd = 0;
    end

    always @(negedge CLK) begin
        falls_since_pd++;
        if (PD === 1'b0) begin
            checks++;
            if (^{QV, READY, A} === 1'bx) fail($sformatf("QV %b, READY %b or A %b unknown with PD low", QV, READY, A));
        end
        if (QV === 1'b1) begin
            checks++;
            if (PD !== 1'b0) fail("QV high with PD high");
            if (A !== next_row[3:0] || next_row > 15)
                fail($sformatf("row %0d taken, row %0d expected", A, next_row));
            else if (Q !== code[next_row])
                fail($sformatf("row %0d read %h, code %h", next_row, Q, code[next_row]));
            if (next_row == 0 && falls_since_pd > 6)
                fail($sformatf("first word taken %0d falls after PD fell", falls_since_pd));
            next_row++;
            words++;
        end
    end

    // READY exactly once the sixteenth word has been taken
    always @(posedge READY) begin
        checks++;
        if (words != 16) fail($sformatf("READY after %0d words", words));
        wakes_done++;
    end

    // QV and READY fall with PD at once, and Q is clamped low in sleep
    always @(posedge PD) begin
        #0.01;
        checks++;
        if (QV !== 1'b0 || READY !== 1'b0) fail("QV or READY still high after PD rose");
    end

    always @(negedge CLK) if (PD === 1'b1 && $realtime > 1.0) begin
        checks++;
        if (Q !== 16'h0000) fail($sformatf("Q = %h in power-down", Q));
    end

    // ------------------------------------------------------------------------
    // Scenario steps
    // ------------------------------------------------------------------------
    task automatic wait_fall(input int count);
        repeat (count) @(negedge CLK);
    endtask

    // PD falls this long after a CLK fall
    task automatic release_pd(input real phase);
        @(negedge CLK);
        #(phase) PD = 1'b0;
    endtask

    // PD rises this long after a CLK fall
    task automatic assert_pd(input real phase);
        @(negedge CLK);
        #(phase) PD = 1'b1;
    endtask

    // A wake must end in READY within 25 periods of PD falling
    int wakes_before;

    task automatic await_ready;
        fork
            wait (wakes_done > wakes_before);
            #(25 * PERIOD);
        join_any
        disable fork;
        checks++;
        if (wakes_done == wakes_before) fail("no READY within 25 periods of PD falling");
    endtask

    task automatic complete_wake(input real phase);
        wakes_before = wakes_done;
        release_pd(phase);
        await_ready();
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    real phases [0:5] = '{0.5, 5.0, 9.5, 10.5, 15.0, 19.0};

    initial begin
        // power-up with PD asserted
        PD = 1'bx;
        #1 PD = 1'b1;

        // wakes at six CLK phases, each followed by a power-down
        foreach (phases[index]) begin
            scenario = $sformatf("wake at phase %.1f ns", phases[index]);
            complete_wake(phases[index]);
            wait_fall(2);
            assert_pd(3.0);
            wait_fall(2);
        end

        // PD rising after each count of falls, so in every state: reset
        // release, PG wait, each row and READY. It rises 1 ns before a
        // fall, the case closest to a word being taken, or mid-way.
        for (int count = 1; count <= 20; count++) begin
            scenario = $sformatf("PD rising %0d falls into a wake", count);
            release_pd(0.5);
            wait_fall(count - 1);
            assert_pd(count % 2 ? PERIOD - 1.0 : PERIOD / 2);
            wait_fall(2);
            scenario = $sformatf("wake after PD rose %0d falls in", count);
            complete_wake(0.5);
            assert_pd(2.0);
            wait_fall(1);
        end

        // PD pulses shorter than a period, in the PG wait, mid-read and after
        // READY, each at CLK low and CLK high, then a clean restart
        foreach (phases[index]) begin
            for (int count = 3; count <= 20; count += 8) begin
                scenario = $sformatf("%.1f ns PD pulse %0d falls into a wake", 3.0 + index, count);
                release_pd(0.5);
                wait_fall(count - 1);
                @(negedge CLK);
                #(phases[index]) PD = 1'b1;
                wakes_before = wakes_done;
                #(3.0 + index) PD = 1'b0;
                await_ready();
                assert_pd(2.0);
                wait_fall(1);
            end
        end

        $display("wakes = %0d", wakes_done);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
