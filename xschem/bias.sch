v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tools/sheets/gen_bias.py: change that script and run make sheets, not this file.} -400 -440 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_ib_amp lab=ib_amp}
C {iopin.sym} -400 120 0 0 {name=p_ib_sh lab=ib_sh}
C {iopin.sym} -400 160 0 0 {name=p_ib_dac lab=ib_dac}
C {iopin.sym} -400 200 0 0 {name=p_ib_ph lab=ib_ph}
C {iopin.sym} -400 240 0 0 {name=p_vmm lab=vmm}
C {iopin.sym} -400 280 0 0 {name=p_vbr lab=vbr}
T {bias: beta multiplier with cascoded mirrors, start-up, current sinks and reference dividers} -400 -380 0 0 0.5 0.5 {}
T {Core 2 uA a branch at tt (R = 37 kOhm rppd, K = 4, moderate inversion), so the current follows about kT/(q R).
Cascode biases vcn and vcp take 0.5 uA each. ib_amp and ib_sh sink 5 uA each, ib_dac 0.5 uA, ib_ph 0.25 uA.
vmm = 0.4 vdd from 5 x 55 kOhm (66 kOhm Thevenin, 11 uA), vbr = vdd/12 from 12 x 70 kOhm (64 kOhm, 3.6 uA).
Each is decoupled by 20 pF of pmos in inversion to vdd: more than 1 V lies across it there, and no MIM is spent.
Start-up: st sits high through c_kick and a weak pull-up until vn rises, and pulls vp and vcp low. Once running, about 0.1 uA stays in the pull-up.
The op-amp sinks take vn through a 400 kOhm, 5 pF filter, so that the core does not add to the sampled noise.} -400 -330 0 0 0.3 0.3 {}
T {core} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=m3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror: long for matching} 40 -50 0 0 0.2 0.2 {}
N 20 30 20 10 {lab=p3}
C {lab_pin.sym} 20 10 0 1 {name=l1 sig_type=std_logic lab=p3}
N -20 0 -40 0 {lab=vp}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vp}
N 20 -30 20 -10 {lab=vdd}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=m3c l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode: supply rejection} 40 70 0 0 0.2 0.2 {}
N 20 150 20 130 {lab=vp}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=vp}
N -20 120 -40 120 {lab=vcp}
C {lab_pin.sym} -40 120 0 0 {name=l6 sig_type=std_logic lab=vcp}
N 20 90 20 110 {lab=p3}
C {lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=p3}
N 20 120 40 120 {lab=vdd}
C {lab_pin.sym} 40 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=m2c l=1u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 20 230 20 210 {lab=vp}
C {lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=vp}
N -20 260 -40 260 {lab=vcn}
C {lab_pin.sym} -40 260 0 0 {name=l10 sig_type=std_logic lab=vcn}
N 20 290 20 310 {lab=n2}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=n2}
N 20 260 40 260 {lab=vss}
C {lab_pin.sym} 40 260 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=m2 l=4u w=5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {K = 4 against m1} 40 330 0 0 0.2 0.2 {}
N 20 350 20 330 {lab=n2}
C {lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=n2}
N -20 380 -40 380 {lab=vn}
C {lab_pin.sym} -40 380 0 0 {name=l14 sig_type=std_logic lab=vn}
N 20 410 20 430 {lab=s_core}
C {lab_pin.sym} 20 430 0 1 {name=l15 sig_type=std_logic lab=s_core}
N 20 380 40 380 {lab=vss}
C {lab_pin.sym} 40 380 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 520 0 0 {name=r_core w=1e-6 l=143e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {37 k: 2 uA at tt} 60 470 0 0 0.2 0.2 {}
N 20 490 20 470 {lab=s_core}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=s_core}
N 20 550 20 570 {lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=m4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 30 220 10 {lab=p4}
C {lab_pin.sym} 220 10 0 1 {name=l19 sig_type=std_logic lab=p4}
N 180 0 160 0 {lab=vp}
C {lab_pin.sym} 160 0 0 0 {name=l20 sig_type=std_logic lab=vp}
N 220 -30 220 -10 {lab=vdd}
C {lab_pin.sym} 220 -10 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 220 0 240 0 {lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 0 {name=m4c l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 150 220 130 {lab=vn}
C {lab_pin.sym} 220 130 0 1 {name=l23 sig_type=std_logic lab=vn}
N 180 120 160 120 {lab=vcp}
C {lab_pin.sym} 160 120 0 0 {name=l24 sig_type=std_logic lab=vcp}
N 220 90 220 110 {lab=p4}
C {lab_pin.sym} 220 110 0 1 {name=l25 sig_type=std_logic lab=p4}
N 220 120 240 120 {lab=vdd}
C {lab_pin.sym} 240 120 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=m1c l=1u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 220 230 220 210 {lab=vn}
C {lab_pin.sym} 220 210 0 1 {name=l27 sig_type=std_logic lab=vn}
N 180 260 160 260 {lab=vcn}
C {lab_pin.sym} 160 260 0 0 {name=l28 sig_type=std_logic lab=vcn}
N 220 290 220 310 {lab=n1}
C {lab_pin.sym} 220 310 0 1 {name=l29 sig_type=std_logic lab=n1}
N 220 260 240 260 {lab=vss}
C {lab_pin.sym} 240 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=m1 l=4u w=5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {moderate inversion at 2 uA} 240 330 0 0 0.2 0.2 {}
N 220 350 220 330 {lab=n1}
C {lab_pin.sym} 220 330 0 1 {name=l31 sig_type=std_logic lab=n1}
N 180 380 160 380 {lab=vn}
C {lab_pin.sym} 160 380 0 0 {name=l32 sig_type=std_logic lab=vn}
N 220 410 220 430 {lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=l33 sig_type=std_logic lab=vss}
N 220 380 240 380 {lab=vss}
C {lab_pin.sym} 240 380 0 1 {name=l34 sig_type=std_logic lab=vss}
T {cascode bias} 460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=mcn_src l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 30 520 10 {lab=vcn}
C {lab_pin.sym} 520 10 0 1 {name=l35 sig_type=std_logic lab=vcn}
N 480 0 460 0 {lab=vp}
C {lab_pin.sym} 460 0 0 0 {name=l36 sig_type=std_logic lab=vp}
N 520 -30 520 -10 {lab=vdd}
C {lab_pin.sym} 520 -10 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 520 0 540 0 {lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=mcn_diode l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 230 520 210 {lab=vcn}
C {lab_pin.sym} 520 210 0 1 {name=l39 sig_type=std_logic lab=vcn}
N 480 260 460 260 {lab=vcn}
C {lab_pin.sym} 460 260 0 0 {name=l40 sig_type=std_logic lab=vcn}
N 520 290 520 310 {lab=vss}
C {lab_pin.sym} 520 310 0 1 {name=l41 sig_type=std_logic lab=vss}
N 520 260 540 260 {lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=mcp_diode l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 30 720 10 {lab=vcp}
C {lab_pin.sym} 720 10 0 1 {name=l43 sig_type=std_logic lab=vcp}
N 680 0 660 0 {lab=vcp}
C {lab_pin.sym} 660 0 0 0 {name=l44 sig_type=std_logic lab=vcp}
N 720 -30 720 -10 {lab=vdd}
C {lab_pin.sym} 720 -10 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 720 0 740 0 {lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=mcp_sinkc l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 230 720 210 {lab=vcp}
C {lab_pin.sym} 720 210 0 1 {name=l47 sig_type=std_logic lab=vcp}
N 680 260 660 260 {lab=vcn}
C {lab_pin.sym} 660 260 0 0 {name=l48 sig_type=std_logic lab=vcn}
N 720 290 720 310 {lab=ncp}
C {lab_pin.sym} 720 310 0 1 {name=l49 sig_type=std_logic lab=ncp}
N 720 260 740 260 {lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 380 0 0 {name=mcp_sink l=4u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 350 720 330 {lab=ncp}
C {lab_pin.sym} 720 330 0 1 {name=l51 sig_type=std_logic lab=ncp}
N 680 380 660 380 {lab=vn}
C {lab_pin.sym} 660 380 0 0 {name=l52 sig_type=std_logic lab=vn}
N 720 410 720 430 {lab=vss}
C {lab_pin.sym} 720 430 0 1 {name=l53 sig_type=std_logic lab=vss}
N 720 380 740 380 {lab=vss}
C {lab_pin.sym} 740 380 0 1 {name=l54 sig_type=std_logic lab=vss}
T {start-up} 960 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=c_kick model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {holds st high as vdd rises} 1040 -50 0 0 0.2 0.2 {}
N 1000 -30 1000 -50 {lab=vdd}
C {lab_pin.sym} 1000 -50 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1000 30 1000 50 {lab=st}
C {lab_pin.sym} 1000 50 0 1 {name=l56 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=msu_pull l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up: st stays high until vn rises, at any ramp} 1240 -50 0 0 0.2 0.2 {}
N 1220 30 1220 10 {lab=st}
C {lab_pin.sym} 1220 10 0 1 {name=l57 sig_type=std_logic lab=st}
N 1180 0 1160 0 {lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l58 sig_type=std_logic lab=vss}
N 1220 -30 1220 -10 {lab=vdd}
C {lab_pin.sym} 1220 -10 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1220 0 1240 0 {lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=msu_sense l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide: a running core pulls st low} 1240 210 0 0 0.2 0.2 {}
N 1220 230 1220 210 {lab=st}
C {lab_pin.sym} 1220 210 0 1 {name=l61 sig_type=std_logic lab=st}
N 1180 260 1160 260 {lab=vn}
C {lab_pin.sym} 1160 260 0 0 {name=l62 sig_type=std_logic lab=vn}
N 1220 290 1220 310 {lab=vss}
C {lab_pin.sym} 1220 310 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1220 260 1240 260 {lab=vss}
C {lab_pin.sym} 1240 260 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=msu_kick_vp l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 230 1420 210 {lab=vp}
C {lab_pin.sym} 1420 210 0 1 {name=l65 sig_type=std_logic lab=vp}
N 1380 260 1360 260 {lab=st}
C {lab_pin.sym} 1360 260 0 0 {name=l66 sig_type=std_logic lab=st}
N 1420 290 1420 310 {lab=vss}
C {lab_pin.sym} 1420 310 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1420 260 1440 260 {lab=vss}
C {lab_pin.sym} 1440 260 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=msu_kick_vcp l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 230 1620 210 {lab=vcp}
C {lab_pin.sym} 1620 210 0 1 {name=l69 sig_type=std_logic lab=vcp}
N 1580 260 1560 260 {lab=st}
C {lab_pin.sym} 1560 260 0 0 {name=l70 sig_type=std_logic lab=st}
N 1620 290 1620 310 {lab=vss}
C {lab_pin.sym} 1620 310 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1620 260 1640 260 {lab=vss}
C {lab_pin.sym} 1640 260 0 1 {name=l72 sig_type=std_logic lab=vss}
T {current sinks} 1860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 260 0 0 {name=mamp_c l=1u w=5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
N 1920 230 1920 210 {lab=ib_amp}
C {lab_pin.sym} 1920 210 0 1 {name=l73 sig_type=std_logic lab=ib_amp}
N 1880 260 1860 260 {lab=vcn}
C {lab_pin.sym} 1860 260 0 0 {name=l74 sig_type=std_logic lab=vcn}
N 1920 290 1920 310 {lab=na}
C {lab_pin.sym} 1920 310 0 1 {name=l75 sig_type=std_logic lab=na}
N 1920 260 1940 260 {lab=vss}
C {lab_pin.sym} 1940 260 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 380 0 0 {name=mamp l=4u w=5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
T {5 of m1: 5 uA} 1940 330 0 0 0.2 0.2 {}
N 1920 350 1920 330 {lab=na}
C {lab_pin.sym} 1920 330 0 1 {name=l77 sig_type=std_logic lab=na}
N 1880 380 1860 380 {lab=vn_quiet}
C {lab_pin.sym} 1860 380 0 0 {name=l78 sig_type=std_logic lab=vn_quiet}
N 1920 410 1920 430 {lab=vss}
C {lab_pin.sym} 1920 430 0 1 {name=l79 sig_type=std_logic lab=vss}
N 1920 380 1940 380 {lab=vss}
C {lab_pin.sym} 1940 380 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=msh_c l=1u w=5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
N 2120 230 2120 210 {lab=ib_sh}
C {lab_pin.sym} 2120 210 0 1 {name=l81 sig_type=std_logic lab=ib_sh}
N 2080 260 2060 260 {lab=vcn}
C {lab_pin.sym} 2060 260 0 0 {name=l82 sig_type=std_logic lab=vcn}
N 2120 290 2120 310 {lab=nsh}
C {lab_pin.sym} 2120 310 0 1 {name=l83 sig_type=std_logic lab=nsh}
N 2120 260 2140 260 {lab=vss}
C {lab_pin.sym} 2140 260 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 380 0 0 {name=msh l=4u w=5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
T {5 of m1: 5 uA} 2140 330 0 0 0.2 0.2 {}
N 2120 350 2120 330 {lab=nsh}
C {lab_pin.sym} 2120 330 0 1 {name=l85 sig_type=std_logic lab=nsh}
N 2080 380 2060 380 {lab=vn_quiet}
C {lab_pin.sym} 2060 380 0 0 {name=l86 sig_type=std_logic lab=vn_quiet}
N 2120 410 2120 430 {lab=vss}
C {lab_pin.sym} 2120 430 0 1 {name=l87 sig_type=std_logic lab=vss}
N 2120 380 2140 380 {lab=vss}
C {lab_pin.sym} 2140 380 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 260 0 0 {name=mdac_c l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 230 2320 210 {lab=ib_dac}
C {lab_pin.sym} 2320 210 0 1 {name=l89 sig_type=std_logic lab=ib_dac}
N 2280 260 2260 260 {lab=vcn}
C {lab_pin.sym} 2260 260 0 0 {name=l90 sig_type=std_logic lab=vcn}
N 2320 290 2320 310 {lab=nd}
C {lab_pin.sym} 2320 310 0 1 {name=l91 sig_type=std_logic lab=nd}
N 2320 260 2340 260 {lab=vss}
C {lab_pin.sym} 2340 260 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 380 0 0 {name=mdac l=4u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 of m1: 0.5 uA} 2340 330 0 0 0.2 0.2 {}
N 2320 350 2320 330 {lab=nd}
C {lab_pin.sym} 2320 330 0 1 {name=l93 sig_type=std_logic lab=nd}
N 2280 380 2260 380 {lab=vn}
C {lab_pin.sym} 2260 380 0 0 {name=l94 sig_type=std_logic lab=vn}
N 2320 410 2320 430 {lab=vss}
C {lab_pin.sym} 2320 430 0 1 {name=l95 sig_type=std_logic lab=vss}
N 2320 380 2340 380 {lab=vss}
C {lab_pin.sym} 2340 380 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 260 0 0 {name=mph_c l=1u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2520 230 2520 210 {lab=ib_ph}
C {lab_pin.sym} 2520 210 0 1 {name=l97 sig_type=std_logic lab=ib_ph}
N 2480 260 2460 260 {lab=vcn}
C {lab_pin.sym} 2460 260 0 0 {name=l98 sig_type=std_logic lab=vcn}
N 2520 290 2520 310 {lab=nph}
C {lab_pin.sym} 2520 310 0 1 {name=l99 sig_type=std_logic lab=nph}
N 2520 260 2540 260 {lab=vss}
C {lab_pin.sym} 2540 260 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 380 0 0 {name=mph l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 of m1: 0.25 uA} 2540 330 0 0 0.2 0.2 {}
N 2520 350 2520 330 {lab=nph}
C {lab_pin.sym} 2520 330 0 1 {name=l101 sig_type=std_logic lab=nph}
N 2480 380 2460 380 {lab=vn}
C {lab_pin.sym} 2460 380 0 0 {name=l102 sig_type=std_logic lab=vn}
N 2520 410 2520 430 {lab=vss}
C {lab_pin.sym} 2520 430 0 1 {name=l103 sig_type=std_logic lab=vss}
N 2520 380 2540 380 {lab=vss}
C {lab_pin.sym} 2540 380 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2700 260 0 0 {name=r_quiet w=0.5e-6 l=770e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {400 k: filter for the op-amp bias} 2740 210 0 0 0.2 0.2 {}
N 2700 230 2700 210 {lab=vn}
C {lab_pin.sym} 2700 210 0 1 {name=l105 sig_type=std_logic lab=vn}
N 2700 290 2700 310 {lab=vn_quiet}
C {lab_pin.sym} 2700 310 0 1 {name=l106 sig_type=std_logic lab=vn_quiet}
C {sg13g2_pr/cap_cmim.sym} 2700 420 0 0 {name=c_quiet model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF} 2740 370 0 0 0.2 0.2 {}
N 2700 390 2700 370 {lab=vn_quiet}
C {lab_pin.sym} 2700 370 0 1 {name=l107 sig_type=std_logic lab=vn_quiet}
N 2700 450 2700 470 {lab=vss}
C {lab_pin.sym} 2700 470 0 1 {name=l108 sig_type=std_logic lab=vss}
T {vmm and vbr dividers} 2760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=r_vmm0 w=1e-6 l=212.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 -30 2800 -50 {lab=vdd}
C {lab_pin.sym} 2800 -50 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 2800 30 2800 50 {lab=vmm_1}
C {lab_pin.sym} 2800 50 0 1 {name=l110 sig_type=std_logic lab=vmm_1}
C {sg13g2_pr/rppd.sym} 2800 120 0 0 {name=r_vmm1 w=1e-6 l=212.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 90 2800 70 {lab=vmm_1}
C {lab_pin.sym} 2800 70 0 1 {name=l111 sig_type=std_logic lab=vmm_1}
N 2800 150 2800 170 {lab=vmm_2}
C {lab_pin.sym} 2800 170 0 1 {name=l112 sig_type=std_logic lab=vmm_2}
C {sg13g2_pr/rppd.sym} 2800 240 0 0 {name=r_vmm2 w=1e-6 l=212.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 210 2800 190 {lab=vmm_2}
C {lab_pin.sym} 2800 190 0 1 {name=l113 sig_type=std_logic lab=vmm_2}
N 2800 270 2800 290 {lab=vmm}
C {lab_pin.sym} 2800 290 0 1 {name=l114 sig_type=std_logic lab=vmm}
C {sg13g2_pr/rppd.sym} 2800 360 0 0 {name=r_vmm3 w=1e-6 l=212.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 330 2800 310 {lab=vmm}
C {lab_pin.sym} 2800 310 0 1 {name=l115 sig_type=std_logic lab=vmm}
N 2800 390 2800 410 {lab=vmm_3}
C {lab_pin.sym} 2800 410 0 1 {name=l116 sig_type=std_logic lab=vmm_3}
C {sg13g2_pr/rppd.sym} 2800 480 0 0 {name=r_vmm4 w=1e-6 l=212.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 450 2800 430 {lab=vmm_3}
C {lab_pin.sym} 2800 430 0 1 {name=l117 sig_type=std_logic lab=vmm_3}
N 2800 510 2800 530 {lab=vss}
C {lab_pin.sym} 2800 530 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 360 0 0 {name=mc_vmm l=10u w=450u ng=45 m=1 model=sg13_hv_pmos spiceprefix=X}
T {45 x 0.44 pF in inversion: 20 pF, vdd - vmm near 1.8 V} 3000 310 0 0 0.2 0.2 {}
N 2980 330 2980 350 {lab=vdd}
C {lab_pin.sym} 2980 350 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 2940 360 2920 360 {lab=vmm}
C {lab_pin.sym} 2920 360 0 0 {name=l120 sig_type=std_logic lab=vmm}
N 2980 390 2980 370 {lab=vdd}
C {lab_pin.sym} 2980 370 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 2980 360 3000 360 {lab=vdd}
C {lab_pin.sym} 3000 360 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=r_vbr0 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3200 -30 3200 -50 {lab=vdd}
C {lab_pin.sym} 3200 -50 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 3200 30 3200 50 {lab=vbr_1}
C {lab_pin.sym} 3200 50 0 1 {name=l124 sig_type=std_logic lab=vbr_1}
C {sg13g2_pr/rppd.sym} 3200 120 0 0 {name=r_vbr1 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3200 90 3200 70 {lab=vbr_1}
C {lab_pin.sym} 3200 70 0 1 {name=l125 sig_type=std_logic lab=vbr_1}
N 3200 150 3200 170 {lab=vbr_2}
C {lab_pin.sym} 3200 170 0 1 {name=l126 sig_type=std_logic lab=vbr_2}
C {sg13g2_pr/rppd.sym} 3200 240 0 0 {name=r_vbr2 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3200 210 3200 190 {lab=vbr_2}
C {lab_pin.sym} 3200 190 0 1 {name=l127 sig_type=std_logic lab=vbr_2}
N 3200 270 3200 290 {lab=vbr_3}
C {lab_pin.sym} 3200 290 0 1 {name=l128 sig_type=std_logic lab=vbr_3}
C {sg13g2_pr/rppd.sym} 3200 360 0 0 {name=r_vbr3 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3200 330 3200 310 {lab=vbr_3}
C {lab_pin.sym} 3200 310 0 1 {name=l129 sig_type=std_logic lab=vbr_3}
N 3200 390 3200 410 {lab=vbr_4}
C {lab_pin.sym} 3200 410 0 1 {name=l130 sig_type=std_logic lab=vbr_4}
C {sg13g2_pr/rppd.sym} 3200 480 0 0 {name=r_vbr4 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3200 450 3200 430 {lab=vbr_4}
C {lab_pin.sym} 3200 430 0 1 {name=l131 sig_type=std_logic lab=vbr_4}
N 3200 510 3200 530 {lab=vbr_5}
C {lab_pin.sym} 3200 530 0 1 {name=l132 sig_type=std_logic lab=vbr_5}
C {sg13g2_pr/rppd.sym} 3200 600 0 0 {name=r_vbr5 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3200 570 3200 550 {lab=vbr_5}
C {lab_pin.sym} 3200 550 0 1 {name=l133 sig_type=std_logic lab=vbr_5}
N 3200 630 3200 650 {lab=vbr_6}
C {lab_pin.sym} 3200 650 0 1 {name=l134 sig_type=std_logic lab=vbr_6}
C {sg13g2_pr/rppd.sym} 3360 0 0 0 {name=r_vbr6 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3360 -30 3360 -50 {lab=vbr_6}
C {lab_pin.sym} 3360 -50 0 1 {name=l135 sig_type=std_logic lab=vbr_6}
N 3360 30 3360 50 {lab=vbr_7}
C {lab_pin.sym} 3360 50 0 1 {name=l136 sig_type=std_logic lab=vbr_7}
C {sg13g2_pr/rppd.sym} 3360 120 0 0 {name=r_vbr7 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3360 90 3360 70 {lab=vbr_7}
C {lab_pin.sym} 3360 70 0 1 {name=l137 sig_type=std_logic lab=vbr_7}
N 3360 150 3360 170 {lab=vbr_8}
C {lab_pin.sym} 3360 170 0 1 {name=l138 sig_type=std_logic lab=vbr_8}
C {sg13g2_pr/rppd.sym} 3360 240 0 0 {name=r_vbr8 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3360 210 3360 190 {lab=vbr_8}
C {lab_pin.sym} 3360 190 0 1 {name=l139 sig_type=std_logic lab=vbr_8}
N 3360 270 3360 290 {lab=vbr_9}
C {lab_pin.sym} 3360 290 0 1 {name=l140 sig_type=std_logic lab=vbr_9}
C {sg13g2_pr/rppd.sym} 3360 360 0 0 {name=r_vbr9 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3360 330 3360 310 {lab=vbr_9}
C {lab_pin.sym} 3360 310 0 1 {name=l141 sig_type=std_logic lab=vbr_9}
N 3360 390 3360 410 {lab=vbr_10}
C {lab_pin.sym} 3360 410 0 1 {name=l142 sig_type=std_logic lab=vbr_10}
C {sg13g2_pr/rppd.sym} 3360 480 0 0 {name=r_vbr10 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3360 450 3360 430 {lab=vbr_10}
C {lab_pin.sym} 3360 430 0 1 {name=l143 sig_type=std_logic lab=vbr_10}
N 3360 510 3360 530 {lab=vbr}
C {lab_pin.sym} 3360 530 0 1 {name=l144 sig_type=std_logic lab=vbr}
C {sg13g2_pr/rppd.sym} 3360 600 0 0 {name=r_vbr11 w=1e-6 l=270.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3360 570 3360 550 {lab=vbr}
C {lab_pin.sym} 3360 550 0 1 {name=l145 sig_type=std_logic lab=vbr}
N 3360 630 3360 650 {lab=vss}
C {lab_pin.sym} 3360 650 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 600 0 0 {name=mc_vbr l=10u w=450u ng=45 m=1 model=sg13_hv_pmos spiceprefix=X}
T {45 x 0.44 pF in inversion: 20 pF, vdd - vbr near 2.6 V} 3640 550 0 0 0.2 0.2 {}
N 3620 570 3620 590 {lab=vdd}
C {lab_pin.sym} 3620 590 0 1 {name=l147 sig_type=std_logic lab=vdd}
N 3580 600 3560 600 {lab=vbr}
C {lab_pin.sym} 3560 600 0 0 {name=l148 sig_type=std_logic lab=vbr}
N 3620 630 3620 610 {lab=vdd}
C {lab_pin.sym} 3620 610 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 3620 600 3640 600 {lab=vdd}
C {lab_pin.sym} 3640 600 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {estimated wire loads} -40 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=cw_vn model=cparasitic C=5f spiceprefix=X}
N 0 790 0 770 {lab=vn}
C {lab_pin.sym} 0 770 0 1 {name=l151 sig_type=std_logic lab=vn}
N 0 850 0 870 {lab=vss}
C {lab_pin.sym} 0 870 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 820 0 0 {name=cw_vn_quiet model=cparasitic C=5f spiceprefix=X}
N 120 790 120 770 {lab=vn_quiet}
C {lab_pin.sym} 120 770 0 1 {name=l153 sig_type=std_logic lab=vn_quiet}
N 120 850 120 870 {lab=vss}
C {lab_pin.sym} 120 870 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 820 0 0 {name=cw_vp model=cparasitic C=5f spiceprefix=X}
N 240 790 240 770 {lab=vp}
C {lab_pin.sym} 240 770 0 1 {name=l155 sig_type=std_logic lab=vp}
N 240 850 240 870 {lab=vss}
C {lab_pin.sym} 240 870 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 820 0 0 {name=cw_vcn model=cparasitic C=5f spiceprefix=X}
N 360 790 360 770 {lab=vcn}
C {lab_pin.sym} 360 770 0 1 {name=l157 sig_type=std_logic lab=vcn}
N 360 850 360 870 {lab=vss}
C {lab_pin.sym} 360 870 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 820 0 0 {name=cw_vcp model=cparasitic C=5f spiceprefix=X}
N 480 790 480 770 {lab=vcp}
C {lab_pin.sym} 480 770 0 1 {name=l159 sig_type=std_logic lab=vcp}
N 480 850 480 870 {lab=vss}
C {lab_pin.sym} 480 870 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 820 0 0 {name=cw_n1 model=cparasitic C=5f spiceprefix=X}
N 600 790 600 770 {lab=n1}
C {lab_pin.sym} 600 770 0 1 {name=l161 sig_type=std_logic lab=n1}
N 600 850 600 870 {lab=vss}
C {lab_pin.sym} 600 870 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 820 0 0 {name=cw_n2 model=cparasitic C=5f spiceprefix=X}
N 720 790 720 770 {lab=n2}
C {lab_pin.sym} 720 770 0 1 {name=l163 sig_type=std_logic lab=n2}
N 720 850 720 870 {lab=vss}
C {lab_pin.sym} 720 870 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 820 0 0 {name=cw_s_core model=cparasitic C=5f spiceprefix=X}
N 840 790 840 770 {lab=s_core}
C {lab_pin.sym} 840 770 0 1 {name=l165 sig_type=std_logic lab=s_core}
N 840 850 840 870 {lab=vss}
C {lab_pin.sym} 840 870 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 820 0 0 {name=cw_p3 model=cparasitic C=5f spiceprefix=X}
N 960 790 960 770 {lab=p3}
C {lab_pin.sym} 960 770 0 1 {name=l167 sig_type=std_logic lab=p3}
N 960 850 960 870 {lab=vss}
C {lab_pin.sym} 960 870 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 820 0 0 {name=cw_p4 model=cparasitic C=5f spiceprefix=X}
N 1080 790 1080 770 {lab=p4}
C {lab_pin.sym} 1080 770 0 1 {name=l169 sig_type=std_logic lab=p4}
N 1080 850 1080 870 {lab=vss}
C {lab_pin.sym} 1080 870 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 820 0 0 {name=cw_ncp model=cparasitic C=5f spiceprefix=X}
N 1200 790 1200 770 {lab=ncp}
C {lab_pin.sym} 1200 770 0 1 {name=l171 sig_type=std_logic lab=ncp}
N 1200 850 1200 870 {lab=vss}
C {lab_pin.sym} 1200 870 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 820 0 0 {name=cw_st model=cparasitic C=5f spiceprefix=X}
N 1320 790 1320 770 {lab=st}
C {lab_pin.sym} 1320 770 0 1 {name=l173 sig_type=std_logic lab=st}
N 1320 850 1320 870 {lab=vss}
C {lab_pin.sym} 1320 870 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 820 0 0 {name=cw_na model=cparasitic C=5f spiceprefix=X}
N 1440 790 1440 770 {lab=na}
C {lab_pin.sym} 1440 770 0 1 {name=l175 sig_type=std_logic lab=na}
N 1440 850 1440 870 {lab=vss}
C {lab_pin.sym} 1440 870 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 820 0 0 {name=cw_nsh model=cparasitic C=5f spiceprefix=X}
N 1560 790 1560 770 {lab=nsh}
C {lab_pin.sym} 1560 770 0 1 {name=l177 sig_type=std_logic lab=nsh}
N 1560 850 1560 870 {lab=vss}
C {lab_pin.sym} 1560 870 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 820 0 0 {name=cw_nd model=cparasitic C=5f spiceprefix=X}
N 1680 790 1680 770 {lab=nd}
C {lab_pin.sym} 1680 770 0 1 {name=l179 sig_type=std_logic lab=nd}
N 1680 850 1680 870 {lab=vss}
C {lab_pin.sym} 1680 870 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 820 0 0 {name=cw_nph model=cparasitic C=5f spiceprefix=X}
N 1800 790 1800 770 {lab=nph}
C {lab_pin.sym} 1800 770 0 1 {name=l181 sig_type=std_logic lab=nph}
N 1800 850 1800 870 {lab=vss}
C {lab_pin.sym} 1800 870 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 820 0 0 {name=cw_ib_amp model=cparasitic C=5f spiceprefix=X}
N 1920 790 1920 770 {lab=ib_amp}
C {lab_pin.sym} 1920 770 0 1 {name=l183 sig_type=std_logic lab=ib_amp}
N 1920 850 1920 870 {lab=vss}
C {lab_pin.sym} 1920 870 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 820 0 0 {name=cw_ib_sh model=cparasitic C=5f spiceprefix=X}
N 2040 790 2040 770 {lab=ib_sh}
C {lab_pin.sym} 2040 770 0 1 {name=l185 sig_type=std_logic lab=ib_sh}
N 2040 850 2040 870 {lab=vss}
C {lab_pin.sym} 2040 870 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 820 0 0 {name=cw_ib_dac model=cparasitic C=5f spiceprefix=X}
N 2160 790 2160 770 {lab=ib_dac}
C {lab_pin.sym} 2160 770 0 1 {name=l187 sig_type=std_logic lab=ib_dac}
N 2160 850 2160 870 {lab=vss}
C {lab_pin.sym} 2160 870 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 820 0 0 {name=cw_ib_ph model=cparasitic C=5f spiceprefix=X}
N 2280 790 2280 770 {lab=ib_ph}
C {lab_pin.sym} 2280 770 0 1 {name=l189 sig_type=std_logic lab=ib_ph}
N 2280 850 2280 870 {lab=vss}
C {lab_pin.sym} 2280 870 0 1 {name=l190 sig_type=std_logic lab=vss}
