`timescale 1ns / 1ps

// Wake-up sequencer of the oscillator. EN gates REFCLK at the input and raises WAKE and SETTLE through
// gates alone, while a two-flop synchroniser releases the reset on the gated clock. A TRIP register and a
// two-bit counter then raise READY on the fourth rising edge after the one that registered TRIP, which
// ends SETTLE. A low EN stops the clock and clears every register asynchronously, so nothing toggles in sleep.
module lirano_seq (
    input  logic EN,
    input  logic REFCLK,
    input  logic TRIP,
    output logic WAKE,
    output logic SETTLE,
    output logic READY,
    output logic CLKD
);

    logic       clock;
    logic [1:0] sync;
    logic       reset_n;
    logic       trip_seen;
    logic [1:0] count;
    logic       ready_q;

    // Clock gate
    // A plain AND at the input, not a latch-based gate, so REFCLK reaches a single gate input while EN
    // is low. The runt pulse it can pass when EN rises with REFCLK high lands inside the reset below.
    assign clock = REFCLK & EN;

    // Outputs
    assign WAKE   = EN;
    // The comparator clock waits for the released reset, so its first decision falls at least one REFCLK
    // period after EN (25 ns, when EN rises just before REFCLK falls and the runt is the first edge). A
    // decision before that could not be registered anyway, since the TRIP register is held in reset.
    assign CLKD   = clock & WAKE & reset_n;
    assign READY  = ready_q & EN;
    assign SETTLE = EN & ~READY;

    // Reset synchroniser
    always_ff @(posedge clock or negedge EN)
        if (!EN)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // TRIP register and ready counter
    // The count restarts when a low TRIP is registered, so READY needs TRIP registered on four rising
    // edges in a row and rises on the next one, whatever TRIP is then.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            trip_seen <= 1'b0;
            count     <= 2'd0;
            ready_q   <= 1'b0;
        end else begin
            trip_seen <= TRIP;

            if (!trip_seen)
                count <= 2'd0;
            else if (count != 2'd3)
                count <= count + 2'd1;

            if (trip_seen && count == 2'd3)
                ready_q <= 1'b1;
        end

endmodule
