// Reset test of null_search: no output bit may be unknown once reset has been applied

`default_nettype none
`timescale 1ns / 1ps

module reset_tb;

    localparam time PERIOD = 500us;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic [7:0] code;
    logic       busy, done, range_err;

    null_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp),
        .code(code),
        .busy(busy),
        .done(done),
        .range_err(range_err)
    );

    wire [10:0] outputs = {code, busy, done, range_err};
    logic [10:0] unknown = '0;
    int checks = 0;

    // mark every output bit that is X or Z
    task automatic sample(input string where);
        logic [10:0] now;
        for (int i = 0; i < 11; i++)
            now[i] = (outputs[i] === 1'bx) || (outputs[i] === 1'bz);
        if (now != '0)
            $display("  unknown output bits %b %s", now, where);
        unknown |= now;
        checks++;
    endtask

    int unknown_outputs;

    initial begin
        // every input unknown, then a clock edge with the inputs still unknown
        #(PERIOD);
        clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;

        // reset asserted with the other inputs still unknown
        rst_n = 1'b0;
        #1us sample("in reset, other inputs unknown");

        // defined inputs, clock running in reset
        start = 1'b0;
        cmp = 1'b0;
        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #1us sample("in reset, clock running");
            #(PERIOD / 2 - 1us) clk = 1'b0;
        end

        // released and idle
        rst_n = 1'b1;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #1us sample("idle after reset");
            #(PERIOD / 2 - 1us) clk = 1'b0;
        end

        // one search with a defined comparator
        start = 1'b1;
        repeat (40) begin
            #(PERIOD / 2) clk = 1'b1;
            #1us sample("search after reset");
            #(PERIOD / 2 - 1us) clk = 1'b0;
            cmp = (code < 8'd90);
        end
        if (!done)
            $display("  search after reset did not finish");

        unknown_outputs = $countones(unknown);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (!done)
            $fatal(1, "reset_tb: no done after reset and start");
        $finish;
    end

endmodule

`default_nettype wire
