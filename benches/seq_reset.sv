`timescale 1ns / 1ps

// Reset test of lirano_seq: every input starts unknown and every register at X, EN then falls to
// reset the sequencer, and each output is sampled every 0.5 ns through sleep, wake and sleep again.
// It prints unknown_outputs = N, the number of outputs seen at X or Z after the reset.
module lirano_seq_reset;

    logic EN = 1'bx;
    logic REFCLK = 1'bx;
    logic sag = 1'b0;
    logic TRIP, WAKE, SETTLE, READY, CLKD;

    lirano_seq sequencer (
        .EN     (EN),
        .REFCLK (REFCLK),
        .TRIP   (TRIP),
        .WAKE   (WAKE),
        .SETTLE (SETTLE),
        .READY  (READY),
        .CLKD   (CLKD)
    );

    lirano_macro_model macro (
        .WAKE (WAKE),
        .CLKD (CLKD),
        .sag  (sag),
        .TRIP (TRIP)
    );

    // REFCLK at 40 MHz, starting from X
    initial begin
        #3;
        REFCLK = 1'b0;
        forever #12.5 REFCLK = ~REFCLK;
    end

    // Sampling
    string      names[4] = '{"CLKD", "READY", "SETTLE", "WAKE"};
    logic [3:0] outputs;
    logic [3:0] unknown = 4'b0000;
    int         samples = 0;
    logic       reset_done = 1'b0;

    assign outputs = {WAKE, SETTLE, READY, CLKD};

    always #0.5
        if (reset_done) begin
            samples++;
            foreach (unknown[i])
                if ($isunknown(outputs[i]) && !unknown[i]) begin
                    unknown[i] = 1'b1;
                    $display("%s is %b at %0.1f ns", names[i], outputs[i], $realtime);
                end
        end

    initial begin
        // Reset
        #1;
        EN = 1'b0;
        #0.01;
        reset_done = 1'b1;

        // Sleep, wake to READY, sleep, short wake, wake again
        #200;
        EN = 1'b1;
        #400;
        EN = 1'b0;
        #100;
        EN = 1'b1;
        #13;
        EN = 1'b0;
        #57;
        EN = 1'b1;
        #400;
        EN = 1'b0;
        #200;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
