// Trim search reset test

`timescale 1ns / 1ps

module trimreset_tb;

    localparam int WIDTH = 16;
    localparam int SETTLE = 16;

    logic             clock = 1'b0;
    logic             reset = 1'b0;
    logic             start = 1'bx;
    logic [WIDTH-1:0] target = 'x;
    logic [WIDTH-1:0] window = 'x;
    logic             oscillator;
    logic [6:0]       trim;
    logic [WIDTH-1:0] count;
    logic             done;
    logic             oscillator_drive = 1'bx;
    logic             oscillator_free = 1'b0;
    logic             model_clock;

    int checks = 0;
    int unknown = 0;
    int wrong = 0;

    trimsearch #(.WIDTH(WIDTH), .SETTLE(SETTLE)) dut (.*);
    clock_model model (.trim(trim), .clk(model_clock));

    assign oscillator = oscillator_free ? model_clock : oscillator_drive;

    always #50.0 clock = ~clock;

    // Count unknown output bits, and bits away from their reset value
    task automatic check(input string label, input bit in_reset);
        logic [WIDTH+7:0] outputs;
        int               unknown_here;
        outputs = {done, trim, count};
        unknown_here = 0;
        for (int index = 0; index < WIDTH + 8; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_here++;
        end
        checks++;
        unknown += unknown_here;
        if (unknown_here > 0) begin
            $display("trimreset: %s: %0d unknown output bits (done %b, trim %b, count %b)",
                     label, unknown_here, done, trim, count);
        end else if (in_reset && outputs !== '0) begin
            wrong++;
            $display("trimreset: %s: outputs not at their reset value (done %b, trim %b, count %b)",
                     label, done, trim, count);
        end else begin
            $display("trimreset: %s: done %b, trim %0d, count %0d", label, done, trim, count);
        end
    endtask

    initial begin
        // Assert reset with every input unknown and the tester clock stopped
        force clock = 1'b0;
        #5.0 reset = 1'b1;
        #5.0 check("reset, inputs unknown, no clock", 1);

        // Hold reset over tester clock edges while CLK is unknown
        release clock;
        repeat (3) @(posedge clock);
        #1.0 check("reset held over three clock edges", 1);

        // Release reset with defined inputs and CLK stopped, as with EN low
        @(negedge clock);
        start = 1'b0;
        target = 16'd1000;
        window = 16'd500;
        oscillator_drive = 1'b0;
        reset = 1'b0;
        repeat (20) @(negedge clock);
        check("released, CLK stopped", 1);

        // Start the oscillator and a search, then reset mid-window between clock edges
        oscillator_free = 1'b1;
        model.running = 1'b1;
        repeat (4) @(negedge clock);
        start = 1'b1;
        @(negedge clock) start = 1'b0;
        repeat (3 * (500 + SETTLE) + 200) @(negedge clock);
        check("mid-search", 0);
        #20.0 reset = 1'b1;
        #1.0 check("reset mid-search, between clock edges", 1);
        repeat (2) @(negedge clock);
        #1.0 check("reset held with CLK running", 1);

        // Release and run a whole search
        reset = 1'b0;
        repeat (2) @(negedge clock);
        start = 1'b1;
        @(negedge clock) start = 1'b0;
        wait (done === 1'b1 || $time > 2.0e6);
        @(negedge clock);
        check("after a whole search", 0);
        if (done !== 1'b1) begin
            wrong++;
            $display("trimreset: the search after reset never finished");
        end

        // Reset after done clears done, trim and count
        #13.0 reset = 1'b1;
        #1.0 check("reset after done", 1);

        $display("checks = %0d", checks);
        $display("reset_value_errors = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
