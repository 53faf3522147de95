// The nulling search sets the bridge DAC code by successive approximation from the MSB down, one
// comparator decision a sample, and then moves it in fine steps of one code until the comparator
// changes sign, which also repairs a DAC step that is not monotonic. Each fine decision is the
// majority of five samples at one code, because a code at the input is about as large as the
// noise. The code never wraps, and range_err is asserted with done when the null lies beyond code
// 0 or 255. rst_n resets at once and is released on the second rising clk edge after it rises.

`default_nettype none
`timescale 1ns / 1ps

module null_search (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire        cmp,
    output logic [7:0] code,
    output logic       busy,
    output logic       done,
    output logic       range_err
);

    localparam logic [1:0] MAJORITY = 2'd3;
    localparam logic [2:0] FINE_STEPS = 3'd4;

    typedef enum logic [1:0] {
        IDLE,
        COARSE,
        FINE
    } state_t;

    state_t     state, state_next;
    logic       start_seen;
    logic [2:0] bit_index, bit_index_next;
    logic [1:0] ones, ones_next;
    logic [1:0] zeros, zeros_next;
    logic       first_vote, first_vote_next;
    logic       upward, upward_next;
    logic [2:0] steps, steps_next;
    logic [7:0] code_next;
    logic       busy_next, done_next, range_err_next;

    logic       start_rise;
    logic [1:0] ones_sum, zeros_sum;
    logic       decided, vote_up, at_rail;

    // reset synchroniser
    logic [1:0] release_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_sync_n = release_sync[1];

    // next state
    always_comb begin
        state_next      = state;
        bit_index_next  = bit_index;
        ones_next       = ones;
        zeros_next      = zeros;
        first_vote_next = first_vote;
        upward_next     = upward;
        steps_next      = steps;
        code_next       = code;
        busy_next       = busy;
        done_next       = done;
        range_err_next  = range_err;

        // A search begins on the first rising clk edge that samples start high after one that
        // sampled it low, so start may be a pulse over one rising edge or a level. A new start
        // restarts a running search.
        start_rise = start && !start_seen;

        // cmp is taken on the rising edge, at the start of phase 1. It holds what the ADC latched
        // in the phase 2 just ended, which is the answer for the code set one period before.
        ones_sum  = ones + {1'b0, cmp};
        zeros_sum = zeros + {1'b0, !cmp};
        decided   = (ones_sum == MAJORITY) || (zeros_sum == MAJORITY);
        vote_up   = (ones_sum == MAJORITY);
        at_rail   = vote_up ? (code == 8'd255) : (code == 8'd0);

        if (start_rise) begin
            state_next      = COARSE;
            bit_index_next  = 3'd7;
            ones_next       = 2'd0;
            zeros_next      = 2'd0;
            first_vote_next = 1'b1;
            steps_next      = 3'd0;
            code_next       = 8'd128;
            busy_next       = 1'b1;
            done_next       = 1'b0;
            range_err_next  = 1'b0;
        end else begin
            case (state)
                // successive approximation
                COARSE: begin
                    if (!cmp)
                        code_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        state_next = FINE;
                    end else begin
                        code_next[bit_index - 3'd1] = 1'b1;
                        bit_index_next = bit_index - 3'd1;
                    end
                end

                // fine steps by majority vote
                FINE: begin
                    ones_next  = ones_sum;
                    zeros_next = zeros_sum;
                    if (decided) begin
                        ones_next       = 2'd0;
                        zeros_next      = 2'd0;
                        first_vote_next = 1'b0;
                        upward_next     = vote_up;
                        if (!first_vote && vote_up != upward) begin
                            // The sign changed. We keep the last code with vout above vmm,
                            // as the successive approximation does, so the result does not
                            // depend on the direction of the walk.
                            if (upward)
                                code_next = code - 8'd1;
                            state_next = IDLE;
                            busy_next  = 1'b0;
                            done_next  = 1'b1;
                        end else if (at_rail) begin
                            state_next     = IDLE;
                            busy_next      = 1'b0;
                            done_next      = 1'b1;
                            range_err_next = 1'b1;
                        end else if (steps == FINE_STEPS) begin
                            state_next = IDLE;
                            busy_next  = 1'b0;
                            done_next  = 1'b1;
                        end else begin
                            code_next  = vote_up ? code + 8'd1 : code - 8'd1;
                            steps_next = steps + 3'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // registers
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= IDLE;
            start_seen <= 1'b0;
            bit_index  <= 3'd7;
            ones       <= 2'd0;
            zeros      <= 2'd0;
            first_vote <= 1'b1;
            upward     <= 1'b0;
            steps      <= 3'd0;
            code       <= 8'd128;
            busy       <= 1'b0;
            done       <= 1'b0;
            range_err  <= 1'b0;
        end else begin
            state      <= state_next;
            start_seen <= start;
            bit_index  <= bit_index_next;
            ones       <= ones_next;
            zeros      <= zeros_next;
            first_vote <= first_vote_next;
            upward     <= upward_next;
            steps      <= steps_next;
            code       <= code_next;
            busy       <= busy_next;
            done       <= done_next;
            range_err  <= range_err_next;
        end
    end

endmodule

`default_nettype wire
