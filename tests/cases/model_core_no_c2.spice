* gain_core extracted with C2 left out, only its wiring remains
.subckt gain_core vdd vss vmm vbr bp bn p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b a_inp a_inn a_out s_inp s_inn
+ s_out
X0 a_inp c1d_bot cap_cmim l=31.5u w=31.5u
X1 a_inn c1_bot cap_cmim l=31.5u w=31.5u
X2 a_out vss cap_cmim l=31.5u w=31.5u
X3 a_inn c1_bot cap_cmim
+ l=31.5u w=31.5u
X4 vss vss cap_cmim l=4u w=0.4055m
X5 c1_bot p1d bn vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u
X7 s_inn csh_bot cap_cmim l=51.5u w=51.5u
X8 cf_bot s_inn cap_cmim l=51.5u w=51.5u
Cw0 a_inn a_inp 0.8p
Cw1 a_inn a_out 1f
Cw2 a_inn c1_bot 0.2p
Cw3 c2_bot a_inn 3f
Cw4 a_inn vss 0.3p
Cw5 a_out vss 70f
Cw6 csh_bot s_inn 4f
Cw7 s_inn s_out 1f
Cw8 s_inn vss 13f
Cw9 a_inn a_inn 9p
.ends gain_core
