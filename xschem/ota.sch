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
T {ota: Miller two-stage op-amp, PMOS input pair, NMOS second stage
vdd 2.8 to 3.3 V, 0 to 70 C, inputs near 0.4 vdd, out 0.4 vdd +/- 0.35 V
ib: the bias block sinks 5 uA out of this pin at tt, 0.68 to 1.35 times that over corners
90 uA from vdd at tt: 5 uA bias diode, 35 uA tail, 50 uA second stage
Cc 80 pF, Rz 2.65 kOhm
schematic at tt, ota testbench: A0 93 dB, GBW 567 kHz, reset-loop phase margin 77 deg, gm1 0.29 mS, gm2 0.79 mS} -300 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=mbias[1:0] l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode: 2 units of 2.5 uA, Vsg about 0.8 V} -96 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=mtail[13:0] l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail: 14 units, 35 uA} 304 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -400 0 0 {name=msrc[19:0] l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second-stage source: 20 units, 50 uA} 1184 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -220 0 0 {name=minn l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -220 0 0 {name=minp l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l20 sig_type=std_logic lab=tail}
T {input pair: 17.5 uA each, wide for weak inversion, GBW = gm1 / (2 pi Cc)} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -40 0 0 {name=mmird[6:0] l=2u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -40 0 0 {name=mmir[6:0] l=2u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mirror load: 7 units each, the mdrv unit, so x1 rests at the diode voltage} 240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -40 0 0 {name=mdrv[19:0] l=2u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l29 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {second stage: 20 units, 50 uA, gm2 sized against the 107 pF reset load} 1184 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 992 -220 0 0 {name=rz w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 992 -250 0 1 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 992 -190 0 1 {name=l34 sig_type=std_logic lab=ncz}
T {rz: 10 squares, 2.65 kOhm, its zero near 1.4 MHz lifts the reset-loop margin} 1024 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 992 -120 0 0 {name=cc[15:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 992 -150 0 1 {name=l35 sig_type=std_logic lab=ncz}
C {devices/lab_pin.sym} 992 -90 0 1 {name=l36 sig_type=std_logic lab=out}
T {cc: 16 x 5 pF MIM, bottom plate on out} 1024 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 160 0 0 {name=cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 190 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 432 160 0 0 {name=cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 432 130 0 1 {name=l39 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 432 190 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 624 160 0 0 {name=cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 624 130 0 1 {name=l41 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 624 190 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 816 160 0 0 {name=cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 816 130 0 1 {name=l43 sig_type=std_logic lab=ncz}
C {devices/lab_pin.sym} 816 190 0 1 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire loads, 5 fF a node} 240 220 0 0 0.2 0.2 {}
