// Trim search for d_cosim

`timescale 1ns / 1ps

// d_cosim maps its first node to the most significant bit of each vector
module trimcosim #(
    parameter int TARGET = 20,
    parameter int WINDOW = 100,
    parameter int SETTLE = 8
) (
    input  logic [3:0] inputs,
    output logic [7:0] outputs
);

    logic [15:0] count;

    trimsearch #(.WIDTH(16), .SETTLE(SETTLE)) search (
        .clock(inputs[3]),
        .reset(inputs[2]),
        .start(inputs[1]),
        .oscillator(inputs[0]),
        .target(16'(TARGET)),
        .window(16'(WINDOW)),
        .trim(outputs[6:0]),
        .count(count),
        .done(outputs[7])
    );

endmodule
