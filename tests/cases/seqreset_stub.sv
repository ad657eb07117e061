// ----------------------------------------------------------------------------
// seqreset_stub.sv  stand-in sequencer whose SLEEP floats after PD
// ----------------------------------------------------------------------------
// The reset test must count SLEEP once in each of its 8 cases and 6 runs.

module agorom_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic       PG,
    output logic       SLEEP,
    output logic       RDEN,
    output logic [3:0] A,
    output logic       QV,
    output logic       READY
);

    logic [1:0] wake;
    logic       reading;
    wire        done;
    wire        clock_gated = CLK & ~PD;
    wire        done_next   = done | (reading && A == 4'd15);

    assign SLEEP = PD ? 1'b1 : 1'bz;

    always_ff @(negedge clock_gated or posedge PD)
        if (PD) wake <= 2'b00;
        else    wake <= {wake[0], PG};

    always_ff @(negedge clock_gated or posedge PD)
        if (PD) begin
            reading <= 1'b0;
            A       <= 4'd0;
        end else if (reading) begin
            A <= A + 4'd1;
            if (A == 4'd15) reading <= 1'b0;
        end else if (wake[1] && !done) begin
            reading <= 1'b1;
        end

    // One kit flop, so that the netlist runs have a flop to load
    sky130_fd_sc_hd__dfrtn_1 done_flop (.CLK_N(clock_gated), .D(done_next), .RESET_B(~PD), .Q(done));

    assign RDEN  = reading;
    assign QV    = reading & ~PD;
    assign READY = done & ~PD;

endmodule
