`timescale 1ns / 1ps

// Behavioural stand-in for the tank envelope and the peak detector, as the sequencer sees them.
// The detector's hold node crosses the replica cross_ns after WAKE rises. The latched comparator is
// armed by a high CLKD phase and decides on each falling CLKD edge, and TRIP follows decide_ns later.
// A low WAKE shorts the hold cap and clears the latch at once, as lirano_det does.
module lirano_macro_model (
    input  logic WAKE,
    input  logic CLKD,
    input  logic sag,
    output logic TRIP
);

    // Detector timing, set by the testbench for each case
    real cross_ns  = 32.6;
    real decide_ns = 2.6;

    logic armed;
    logic decision;
    int   wakes = 0;
    int   decision_wake;
    real  wake_time = 0.0;

    always @(posedge WAKE) begin
        wake_time = $realtime;
        wakes++;
    end

    // Comparator arming
    always @(posedge CLKD or negedge WAKE)
        if (!WAKE)
            armed <= 1'b0;
        else
            armed <= 1'b1;

    // Decision and SR latch
    initial TRIP = 1'b0;

    always @(negedge WAKE)
        TRIP <= 1'b0;

    // A new decision can only come a REFCLK period later, so the wait below never misses an edge.
    always @(negedge CLKD)
        if (WAKE && armed) begin
            // sag holds the envelope under the trip level, as a supply or bias disturbance would
            decision = !sag && $realtime - wake_time >= cross_ns - 0.0005;
            decision_wake = wakes;
            #(decide_ns);
            if (WAKE && wakes == decision_wake)
                TRIP <= decision;
        end

endmodule
