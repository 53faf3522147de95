* gain_core in the form of a schematic run: xschem's instance names, m=1, kit devices only
.subckt ota vdd vss inp inn out ib
Xcc out inn cap_cmim w=20e-6 l=20e-6 m=1
.ends

.subckt gain_core vdd vss vmm vbr bp bn p1a p1a_b p1d p1d_b p2a p2a_b p2d p2d_b a_inp a_inn a_out s_inp s_inn s_out
*.iopin vdd
Xc1[2] a_inn c1_bot cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xc1[1] a_inn c1_bot cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xc1[0] a_inn c1_bot cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xc2 a_inn c2_bot cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xsw3 a_inn p2a a_out vss sg13_hv_nmos w=12u l=0.45u ng=2 m=1
Xca[1] a_out vss cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xca[0] a_out vss cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xc1d[0] a_inp c1d_bot cap_cmim w=31.5e-6 l=31.5e-6 m=1
Xcsh s_inn csh_bot cap_cmim w=51.5e-6 l=51.5e-6 m=1
Xcf s_inn cf_bot cap_cmim w=51.5e-6 l=51.5e-6 m=1
Xsw7 s_inn p1a s_out vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
Xw_ainn a_inn vss cparasitic c=5f m=2
.ends
.end
