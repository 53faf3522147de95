// null_search around the real-number model and the ADC's sign decision, one search for each gauge
// error in the file named by +cases=

`default_nettype none
`timescale 1ns / 1ps

module model_null_tb;

    `include "model_parameters.svh"

    localparam real R_GAUGE = 5.0e3;
    localparam real BRIDGE_V_PER_OHM = 25.0e-6;
    localparam int PERIODS_LIMIT = 4 * 33;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       strobe = 1'b0;
    logic       cmp;
    logic [7:0] code;
    logic       busy, done, range_err;
    real        tolerance = 0.0;
    real        strain = 0.0;
    real        vbridge, a_out, vout, vmm;

    null_search search (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp),
        .code(code),
        .busy(busy),
        .done(done),
        .range_err(range_err)
    );

    alpine_gauge_model #(`MODEL_PARAMETERS) channel (
        .clk(clk),
        .code(code),
        .tolerance(tolerance),
        .strain(strain),
        .vbridge(vbridge),
        .a_out(a_out),
        .vout(vout),
        .vmm(vmm)
    );

    adc_sign adc (
        .strobe(strobe),
        .vout(vout),
        .vmm(vmm),
        .cmp(cmp)
    );

    // A second model held in phase 1, whose code the testbench sweeps to find the target: the code
    // whose amplifier output lies nearest vmm. It never samples, so it draws no noise.
    logic [7:0] probe_code = 8'd0;
    real        probe_vbridge, probe_a_out, probe_vout, probe_vmm;

    alpine_gauge_model #(`MODEL_PARAMETERS) probe (
        .clk(1'b1),
        .code(probe_code),
        .tolerance(tolerance),
        .strain(strain),
        .vbridge(probe_vbridge),
        .a_out(probe_a_out),
        .vout(probe_vout),
        .vmm(probe_vmm)
    );

    // 2 kHz clock, phase 1 while high; the ADC decides 200 us into each phase 2
    always #250us clk = !clk;

    always @(negedge clk) begin
        #200us strobe = 1'b1;
        #10us strobe = 1'b0;
    end

    task automatic find_target(output int target, output bit in_range);
        real level, best, first;
        best = 1.0e9;
        target = -1;
        in_range = 1'b0;
        for (int c = 0; c < 256; c++) begin
            probe_code = c[7:0];
            #1ns;
            level = probe_a_out - probe_vmm;
            if (c == 0)
                first = level;
            if (c == 255)
                in_range = (first > 0.0) != (level > 0.0);
            if ((level < 0.0 ? -level : level) < best) begin
                best = level < 0.0 ? -level : level;
                target = c;
            end
        end
    endtask

    // one search from a start pulse over one rising edge
    task automatic null_once(output int periods);
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1us;
        start = 1'b0;
        periods = 0;
        while (!done && periods < PERIODS_LIMIT) begin
            @(posedge clk);
            #1us;
            periods++;
        end
    endtask

    initial begin
        string path;
        int    file, status, cases, target, periods;
        bit    in_range;
        real   gauge_ohm, reach_low, reach_high;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "model_null_tb: no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_null_tb: cannot open %s", path);

        // reset
        repeat (2) @(posedge clk);
        #1us;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        cases = 0;
        forever begin
            status = $fscanf(file, "%f", gauge_ohm);
            if (status != 1 && $feof(file))
                break;
            if (status != 1)
                $fatal(1, "model_null_tb: entry %0d of %s is not a gauge error", cases + 1, path);
            tolerance = gauge_ohm / R_GAUGE;
            find_target(target, in_range);
            null_once(periods);
            $display("case %0d gauge_ohm %.4f target %0d final %0d done %0b range_err %0b in_range %0b periods %0d",
                     cases, gauge_ohm, target, code, done, range_err, in_range, periods);
            cases++;
        end
        $fclose(file);

        // reach of the DAC at the rails with a balanced gauge, as the dac bench takes it
        tolerance = 0.0;
        probe_code = 8'd0;
        #1ns reach_low = probe_vbridge < 0.0 ? -probe_vbridge : probe_vbridge;
        probe_code = 8'd255;
        #1ns reach_high = probe_vbridge < 0.0 ? -probe_vbridge : probe_vbridge;
        $display("reach_ohm = %.4f", (reach_low < reach_high ? reach_low : reach_high) / BRIDGE_V_PER_OHM);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

`default_nettype wire
