// Trim search testbench

`timescale 1ns / 1ps

module trimsearch_tb;

    localparam int WIDTH = 16;
    localparam int SETTLE = 16;

    logic             clock = 1'b0;
    logic             reset = 1'b0;
    logic             start = 1'b0;
    logic [WIDTH-1:0] target = '0;
    logic [WIDTH-1:0] window = '0;
    logic             oscillator;
    logic [6:0]       trim;
    logic [WIDTH-1:0] count;
    logic             done;

    real tester_period = 100.0;
    int  seed = 20;
    int  cases = 0;
    int  failures = 0;
    int  nearest = 0;
    string set_name = "";

    trimsearch #(.WIDTH(WIDTH), .SETTLE(SETTLE)) dut (.*);
    clock_model model (.trim(trim), .clk(oscillator));

    always #(tester_period / 2.0) clock = ~clock;

    // Frequency of a code on the model's law, in cycles per ns
    function automatic real frequency(input real code);
        return 1.0 / (model.step * (model.limit - code));
    endfunction

    // Load a parameter set and reset the search
    task automatic load_set(input string name, input real limit, input real centre,
                            input real period, input int cycles);
        model.running = 1'b0;
        #(2.0 * tester_period + 100.0);
        set_name = name;
        tester_period = period;
        window = WIDTH'(cycles);
        model.limit = limit;
        model.step = 50.0 / (limit - centre);
        model.delay = ($unsigned($random(seed)) % 1000) / 1000.0 * 50.0;
        model.running = 1'b1;
        @(negedge clock) reset = 1'b1;
        repeat (3) @(negedge clock);
        reset = 1'b0;
        repeat (3) @(negedge clock);
        $display("trimsearch: set %s, N = %0.1f, 20 MHz at code %0.1f, tester %0.1f ns, window %0d cycles",
                 name, limit, centre, period, cycles);
    endtask

    // Run one search for a target at a fractional code of the law
    task automatic run_case(input real position);
        real window_time;
        real given;
        int  best;
        int  limit_cycles;
        int  waited;

        window_time = window * tester_period;
        target = WIDTH'($rtoi(frequency(position) * window_time + 0.5));

        // Find the best code for the target as given, in counts
        given = target / window_time;
        best = 0;
        for (int code = 1; code < 128; code++) begin
            if ((frequency(code) > given ? frequency(code) - given : given - frequency(code)) <
                (frequency(best) > given ? frequency(best) - given : given - frequency(best))) begin
                best = code;
            end
        end

        // Start the search and wait for done
        @(negedge clock) start = 1'b1;
        @(negedge clock) start = 1'b0;
        limit_cycles = 12 * (window + SETTLE + 2);
        waited = 0;
        while (!done && waited < limit_cycles) begin
            @(negedge clock);
            waited++;
        end

        // Judge the code
        cases++;
        if (!done) begin
            failures++;
            $display("trimsearch: miss, set %s, position %0.2f, target %0d: no done after %0d cycles",
                     set_name, position, target, waited);
        end else if (trim > best + 1 || trim + 1 < best) begin
            failures++;
            $display("trimsearch: miss, set %s, position %0.2f, target %0d: code %0d, best %0d",
                     set_name, position, target, trim, best);
        end else begin
            if (trim == best) nearest++;
            $display("trimsearch: set %s, position %0.2f, target %0d: code %0d, best %0d",
                     set_name, position, target, trim, best);
        end
    endtask

    // Targets on a code, between two codes and beyond both ends
    task automatic run_targets(input real centre);
        run_case(centre);
        run_case(centre + 0.5);
        run_case(centre + 0.3);
        run_case(centre - 0.6);
        run_case(31.5);
        run_case(96.2);
        run_case(0.0);
        run_case(127.0);
        run_case(-4.0);
        run_case(132.0);
    endtask

    // Fewer targets where the tester clock is fast, since each costs more events
    task automatic run_few(input real centre);
        run_case(centre);
        run_case(centre + 0.5);
        run_case(centre - 0.6);
    endtask

    initial begin
        load_set("typical", 355.0, 73.0, 100.0, 500);
        run_targets(73.0);
        load_set("slow_cold", 348.0, 121.0, 100.0, 500);
        run_targets(121.0);
        load_set("fast_hot", 369.0, 8.0, 100.0, 500);
        run_targets(8.0);
        load_set("slow_tester", 360.0, 100.0, 1000.0, 50);
        run_targets(100.0);
        load_set("fast_tester", 341.0, 64.0, 20.0, 2500);
        run_few(64.0);
        load_set("tester_above_clk", 355.0, 73.0, 12.5, 4000);
        run_few(73.0);

        $display("cases = %0d", cases);
        $display("nearest_codes = %0d", nearest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
