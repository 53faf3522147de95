// The nulling search sets the bridge DAC code by successive approximation from the MSB down, one
// comparator decision a sample, and then tracks the null in fine steps of one code a sample, up
// while vout is above vmm and down while it is below. At 20 uV rms of noise a code is only 0.65
// sigma, so the result is the average of the codes that the walk visits over its last 16 samples,
// rounded. The code never wraps, and range_err is asserted with done when more than half of those
// samples sat at code 0 or 255 asking to go further. rst_n resets at once and is released on the
// second rising clk edge after it rises.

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

    // The walk needs a few samples to reach the null from where the coarse search left it
    // before its codes are averaged.
    localparam logic [4:0] SETTLE = 5'd4;
    localparam logic [4:0] WINDOW = 5'd16;
    localparam logic [4:0] LAST = SETTLE + WINDOW - 5'd1;

    typedef enum logic [1:0] {
        IDLE,
        COARSE,
        TRACK
    } state_t;

    state_t      state, state_next;
    logic        start_seen;
    logic [2:0]  bit_index, bit_index_next;
    logic [4:0]  samples, samples_next;
    logic [11:0] sum, sum_next;
    logic [4:0]  outward, outward_next;
    logic [7:0]  code_next;
    logic        busy_next, done_next, range_err_next;

    logic        start_rise, pushing;
    logic [11:0] window_sum;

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
        state_next     = state;
        bit_index_next = bit_index;
        samples_next   = samples;
        sum_next       = sum;
        outward_next   = outward;
        code_next      = code;
        busy_next      = busy;
        done_next      = done;
        range_err_next = range_err;

        // A search begins on the first rising clk edge that samples start high after one that
        // sampled it low, so start may be a pulse over one rising edge or a level. A new start
        // restarts a running search.
        start_rise = start && !start_seen;

        // cmp is taken on the rising edge, at the start of phase 1. It holds what the ADC latched
        // in the phase 2 just ended, which is the answer for the present code.
        pushing = cmp ? (code == 8'd255) : (code == 8'd0);
        window_sum = sum + {4'd0, code};

        if (start_rise) begin
            state_next     = COARSE;
            bit_index_next = 3'd7;
            samples_next   = 5'd0;
            sum_next       = 12'd0;
            outward_next   = 5'd0;
            code_next      = 8'd128;
            busy_next      = 1'b1;
            done_next      = 1'b0;
            range_err_next = 1'b0;
        end else begin
            case (state)
                // successive approximation
                COARSE: begin
                    if (!cmp)
                        code_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        state_next = TRACK;
                    end else begin
                        code_next[bit_index - 3'd1] = 1'b1;
                        bit_index_next = bit_index - 3'd1;
                    end
                end

                // fine steps, averaged over the window
                TRACK: begin
                    if (!pushing)
                        code_next = cmp ? code + 8'd1 : code - 8'd1;
                    if (samples >= SETTLE) begin
                        sum_next = window_sum;
                        if (pushing)
                            outward_next = outward + 5'd1;
                    end
                    samples_next = samples + 5'd1;

                    // rounded average of the window, or the rail that the walk kept pushing on
                    if (samples == LAST) begin
                        code_next      = 8'((window_sum + 12'(WINDOW >> 1)) >> $clog2(WINDOW));
                        range_err_next = outward_next > (WINDOW >> 1);
                        if (range_err_next)
                            code_next = (code >= 8'd128) ? 8'd255 : 8'd0;
                        state_next = IDLE;
                        busy_next  = 1'b0;
                        done_next  = 1'b1;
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
            samples    <= 5'd0;
            sum        <= 12'd0;
            outward    <= 5'd0;
            code       <= 8'd128;
            busy       <= 1'b0;
            done       <= 1'b0;
            range_err  <= 1'b0;
        end else begin
            state      <= state_next;
            start_seen <= start;
            bit_index  <= bit_index_next;
            samples    <= samples_next;
            sum        <= sum_next;
            outward    <= outward_next;
            code       <= code_next;
            busy       <= busy_next;
            done       <= done_next;
            range_err  <= range_err_next;
        end
    end

endmodule

`default_nettype wire
