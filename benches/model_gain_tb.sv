// The gain bench's stimulus on the real-number model: code 128, the gauge 42 Ohm up between two held samples

`default_nettype none
`timescale 1ns / 1ps

module model_gain_tb;

    `include "model_parameters.svh"

    localparam real R_GAUGE = 5.0e3;
    localparam real STEP_OHM = 42.0;

    logic       clk = 1'b0;
    logic [7:0] code = 8'd128;
    real        tolerance = 0.0;
    real        strain = 0.0;
    real        vbridge, a_out, vout, vmm;

    alpine_gauge_model #(`MODEL_PARAMETERS) dut (
        .clk(clk),
        .code(code),
        .tolerance(tolerance),
        .strain(strain),
        .vbridge(vbridge),
        .a_out(a_out),
        .vout(vout),
        .vmm(vmm)
    );

    // clk as in the bench: phase 1 from 250 us, 500 us a period
    initial begin
        #250us;
        forever begin
            clk = 1'b1;
            #250us;
            clk = 1'b0;
            #250us;
        end
    end

    // the bench's read times: bridge late in phase 1, output late in the hold
    real vin_a, vin_b, vout_a, vout_b, gain;

    initial begin
        #465us vin_a = vbridge;
        #135us tolerance = STEP_OHM / R_GAUGE;
        #120us vout_a = vout - vmm;
        #245us vin_b = vbridge;
        #255us vout_b = vout - vmm;
        gain = (vout_b - vout_a) / (vin_b - vin_a);
        $display("vin_a = %.6e", vin_a);
        $display("vin_b = %.6e", vin_b);
        $display("vout_a = %.6e", vout_a);
        $display("vout_b = %.6e", vout_b);
        $display("gain_model = %.6f", gain);
        $display("vos_model_uv = %.4f", (vout_a / gain - vin_a) * 1e6);
        $finish;
    end

endmodule

`default_nettype wire
