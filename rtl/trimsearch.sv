// Andolin trim search

`timescale 1ns / 1ps

module trimsearch #(
    parameter int WIDTH = 16,
    parameter int SETTLE = 16
) (
    input  logic             clock,
    input  logic             reset,
    input  logic             start,
    input  logic [WIDTH-1:0] target,
    input  logic [WIDTH-1:0] window,
    input  logic             oscillator,
    output logic [6:0]       trim,
    output logic [WIDTH-1:0] count,
    output logic             done
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, DECIDING} state_type;
    typedef enum logic [1:0] {TRIAL, BASE, NEXT} phase_type;

    localparam logic [6:0] TOP = 7'd127;

    // Oscillator domain

    // The count is kept in the oscillator's own domain as a free-running Gray code and
    // sampled by the tester clock, because a tester clock is usually slower than CLK, so
    // counting synchronised edges would miss most of them. The Gray bus into gray_meta
    // must be constrained by a max-delay of 30 ns, under the shortest CLK period (33.6 ns
    // at code 127, fast_hot), and never cut as a false path, because a skew between its
    // bits above one CLK period lets a sample mix two counts.
    logic             reset_meta;
    logic             counter_reset;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;

    // Release the counter's reset on its own clock
    always_ff @(posedge oscillator or posedge reset) begin
        if (reset) begin
            reset_meta <= 1'b1;
            counter_reset <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            counter_reset <= reset_meta;
        end
    end

    // Count CLK edges in Gray code from registers
    always_ff @(posedge oscillator or posedge counter_reset) begin
        if (counter_reset) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // Tester domain

    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] edges;
    logic [WIDTH-1:0] decoded;

    // Decode the synchronised Gray count
    for (genvar index = 0; index < WIDTH; index++) begin : decode
        assign decoded[index] = ^gray_sync[WIDTH-1:index];
    end

    // Synchronise the Gray count, then decode it
    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            gray_meta <= '0;
            gray_sync <= '0;
            edges <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            edges <= decoded;
        end
    end

    // Search

    state_type        state;
    phase_type        phase;
    logic             start_seen;
    logic [2:0]       position;
    logic [6:0]       code;
    logic [WIDTH-1:0] timer;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] kept_count;

    // Compare the trial and the two candidates of the last step
    logic             below;
    logic [6:0]       kept;
    logic [WIDTH-1:0] kept_level;
    logic [WIDTH-1:0] upper_distance;
    logic             upper_nearer;

    assign below = count <= target;
    assign kept = below ? trim : code;
    assign kept_level = below ? count : kept_count;
    assign upper_distance = count > target ? count - target : target - count;
    assign upper_nearer = upper_distance < target - kept_count;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state <= IDLE;
            phase <= TRIAL;
            start_seen <= 1'b0;
            position <= '0;
            code <= '0;
            trim <= '0;
            timer <= '0;
            first <= '0;
            count <= '0;
            kept_count <= '0;
            done <= 1'b0;
        end else begin
            start_seen <= start;
            case (state)

                // Wait for a rising start
                IDLE: begin
                    if (start && !start_seen) begin
                        phase <= TRIAL;
                        position <= 3'd6;
                        code <= '0;
                        trim <= 7'b1000000;
                        kept_count <= '0;
                        done <= 1'b0;
                        timer <= WIDTH'(SETTLE - 1);
                        state <= SETTLING;
                    end
                end

                // Let the oscillator take the new code
                SETTLING: begin
                    if (timer == '0) begin
                        first <= edges;
                        timer <= window - 1'b1;
                        state <= COUNTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // Count CLK edges over the window
                COUNTING: begin
                    if (timer == '0) begin
                        count <= edges - first;
                        state <= DECIDING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // Keep or drop the trial bit, then pick the nearer of the last two codes
                DECIDING: begin
                    timer <= WIDTH'(SETTLE - 1);
                    state <= SETTLING;
                    case (phase)
                        TRIAL: begin
                            code <= kept;
                            kept_count <= kept_level;
                            if (position != 3'd0) begin
                                position <= position - 1'b1;
                                trim <= kept | (7'd1 << (position - 1'b1));
                            end else if (kept == '0) begin
                                // Code 0 is never a trial, so measure it here
                                trim <= '0;
                                phase <= BASE;
                            end else if (kept != TOP && kept_level < target) begin
                                trim <= kept + 1'b1;
                                phase <= NEXT;
                            end else begin
                                trim <= kept;
                                done <= 1'b1;
                                state <= IDLE;
                            end
                        end
                        BASE: begin
                            kept_count <= count;
                            if (count < target) begin
                                trim <= 7'd1;
                                phase <= NEXT;
                            end else begin
                                done <= 1'b1;
                                state <= IDLE;
                            end
                        end
                        default: begin
                            if (upper_nearer) begin
                                code <= code + 1'b1;
                            end else begin
                                trim <= code;
                            end
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
