v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -500 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -470 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -440 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -300 -410 0 0 {name=p6 lab=ib}
T {ota_sh: the sample-and-hold's op-amp, Miller two-stage like ota at a third of its current
vdd 2.8 to 3.3 V, 0 to 70 C, inputs at 0.4 vdd, out 0.4 vdd +/- 0.35 V into the ADC's 5 pF; ib sinks 5 uA at tt
at tt: 20.0 uA from vdd with the bias diode, A0 100.4 dB over the swing, GBW 0.58 MHz, margins 72 deg in R, 85 deg in S
and 82 deg in hold, 0.35 V settles to 0.01% in 5.0 us (signoff sim signoff/alpine_gauge.toml ota --corner tt, commit bba5696, schematic)} -300 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=mbias l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode: the 5 uA sink, one 10 um finger, as in ota} -96 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=mtail l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail: one finger, 5 uA} 304 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -400 0 0 {name=msrc l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second-stage source: 2 fingers, 10 uA, slews 5 pF at 2 V/us} 1184 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -220 0 0 {name=minn l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -220 0 0 {name=minp l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l20 sig_type=std_logic lab=tail}
T {input pair: 4 fingers of 10/2 um, 2.5 uA each in weak inversion, GBW = gm1 / (2 pi Cc) near 0.6 MHz} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -40 0 0 {name=mmird l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l23 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -40 0 0 {name=mmir l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l27 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 740 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mirror: 4/10 um in strong inversion; a 4/4 um mirror gave most of the white noise in hold} 240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=rdd w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 70 0 1 {name=l29 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 240 130 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=rdx w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 70 0 1 {name=l31 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 720 130 0 1 {name=l32 sig_type=std_logic lab=vss}
T {degeneration: 20 kOhm, 50 mV, halves the mirror's noise current} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -40 0 0 {name=mdrv l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l36 sig_type=std_logic lab=vss}
T {second stage: 2 fingers of 10/1 um, 10 uA in weak inversion, gm2 against 5 pF and 6 pF through sw7} 1184 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 992 -220 0 0 {name=rz w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 992 -250 0 1 {name=l37 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 992 -190 0 1 {name=l38 sig_type=std_logic lab=ncz}
T {rz: 30 squares, 7.8 kOhm, above 1/gm2 for a zero near the second pole} 1024 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 992 -120 0 0 {name=cc model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 992 -150 0 1 {name=l39 sig_type=std_logic lab=ncz}
C {devices/lab_pin.sym} 992 -90 0 1 {name=l40 sig_type=std_logic lab=out}
T {cc: 10 pF MIM, bottom plate on out; the white noise in hold goes as kT/Cc,
and 3 pF gave 1.9 uV at the input} 1024 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 260 0 0 {name=cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 240 230 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 290 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 260 0 0 {name=cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 230 0 1 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 400 290 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 260 0 0 {name=cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 1 {name=l45 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 560 290 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 260 0 0 {name=cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l47 sig_type=std_logic lab=ncz}
C {devices/lab_pin.sym} 720 290 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 260 0 0 {name=cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 230 0 1 {name=l49 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 880 290 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 260 0 0 {name=cw6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l51 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire loads, 5 fF a node} 240 320 0 0 0.2 0.2 {}
