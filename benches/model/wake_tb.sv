// ----------------------------------------------------------------------------
// wake_tb.sv  wake and read of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module wake_tb;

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

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // 50 MHz, rising at 10 ns and every 20 ns after. PD falls 0.5 ns after a
    // CLK fall, the worst phase for the wake-up, as in the wake bench.
    localparam real PD_FALL = 60.5;

    initial forever begin
        #10 CLK = 1'b1;
        #10 CLK = 1'b0;
    end

    // The sequencer resets on PD's rising edge, so PD rises from unknown
    // just after time zero, as in a power-up with PD asserted.
    initial begin
        PD = 1'bx;
        #1 PD = 1'b1;
        #(PD_FALL - 1.0) PD = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Q0 timing
    // ------------------------------------------------------------------------
    real last_rise    = 0.0;
    real last_change  = 0.0;
    real word_settled = 0.0;

    always @(posedge CLK) last_rise = $realtime;
    always @(Q[0]) last_change = $realtime;
    always @(Q) word_settled = $realtime;

    // ------------------------------------------------------------------------
    // Words taken at CLK fall
    // ------------------------------------------------------------------------
    logic [15:0] code [0:15];
    int   words = 0, word_errors = 0;
    int   previous = -1;
    real  access [0:3];        // 00, 01, 10, 11 on bit 0, -1 if not seen
    real  wake = -1.0;
    real  i_pd = -1.0, i_read = -1.0, i_ready = -1.0;

    // supply current in power-down and while reading
    initial #50 i_pd = dut.i_vdd;
    string path;

    initial begin
        path = "rom/code.hex";
        void'($value$plusargs("agorom_code=%s", path));
        $readmemh(path, code);
        for (int kind = 0; kind < 4; kind++) access[kind] = -1.0;
    end

    int   row, kind;
    logic bit0;
    real  time_taken;

    always @(negedge CLK) if (QV === 1'b1) begin
        row  = A;
        bit0 = Q[0];
        words++;
        if (^A === 1'bx || Q !== code[row]) begin
            word_errors++;
            $display("row %0d read %h, code %h at %.2f ns", row, Q, code[row], $realtime);
        end

        if (words == 1) wake = word_settled - PD_FALL;
        if (words == 8) i_read = dut.i_vdd;

        // Each read is timed from CLK rise to the last change of Q0, or
        // not at all when Q0 did not move in that read.
        if (previous >= 0 && bit0 !== 1'bx) begin
            kind       = previous * 2 + bit0;
            time_taken = last_change > last_rise ? last_change - last_rise : 0.0;
            if (time_taken > access[kind]) access[kind] = time_taken;
        end
        previous = (bit0 === 1'bx) ? -1 : bit0;
    end

    // ------------------------------------------------------------------------
    // End of the wake
    // ------------------------------------------------------------------------
    initial begin
        fork
            begin
                wait (READY === 1'b1);
                #10 i_ready = dut.i_vdd;
                #20;
            end
            #2000 $display("READY never rose");
        join_any

        $display("words = %0d", words);
        $display("word_errors = %0d", word_errors + (words == 16 ? 0 : 16));
        $display("wake_ns = %.4f", wake);
        $display("access_00_ns = %.4f", access[0]);
        $display("access_01_ns = %.4f", access[1]);
        $display("access_10_ns = %.4f", access[2]);
        $display("ready = %0d", READY === 1'b1);
        $display("i_pd_ua = %.6f", i_pd * 1e6);
        $display("p_read_mw = %.6f", i_read * dut.vdd * 1e3);
        $display("i_ready_ua = %.6f", i_ready * 1e6);
        $finish;
    end

endmodule
