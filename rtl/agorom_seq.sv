// ----------------------------------------------------------------------------
// agorom_seq.sv  wake-up read sequencer
// ----------------------------------------------------------------------------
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

    logic       clock_gated;
    logic [1:0] reset_sync;
    logic [1:0] power_sync;
    logic       reset_n;
    logic       reading;
    logic       done;

    // ------------------------------------------------------------------------
    // Always-on gates
    // ------------------------------------------------------------------------

    // The gated clock is held low while PD is high, so PD falling can only
    // raise it. PD rising while CLK is high makes one fall, but PD resets
    // every flop within a few gate delays and QV and READY are already low.
    (* keep *) sky130_fd_sc_hd__and2b_1 clock_gate (.A_N(PD), .B(CLK), .X(clock_gated));

    (* keep *) sky130_fd_sc_hd__buf_1   sleep_buffer (.A(PD), .X(SLEEP));

    // Output gating by PD
    (* keep *) sky130_fd_sc_hd__and2b_1 valid_gate (.A_N(PD), .B(reading), .X(QV));
    (* keep *) sky130_fd_sc_hd__and2b_1 ready_gate (.A_N(PD), .B(done),    .X(READY));

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    // Reset release
    always_ff @(negedge clock_gated or posedge PD)
        if (PD) reset_sync <= 2'b00;
        else    reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Power good, reset by PD itself so that it samples during reset release
    always_ff @(negedge clock_gated or posedge PD)
        if (PD) power_sync <= 2'b00;
        else    power_sync <= {power_sync[0], PG};

    // ------------------------------------------------------------------------
    // Read sequence
    // ------------------------------------------------------------------------

    always_ff @(negedge clock_gated or negedge reset_n)
        if (!reset_n) begin
            reading <= 1'b0;
            done    <= 1'b0;
            A       <= 4'd0;
        end else if (reading) begin
            A <= A + 4'd1;
            if (A == 4'd15) begin
                reading <= 1'b0;
                done    <= 1'b1;
            end
        end else if (power_sync[1] && !done) begin
            reading <= 1'b1;
        end

    assign RDEN = reading;

endmodule
