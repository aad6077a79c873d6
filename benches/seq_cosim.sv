`timescale 1ns / 1ps

// One input and one output vector for d_cosim, most significant bit first in the bridge lists
module lirano_seq_cosim (
    input  logic [2:0] inputs,
    output logic [3:0] outputs
);

    lirano_seq sequencer (
        .EN     (inputs[2]),
        .REFCLK (inputs[1]),
        .TRIP   (inputs[0]),
        .WAKE   (outputs[3]),
        .SETTLE (outputs[2]),
        .READY  (outputs[1]),
        .CLKD   (outputs[0])
    );

endmodule
