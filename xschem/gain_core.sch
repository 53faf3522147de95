v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gain_core: switches and capacitors of the amplifier (gain C1/C2 = 70) and of the charge-transfer sample-and-hold
phase 2 (p2a, p2d): amplifier reset through sw3, C1 and C1' on vbr (pr), C2 and C2' on vmm; the sample-and-hold holds with Cf across it (ph)
phase 1, part R (ra, rd, pr): C1 still on vbr, C2 across the amplifier; Csh on a_out, sample-and-hold reset through sw7, Cf on vmm
phase 1, part S (ps, ph): C1 on bp and C1' on bn, Cf from s_inn to s_out, so s_out = vmm - (Csh/Cf) (a_out(S) - a_out(R))
sw3, sw3', sw7, sw7' open first on advanced phases, and sw6, sw6' take the sample on p1a before the bottom plates go back
the non-inverting inputs carry twins of every switch and capacitor, so each switch sees the same impedance as its twin} -560 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -720 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -690 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -660 0 0 {name=p3 lab=vmm}
C {devices/ipin.sym} -560 -630 0 0 {name=p4 lab=vbr}
C {devices/ipin.sym} -560 -600 0 0 {name=p5 lab=bp}
C {devices/ipin.sym} -560 -570 0 0 {name=p6 lab=bn}
C {devices/ipin.sym} -560 -540 0 0 {name=p7 lab=p1a}
C {devices/ipin.sym} -560 -510 0 0 {name=p8 lab=p1a_b}
C {devices/ipin.sym} -560 -480 0 0 {name=p9 lab=p1d}
C {devices/ipin.sym} -560 -450 0 0 {name=p10 lab=p1d_b}
C {devices/ipin.sym} -560 -420 0 0 {name=p11 lab=p2a}
C {devices/ipin.sym} -560 -390 0 0 {name=p12 lab=p2a_b}
C {devices/ipin.sym} -560 -360 0 0 {name=p13 lab=p2d}
C {devices/ipin.sym} -560 -330 0 0 {name=p14 lab=p2d_b}
C {devices/ipin.sym} -560 -300 0 0 {name=p15 lab=ra}
C {devices/ipin.sym} -560 -270 0 0 {name=p16 lab=rd}
C {devices/ipin.sym} -560 -240 0 0 {name=p17 lab=pr}
C {devices/ipin.sym} -560 -210 0 0 {name=p18 lab=ps}
C {devices/ipin.sym} -560 -180 0 0 {name=p19 lab=ph}
C {devices/ipin.sym} -560 -150 0 0 {name=p20 lab=ph_b}
C {devices/iopin.sym} -560 -120 0 0 {name=p21 lab=a_inp}
C {devices/iopin.sym} -560 -90 0 0 {name=p22 lab=a_inn}
C {devices/iopin.sym} -560 -60 0 0 {name=p23 lab=a_out}
C {devices/iopin.sym} -560 -30 0 0 {name=p24 lab=s_inp}
C {devices/iopin.sym} -560 0 0 0 {name=p25 lab=s_inn}
C {devices/iopin.sym} -560 30 0 0 {name=p26 lab=s_out}
T {amplifier, inverting side} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=c1[69:0] model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=a_inn}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=c1_bot}
T {C1: 70 units of 0.5 pF; gain accuracy and settling set it, since the double sampling cancels its kT/C} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -420 0 0 {name=c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l3 sig_type=std_logic lab=a_inn}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l4 sig_type=std_logic lab=c2_bot}
T {C2: one unit of the C1 array, gain 70} 40 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=sw1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=c1_bot}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l7 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sw1: C1 onto bp in S; the sample-and-hold inverts, so C1 takes bp} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=sw2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=c1_bot}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l10 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sw2: C1 on vbr through reset and R} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=sw3 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=a_inn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=a_out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sw3: reset switch inside the loop, Ron under 0.5 k at vmm, ss, 0 C, 2.8 V} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=sw4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l17 sig_type=std_logic lab=c2_bot}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 20 150 0 1 {name=l19 sig_type=std_logic lab=a_out}
C {devices/lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 120 0 0 {name=sw4_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 90 0 1 {name=l21 sig_type=std_logic lab=c2_bot}
C {devices/lab_pin.sym} 140 120 0 0 {name=l22 sig_type=std_logic lab=p1d_b}
C {devices/lab_pin.sym} 180 150 0 1 {name=l23 sig_type=std_logic lab=a_out}
C {devices/lab_pin.sym} 180 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {sw4: C2 across the op-amp in phase 1, transmission gate for the output swing} 220 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=sw5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=c2_bot}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 240 0 0 {name=sw5_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 210 0 1 {name=l29 sig_type=std_logic lab=c2_bot}
C {devices/lab_pin.sym} 140 240 0 0 {name=l30 sig_type=std_logic lab=p2d_b}
C {devices/lab_pin.sym} 180 270 0 1 {name=l31 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 180 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {sw5: C2 reset to vmm} 220 220 0 0 0.2 0.2 {}
T {amplifier, non-inverting side: twins of C1, C2 and their switches} 800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=c1d[69:0] model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l33 sig_type=std_logic lab=a_inp}
C {devices/lab_pin.sym} 800 -570 0 0 {name=l34 sig_type=std_logic lab=c1d_bot}
T {C1': equals C1} 840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -420 0 0 {name=c2d model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -450 0 0 {name=l35 sig_type=std_logic lab=a_inp}
C {devices/lab_pin.sym} 800 -390 0 0 {name=l36 sig_type=std_logic lab=c2d_bot}
T {C2': equals C2} 840 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -240 0 0 {name=sw1d l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l37 sig_type=std_logic lab=c1d_bot}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l38 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l39 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sw1': C1' onto bn in S} 860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=sw2d l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l41 sig_type=std_logic lab=c1d_bot}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l42 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l43 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sw2': twin of sw2} 860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=sw3d l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l45 sig_type=std_logic lab=a_inp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 820 30 0 1 {name=l47 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 820 0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {sw3': twin of sw3, holds a_inp at vmm in reset} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=sw4d l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 1 {name=l49 sig_type=std_logic lab=c2d_bot}
C {devices/lab_pin.sym} 780 120 0 0 {name=l50 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 820 150 0 1 {name=l51 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 820 120 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 120 0 0 {name=sw4d_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 90 0 1 {name=l53 sig_type=std_logic lab=c2d_bot}
C {devices/lab_pin.sym} 940 120 0 0 {name=l54 sig_type=std_logic lab=p1d_b}
C {devices/lab_pin.sym} 980 150 0 1 {name=l55 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 980 120 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {sw4': twin of sw4, to vmm} 1020 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=sw5d l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l57 sig_type=std_logic lab=c2d_bot}
C {devices/lab_pin.sym} 780 240 0 0 {name=l58 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 820 270 0 1 {name=l59 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 820 240 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 240 0 0 {name=sw5d_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 1 {name=l61 sig_type=std_logic lab=c2d_bot}
C {devices/lab_pin.sym} 940 240 0 0 {name=l62 sig_type=std_logic lab=p2d_b}
C {devices/lab_pin.sym} 980 270 0 1 {name=l63 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 980 240 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {sw5': twin of sw5} 1020 220 0 0 0.2 0.2 {}
T {sample-and-hold, inverting side} 1600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -600 0 0 {name=csh[5:0] model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l65 sig_type=std_logic lab=s_inn}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l66 sig_type=std_logic lab=csh_bot}
T {Csh: 6 units, 3 pF, so its kT/C over 70 is about 1 uV at the input} 1640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -420 0 0 {name=cf[5:0] model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -450 0 0 {name=l67 sig_type=std_logic lab=s_inn}
C {devices/lab_pin.sym} 1600 -390 0 0 {name=l68 sig_type=std_logic lab=cf_bot}
T {Cf: 6 units, equal to Csh, so the sample-and-hold has a gain of -1} 1640 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -240 0 0 {name=sw6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l69 sig_type=std_logic lab=csh_bot}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l70 sig_type=std_logic lab=p1a}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l71 sig_type=std_logic lab=a_out}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -240 0 0 {name=sw6_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l73 sig_type=std_logic lab=csh_bot}
C {devices/lab_pin.sym} 1740 -240 0 0 {name=l74 sig_type=std_logic lab=p1a_b}
C {devices/lab_pin.sym} 1780 -210 0 1 {name=l75 sig_type=std_logic lab=a_out}
C {devices/lab_pin.sym} 1780 -240 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {sw6: Csh on a_out through phase 1, opens first at its end to take the S sample} 1820 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=sw7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l77 sig_type=std_logic lab=s_inn}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l78 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l79 sig_type=std_logic lab=s_out}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l80 sig_type=std_logic lab=vss}
T {sw7: sample-and-hold reset in R, stores its offset; small, for little charge} 1660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=sw8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l81 sig_type=std_logic lab=cf_bot}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l82 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l83 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l84 sig_type=std_logic lab=vss}
T {sw8: Cf on vmm in R} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 120 0 0 {name=sw9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l85 sig_type=std_logic lab=cf_bot}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l86 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l87 sig_type=std_logic lab=s_out}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 120 0 0 {name=sw9_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 90 0 1 {name=l89 sig_type=std_logic lab=cf_bot}
C {devices/lab_pin.sym} 1740 120 0 0 {name=l90 sig_type=std_logic lab=ph_b}
C {devices/lab_pin.sym} 1780 150 0 1 {name=l91 sig_type=std_logic lab=s_out}
C {devices/lab_pin.sym} 1780 120 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {sw9: Cf from s_inn to s_out through S and hold} 1820 100 0 0 0.2 0.2 {}
T {sample-and-hold, non-inverting side: twins} 2400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -600 0 0 {name=cshd[5:0] model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -630 0 0 {name=l93 sig_type=std_logic lab=s_inp}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l94 sig_type=std_logic lab=cshd_bot}
T {Csh': equals Csh} 2440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -420 0 0 {name=cfd[5:0] model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -450 0 0 {name=l95 sig_type=std_logic lab=s_inp}
C {devices/lab_pin.sym} 2400 -390 0 0 {name=l96 sig_type=std_logic lab=cfd_bot}
T {Cf': equals Cf} 2440 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -240 0 0 {name=sw6d l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l97 sig_type=std_logic lab=cshd_bot}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l98 sig_type=std_logic lab=p1a}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l99 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -240 0 0 {name=sw6d_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -270 0 1 {name=l101 sig_type=std_logic lab=cshd_bot}
C {devices/lab_pin.sym} 2540 -240 0 0 {name=l102 sig_type=std_logic lab=p1a_b}
C {devices/lab_pin.sym} 2580 -210 0 1 {name=l103 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 2580 -240 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {sw6': twin of sw6} 2620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -120 0 0 {name=sw7d l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l105 sig_type=std_logic lab=s_inp}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l106 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l107 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l108 sig_type=std_logic lab=vss}
T {sw7': twin of sw7, holds s_inp at vmm in R} 2460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=sw8d l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l109 sig_type=std_logic lab=cfd_bot}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l110 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l111 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l112 sig_type=std_logic lab=vss}
T {sw8': twin of sw8} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 120 0 0 {name=sw9d l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l113 sig_type=std_logic lab=cfd_bot}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l114 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l115 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 120 0 0 {name=sw9d_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 90 0 1 {name=l117 sig_type=std_logic lab=cfd_bot}
C {devices/lab_pin.sym} 2540 120 0 0 {name=l118 sig_type=std_logic lab=ph_b}
C {devices/lab_pin.sym} 2580 150 0 1 {name=l119 sig_type=std_logic lab=vmm}
C {devices/lab_pin.sym} 2580 120 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {sw9': twin of sw9, to vmm} 2620 100 0 0 0.2 0.2 {}
