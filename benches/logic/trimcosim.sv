// Trim search for d_cosim

`timescale 1ns / 1ps

// d_cosim maps its first node to the most significant bit of each vector
module trimcosim #(
    parameter int TARGET = 1000,
    parameter int WINDOW = 50,
    parameter int SETTLE = 4
) (
    input  logic [3:0] inputs,
    output logic [7:0] outputs
);

    logic [15:0] count;
    logic        done;
    logic        done_late;

    trimsearch #(.WIDTH(16), .SETTLE(SETTLE)) search (
        .clock(inputs[3]),
        .reset(inputs[2]),
        .start(inputs[1]),
        .oscillator(inputs[0]),
        .target(16'(TARGET)),
        .window(16'(WINDOW)),
        .trim(outputs[6:0]),
        .count(count),
        .done(done)
    );

    // Pass done on a tester cycle late
    // ngspice stops on the done pin, and trim changes on the same edge as done, so the
    // delay lets trim settle before the run ends.
    always_ff @(posedge inputs[3] or posedge inputs[2]) begin
        if (inputs[2]) begin
            done_late <= 1'b0;
        end else begin
            done_late <= done;
        end
    end

    assign outputs[7] = done_late;

endmodule
