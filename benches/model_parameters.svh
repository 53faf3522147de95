// parameters of alpine_gauge_model, set with -P by scripts/model.py from the block runs at one corner

parameter real I_BIT0 = 4.2e-9;
parameter real I_BIT1 = 8.4e-9;
parameter real I_BIT2 = 16.8e-9;
parameter real I_BIT3 = 33.6e-9;
parameter real I_BIT4 = 67.2e-9;
parameter real I_BIT5 = 134.4e-9;
parameter real I_BIT6 = 268.8e-9;
parameter real I_BIT7 = 537.6e-9;
parameter real I_REST = 0.0;
parameter real C1 = 35.0e-12;
parameter real C2 = 0.5e-12;
parameter real C_INN = 1.0e-12;
parameter real A0_AMP = 3.0e4;
parameter real VOS = 0.0;
parameter real AMP_SIGN = -1.0;
parameter real C_SH = 3.0e-12;
parameter real C_F = 3.0e-12;
parameter real C_SH_INN = 0.1e-12;
parameter real A0_SH = 3.0e4;
parameter real SH_SIGN = -1.0;
parameter real VMM = 1.2;
parameter real NOISE_RMS = 0.0;
parameter integer NOISE_SEED = 1;

`define MODEL_PARAMETERS \
    .I_BIT0(I_BIT0), .I_BIT1(I_BIT1), .I_BIT2(I_BIT2), .I_BIT3(I_BIT3), \
    .I_BIT4(I_BIT4), .I_BIT5(I_BIT5), .I_BIT6(I_BIT6), .I_BIT7(I_BIT7), .I_REST(I_REST), \
    .C1(C1), .C2(C2), .C_INN(C_INN), .A0_AMP(A0_AMP), .VOS(VOS), .AMP_SIGN(AMP_SIGN), \
    .C_SH(C_SH), .C_F(C_F), .C_SH_INN(C_SH_INN), .A0_SH(A0_SH), .SH_SIGN(SH_SIGN), .VMM(VMM), \
    .NOISE_RMS(NOISE_RMS), .NOISE_SEED(NOISE_SEED)
