// Sign decision of the chip's ADC: vout against vmm, latched on the rising strobe

`default_nettype none
`timescale 1ns / 1ps

module adc_sign (
    input  wire strobe,
    input  real vout,
    input  real vmm,
    output logic cmp
);

    initial cmp = 1'b0;

    always @(posedge strobe)
        cmp <= (vout > vmm);

endmodule

`default_nettype wire
