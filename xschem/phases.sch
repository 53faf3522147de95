v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {phases: clk (vddd level) to the four switch phases at vdd and their complements
p1a, p1d high while clk is high, p2a, p2d while it is low
p1a and p2a fall about 0.3 us before p1d and p2d (ra1, ca1 and ra2, ca2)
p1d and p2d never overlap, with about 0.4 us between them (rn1, cn1 and rn2, cn2)
2.8 to 3.3 V, vddd 1.08 to 1.32 V, no static current} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=vddd}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=p1a}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=p1a_b}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=p1d}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=p1d_b}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=p2a}
C {devices/opin.sym} -400 -30 0 0 {name=p10 lab=p2a_b}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=p2d}
C {devices/opin.sym} -400 30 0 0 {name=p12 lab=p2d_b}

T {input buffer on vddd} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=mclk_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=mclk_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wide pmos: only 1.08 V of drive} 0 120 0 0 0.2 0.2 {}

T {level shifter vddd to vdd} 300 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=mls_p1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=ls_b}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=mls_n1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=ls_b}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -60 0 0 {name=mls_p2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l18 sig_type=std_logic lab=ls_b}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=mls_n2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 480 60 0 0 {name=l22 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 520 90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 60 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long weak pmos, wide nmos: flips with vddd at 1.08 V against vdd at 3.3 V} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -60 0 0 {name=mck_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l26 sig_type=std_logic lab=ls_b}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l27 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=mck_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l29 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 680 60 0 0 {name=l30 sig_type=std_logic lab=ls_b}
C {devices/lab_pin.sym} 720 90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 60 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -60 0 0 {name=mckb_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l34 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l35 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 60 0 0 {name=mckb_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l37 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 880 60 0 0 {name=l38 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 920 90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l40 sig_type=std_logic lab=vss}
T {ck follows clk, ck_b is its complement} 700 120 0 0 0.2 0.2 {}

T {phase 1} 0 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=mnor1_pa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l102 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l103 sig_type=std_logic lab=nor1_mid}
C {devices/lab_pin.sym} 20 440 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=mnor1_pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l105 sig_type=std_logic lab=nor1_mid}
C {devices/lab_pin.sym} -20 540 0 0 {name=l106 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l107 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 540 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=mnor1_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l109 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l110 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 20 690 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 660 0 0 {name=mnor1_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 630 0 1 {name=l113 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 100 660 0 0 {name=l114 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 140 690 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 660 0 1 {name=l116 sig_type=std_logic lab=vss}
T {n1 high only after the other phase's delayed edge has gone low} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 540 0 0 {name=madv1_ip l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 540 0 0 {name=l118 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 570 0 1 {name=l119 sig_type=std_logic lab=adv1_in}
C {devices/lab_pin.sym} 320 540 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=madv1_in l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l121 sig_type=std_logic lab=adv1_in}
C {devices/lab_pin.sym} 280 660 0 0 {name=l122 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 690 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 660 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=ra1 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l125 sig_type=std_logic lab=adv1_in}
C {devices/lab_pin.sym} 500 630 0 0 {name=l126 sig_type=std_logic lab=adv1_rc}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=ca1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l127 sig_type=std_logic lab=adv1_rc}
C {devices/lab_pin.sym} 600 630 0 0 {name=l128 sig_type=std_logic lab=vss}
T {advance: 200 k and 2 pF, about 0.3 us} 450 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 540 0 0 {name=madv1_op l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 510 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 540 0 0 {name=l130 sig_type=std_logic lab=adv1_rc}
C {devices/lab_pin.sym} 770 570 0 1 {name=l131 sig_type=std_logic lab=n1_late}
C {devices/lab_pin.sym} 770 540 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 660 0 0 {name=madv1_on l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 630 0 1 {name=l133 sig_type=std_logic lab=n1_late}
C {devices/lab_pin.sym} 730 660 0 0 {name=l134 sig_type=std_logic lab=adv1_rc}
C {devices/lab_pin.sym} 770 690 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 660 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 440 0 0 {name=mdel1_pa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 440 0 0 {name=l138 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l139 sig_type=std_logic lab=del1_mid}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 540 0 0 {name=mdel1_pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l141 sig_type=std_logic lab=del1_mid}
C {devices/lab_pin.sym} 980 540 0 0 {name=l142 sig_type=std_logic lab=n1_late}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l143 sig_type=std_logic lab=del1_n}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 660 0 0 {name=mdel1_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l145 sig_type=std_logic lab=del1_n}
C {devices/lab_pin.sym} 980 660 0 0 {name=l146 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 660 0 0 {name=mdel1_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l149 sig_type=std_logic lab=del1_n}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l150 sig_type=std_logic lab=n1_late}
C {devices/lab_pin.sym} 1140 690 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l152 sig_type=std_logic lab=vss}
T {delayed phase rises with n1 and falls after n1_late} 1000 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 540 0 0 {name=mdrv1d_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l154 sig_type=std_logic lab=del1_n}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l155 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1320 540 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=mdrv1d_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l157 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l158 sig_type=std_logic lab=del1_n}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 540 0 0 {name=mdrv1db_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l162 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l163 sig_type=std_logic lab=p1d_b}
C {devices/lab_pin.sym} 1520 540 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=mdrv1db_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l165 sig_type=std_logic lab=p1d_b}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l166 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 540 0 0 {name=mdrv1ab_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l170 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l171 sig_type=std_logic lab=p1a_b}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 660 0 0 {name=mdrv1ab_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l173 sig_type=std_logic lab=p1a_b}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l174 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 540 0 0 {name=mdrv1a_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 540 0 0 {name=l178 sig_type=std_logic lab=p1a_b}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l179 sig_type=std_logic lab=p1a}
C {devices/lab_pin.sym} 1920 540 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 660 0 0 {name=mdrv1a_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l181 sig_type=std_logic lab=p1a}
C {devices/lab_pin.sym} 1880 660 0 0 {name=l182 sig_type=std_logic lab=p1a_b}
C {devices/lab_pin.sym} 1920 690 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 660 0 1 {name=l184 sig_type=std_logic lab=vss}
T {switch drivers, 2 and 4 um for some 50 fF of switch gates and wire} 1300 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 540 0 0 {name=mgap1_ip l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l186 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l187 sig_type=std_logic lab=gap1_in}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 660 0 0 {name=mgap1_in l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l189 sig_type=std_logic lab=gap1_in}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l190 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2300 600 0 0 {name=rn1 w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 570 0 0 {name=l193 sig_type=std_logic lab=gap1_in}
C {devices/lab_pin.sym} 2300 630 0 0 {name=l194 sig_type=std_logic lab=gap1_rc}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=cn1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l195 sig_type=std_logic lab=gap1_rc}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l196 sig_type=std_logic lab=vss}
T {non-overlap: 300 k and 2 pF, about 0.4 us} 2250 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 540 0 0 {name=mgap1_op l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 510 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2530 540 0 0 {name=l198 sig_type=std_logic lab=gap1_rc}
C {devices/lab_pin.sym} 2570 570 0 1 {name=l199 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2570 540 0 1 {name=l1100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 660 0 0 {name=mgap1_on l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 630 0 1 {name=l1101 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2530 660 0 0 {name=l1102 sig_type=std_logic lab=gap1_rc}
C {devices/lab_pin.sym} 2570 690 0 1 {name=l1103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2570 660 0 1 {name=l1104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 600 0 0 {name=cw1_n model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l1105 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l1106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 600 0 0 {name=cw1_x model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l1107 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l1108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 600 0 0 {name=cw1_d model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2900 570 0 0 {name=l1109 sig_type=std_logic lab=del1_n}
C {devices/lab_pin.sym} 2900 630 0 0 {name=l1110 sig_type=std_logic lab=vss}
T {estimated wire loads} 2700 720 0 0 0.2 0.2 {}

T {phase 2} 0 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=mnor2_pa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l202 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l203 sig_type=std_logic lab=nor2_mid}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1140 0 0 {name=mnor2_pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l205 sig_type=std_logic lab=nor2_mid}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l206 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l207 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=mnor2_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l209 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l210 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1260 0 0 {name=mnor2_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 1230 0 1 {name=l213 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 100 1260 0 0 {name=l214 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 140 1290 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 1260 0 1 {name=l216 sig_type=std_logic lab=vss}
T {n2 high only after the other phase's delayed edge has gone low} 0 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1140 0 0 {name=madv2_ip l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l218 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l219 sig_type=std_logic lab=adv2_in}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1260 0 0 {name=madv2_in l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l221 sig_type=std_logic lab=adv2_in}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l222 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=ra2 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l225 sig_type=std_logic lab=adv2_in}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l226 sig_type=std_logic lab=adv2_rc}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=ca2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l227 sig_type=std_logic lab=adv2_rc}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l228 sig_type=std_logic lab=vss}
T {advance: 200 k and 2 pF, about 0.3 us} 450 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1140 0 0 {name=madv2_op l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1110 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 1140 0 0 {name=l230 sig_type=std_logic lab=adv2_rc}
C {devices/lab_pin.sym} 770 1170 0 1 {name=l231 sig_type=std_logic lab=n2_late}
C {devices/lab_pin.sym} 770 1140 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1260 0 0 {name=madv2_on l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1230 0 1 {name=l233 sig_type=std_logic lab=n2_late}
C {devices/lab_pin.sym} 730 1260 0 0 {name=l234 sig_type=std_logic lab=adv2_rc}
C {devices/lab_pin.sym} 770 1290 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 1260 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1040 0 0 {name=mdel2_pa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l238 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l239 sig_type=std_logic lab=del2_mid}
C {devices/lab_pin.sym} 1020 1040 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1140 0 0 {name=mdel2_pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l241 sig_type=std_logic lab=del2_mid}
C {devices/lab_pin.sym} 980 1140 0 0 {name=l242 sig_type=std_logic lab=n2_late}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l243 sig_type=std_logic lab=del2_n}
C {devices/lab_pin.sym} 1020 1140 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1260 0 0 {name=mdel2_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l245 sig_type=std_logic lab=del2_n}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l246 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1260 0 0 {name=mdel2_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l249 sig_type=std_logic lab=del2_n}
C {devices/lab_pin.sym} 1100 1260 0 0 {name=l250 sig_type=std_logic lab=n2_late}
C {devices/lab_pin.sym} 1140 1290 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1260 0 1 {name=l252 sig_type=std_logic lab=vss}
T {delayed phase rises with n2 and falls after n2_late} 1000 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1140 0 0 {name=mdrv2d_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1110 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1140 0 0 {name=l254 sig_type=std_logic lab=del2_n}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l255 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1320 1140 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1260 0 0 {name=mdrv2d_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l257 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1280 1260 0 0 {name=l258 sig_type=std_logic lab=del2_n}
C {devices/lab_pin.sym} 1320 1290 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1260 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1140 0 0 {name=mdrv2db_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1110 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1140 0 0 {name=l262 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l263 sig_type=std_logic lab=p2d_b}
C {devices/lab_pin.sym} 1520 1140 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1260 0 0 {name=mdrv2db_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l265 sig_type=std_logic lab=p2d_b}
C {devices/lab_pin.sym} 1480 1260 0 0 {name=l266 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1260 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1140 0 0 {name=mdrv2ab_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1140 0 0 {name=l270 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l271 sig_type=std_logic lab=p2a_b}
C {devices/lab_pin.sym} 1720 1140 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1260 0 0 {name=mdrv2ab_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l273 sig_type=std_logic lab=p2a_b}
C {devices/lab_pin.sym} 1680 1260 0 0 {name=l274 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1720 1290 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1260 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1140 0 0 {name=mdrv2a_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1110 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 1140 0 0 {name=l278 sig_type=std_logic lab=p2a_b}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l279 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 1920 1140 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1260 0 0 {name=mdrv2a_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l281 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 1880 1260 0 0 {name=l282 sig_type=std_logic lab=p2a_b}
C {devices/lab_pin.sym} 1920 1290 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1260 0 1 {name=l284 sig_type=std_logic lab=vss}
T {switch drivers, 2 and 4 um for some 50 fF of switch gates and wire} 1300 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1140 0 0 {name=mgap2_ip l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1140 0 0 {name=l286 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l287 sig_type=std_logic lab=gap2_in}
C {devices/lab_pin.sym} 2120 1140 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1260 0 0 {name=mgap2_in l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l289 sig_type=std_logic lab=gap2_in}
C {devices/lab_pin.sym} 2080 1260 0 0 {name=l290 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1260 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2300 1200 0 0 {name=rn2 w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l293 sig_type=std_logic lab=gap2_in}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l294 sig_type=std_logic lab=gap2_rc}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=cn2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l295 sig_type=std_logic lab=gap2_rc}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l296 sig_type=std_logic lab=vss}
T {non-overlap: 300 k and 2 pF, about 0.4 us} 2250 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 1140 0 0 {name=mgap2_op l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 1110 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2530 1140 0 0 {name=l298 sig_type=std_logic lab=gap2_rc}
C {devices/lab_pin.sym} 2570 1170 0 1 {name=l299 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2570 1140 0 1 {name=l2100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 1260 0 0 {name=mgap2_on l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 1230 0 1 {name=l2101 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2530 1260 0 0 {name=l2102 sig_type=std_logic lab=gap2_rc}
C {devices/lab_pin.sym} 2570 1290 0 1 {name=l2103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2570 1260 0 1 {name=l2104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=cw2_n model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2700 1170 0 0 {name=l2105 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2700 1230 0 0 {name=l2106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1200 0 0 {name=cw2_x model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l2107 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l2108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 1200 0 0 {name=cw2_d model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2900 1170 0 0 {name=l2109 sig_type=std_logic lab=del2_n}
C {devices/lab_pin.sym} 2900 1230 0 0 {name=l2110 sig_type=std_logic lab=vss}
T {estimated wire loads} 2700 1320 0 0 0.2 0.2 {}
