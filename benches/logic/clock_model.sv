// Andolin clock model

`timescale 1ns / 1ps

module clock_model (
    input  logic [6:0] trim,
    output logic       clk
);

    // Period law T = step * (limit - code), 20 MHz at code 73 with N = 355
    real step = 50.0 / 282.0;
    real limit = 355.0;
    real delay = 0.0;
    logic running = 1'b0;

    initial clk = 1'b0;

    // Take the code at the start of each half period, as each half's preparation does
    always begin
        wait (running);
        #(delay);
        while (running) begin
            #(step * (limit - trim) / 2.0) clk = ~clk;
        end
    end

endmodule
