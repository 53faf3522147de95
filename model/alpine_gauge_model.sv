// Real-number model of one alpine-gauge channel. The quarter bridge gives 25 uA times the gauge
// error, and the DAC's per-bit currents add to it through the bridge's 2.5 kOhm. In phase 1
// (clk high) the amplifier first rests at its reset level (R) and then moves by C1/C2 times the
// bridge, short of it by the op-amp's finite gain (S). The sample-and-hold holds Csh/Cf times the
// difference of the two levels from the falling clk edge through phase 2. Both signs are block
// figures too: the model bench takes every parameter from simulations of the DAC, the op-amp,
// the drawn core and the gain bench at one corner.

`default_nettype none
`timescale 1ns / 1ps

module alpine_gauge_model #(
    // bridge
    parameter real R_GAUGE = 5.0e3,
    parameter real GAUGE_FACTOR = 2.1,
    parameter real I_ARM = 25.0e-6,
    parameter real R_BRIDGE = 2.5e3,

    // DAC: the current of each bit, into bn at 1 and into bp at 0
    parameter real I_BIT0 = 4.2e-9,
    parameter real I_BIT1 = 8.4e-9,
    parameter real I_BIT2 = 16.8e-9,
    parameter real I_BIT3 = 33.6e-9,
    parameter real I_BIT4 = 67.2e-9,
    parameter real I_BIT5 = 134.4e-9,
    parameter real I_BIT6 = 268.8e-9,
    parameter real I_BIT7 = 537.6e-9,
    parameter real I_REST = 0.0,

    // amplifier
    parameter real C1 = 35.0e-12,
    parameter real C2 = 0.5e-12,
    parameter real C_INN = 1.0e-12,
    parameter real A0_AMP = 3.0e4,
    parameter real VOS = 0.0,
    parameter real AMP_SIGN = -1.0,

    // sample-and-hold
    parameter real C_SH = 3.0e-12,
    parameter real C_F = 3.0e-12,
    parameter real C_SH_INN = 0.1e-12,
    parameter real A0_SH = 3.0e4,
    parameter real SH_SIGN = -1.0,

    parameter real VMM = 1.2,

    // noise of each held sample, referred to the input
    parameter real NOISE_RMS = 0.0,
    parameter integer NOISE_SEED = 1
) (
    input  wire       clk,
    input  wire [7:0] code,
    input  real       tolerance,
    input  real       strain,
    output real       vbridge,
    output real       a_out,
    output real       vout,
    output real       vmm
);

    localparam real GAIN_AMP = (C1 / C2) / (1.0 + (C1 + C2 + C_INN) / (A0_AMP * C2));
    localparam real GAIN_SH = (C_SH / C_F) / (1.0 + (C_SH + C_F + C_SH_INN) / (A0_SH * C_F));

    real    bit_current [8];
    real    gauge_error, steered, noise;
    integer seed = NOISE_SEED;

    initial begin
        bit_current[0] = I_BIT0;
        bit_current[1] = I_BIT1;
        bit_current[2] = I_BIT2;
        bit_current[3] = I_BIT3;
        bit_current[4] = I_BIT4;
        bit_current[5] = I_BIT5;
        bit_current[6] = I_BIT6;
        bit_current[7] = I_BIT7;
        vmm = VMM;
        vout = VMM;
        a_out = VMM + VOS;
    end

    // bridge and DAC
    always @* begin
        gauge_error = R_GAUGE * ((1.0 + tolerance) * (1.0 + GAUGE_FACTOR * strain) - 1.0);
        steered = I_REST;
        for (int k = 0; k < 8; k++)
            steered = code[k] ? steered - bit_current[k] : steered + bit_current[k];
        vbridge = I_ARM * gauge_error + R_BRIDGE * steered;
    end

    // Amplifier: from its level in R (vmm here, since whatever froze in reset cancels) it moves by
    // the gain in S. The model keeps the S level on a_out for all of phase 1, and vmm in phase 2.
    always @* begin
        if (clk)
            a_out = VMM + AMP_SIGN * GAIN_AMP * (vbridge + VOS);
        else
            a_out = VMM;
    end

    // Sample-and-hold: it takes S minus R at the falling edge, holds it through phase 2, and resets
    // to vmm at the rising one. The held value is taken from the bridge rather than from a_out,
    // which falls back to vmm at the same edge.
    always @(negedge clk) begin
        noise = 0.0;
        if (NOISE_RMS > 0.0)
            noise = NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
        vout = VMM + SH_SIGN * GAIN_SH * AMP_SIGN * GAIN_AMP * (vbridge + VOS + noise);
    end

    always @(posedge clk)
        vout = VMM;

endmodule

`default_nettype wire
