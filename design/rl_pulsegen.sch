v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=ref_p}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=ref_n}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=isig}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=icc}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=b0}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=b1}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=b2}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=b3}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=b4}
C {opin.sym} -200 -200 0 0 {name=p11 lab=rl_p}
C {opin.sym} -200 -180 0 0 {name=p12 lab=rl_n}
C {opin.sym} -200 -160 0 0 {name=p13 lab=ctr_p}
C {opin.sym} -200 -140 0 0 {name=p14 lab=ctr_n}
C {opin.sym} -200 -120 0 0 {name=p15 lab=clr_p}
C {opin.sym} -200 -100 0 0 {name=p16 lab=clr_n}
C {iopin.sym} -200 -80 0 0 {name=p17 lab=VCC}
C {iopin.sym} -200 -60 0 0 {name=p18 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {bias diode, 0.84 V at 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=d1_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=d0_p}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=s1sig}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
T {signal pair, ring stage scaled down} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=d1_p}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=d0_n}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=s1sig}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=GND}
T {signal pair, ring stage scaled down} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=d1_n}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=d1_p}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=s1cc}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=GND}
T {cross-coupled pair} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=d1_p}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=d1_n}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=s1cc}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=GND}
T {cross-coupled pair} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=1.0e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=VCC}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=d1_p}
T {300 mV swing} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R2 w=1.0e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l23 lab=VCC}
C {lab_pin.sym} 1920 30 0 0 {name=l24 lab=d1_n}
T {300 mV swing} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=M2 l=0.5u w=22u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l25 lab=s1sig}
C {lab_pin.sym} 2220 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 2260 30 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 2260 0 0 1 {name=l28 lab=GND}
T {signal tail, three times the cross-coupled tail as in the ring, 150 uA in all for a 55 ps pulse} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M3 l=0.5u w=7.3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=s1cc}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 20 290 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 20 260 0 1 {name=l32 lab=GND}
T {cross-coupled tail} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 260 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l33 lab=d1_p}
C {lab_pin.sym} 320 290 0 0 {name=l34 lab=GND}
T {estimated wire} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 260 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l35 lab=d1_n}
C {lab_pin.sym} 640 290 0 0 {name=l36 lab=GND}
T {estimated wire} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 520 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 490 0 1 {name=l69 lab=VCC}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=d1_p}
C {lab_pin.sym} 1620 550 0 1 {name=l71 lab=bp}
C {lab_pin.sym} 1620 520 0 1 {name=l72 lab=GND}
T {level shift for the lower pair} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 520 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 490 0 1 {name=l73 lab=VCC}
C {lab_pin.sym} 1900 520 0 0 {name=l74 lab=d1_n}
C {lab_pin.sym} 1940 550 0 1 {name=l75 lab=bn}
C {lab_pin.sym} 1940 520 0 1 {name=l76 lab=GND}
T {level shift for the lower pair} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 520 0 0 {name=M6 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l77 lab=bp}
C {lab_pin.sym} 2220 520 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 2260 550 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 2260 520 0 1 {name=l80 lab=GND}
T {light sink, the follower drives one base} 2280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M7 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l81 lab=bn}
C {lab_pin.sym} -20 780 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 20 810 0 1 {name=l83 lab=GND}
C {lab_pin.sym} 20 780 0 1 {name=l84 lab=GND}
T {light sink, the follower drives one base} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 780 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 750 0 1 {name=l85 lab=pn}
C {lab_pin.sym} 300 780 0 0 {name=l86 lab=d0_p}
C {lab_pin.sym} 340 810 0 1 {name=l87 lab=pa}
C {lab_pin.sym} 340 780 0 1 {name=l88 lab=GND}
T {upper pair on the reference} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 780 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 750 0 1 {name=l89 lab=pp}
C {lab_pin.sym} 620 780 0 0 {name=l90 lab=d0_n}
C {lab_pin.sym} 660 810 0 1 {name=l91 lab=pa}
C {lab_pin.sym} 660 780 0 1 {name=l92 lab=GND}
T {upper pair on the reference} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 780 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 750 0 1 {name=l93 lab=pa}
C {lab_pin.sym} 940 780 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 980 810 0 1 {name=l95 lab=ptail}
C {lab_pin.sym} 980 780 0 1 {name=l96 lab=GND}
T {lower pair on the delayed reference} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 780 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 750 0 1 {name=l97 lab=pc}
C {lab_pin.sym} 1260 780 0 0 {name=l98 lab=bp}
C {lab_pin.sym} 1300 810 0 1 {name=l99 lab=ptail}
C {lab_pin.sym} 1300 780 0 1 {name=l100 lab=GND}
T {lower pair on the delayed reference} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 780 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 750 0 1 {name=l101 lab=pp}
C {lab_pin.sym} 1580 780 0 0 {name=l102 lab=VCC}
C {lab_pin.sym} 1620 810 0 1 {name=l103 lab=pc}
C {lab_pin.sym} 1620 780 0 1 {name=l104 lab=GND}
T {cascode keeps Vce of the lower pair near one Vbe} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 780 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 1 {name=l105 lab=pc}
C {lab_pin.sym} 1900 780 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 1940 810 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 1940 780 0 1 {name=l108 lab=GND}
T {bleed holds the idle cascode emitter one Vbe below VCC} 1960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 780 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 1 {name=l109 lab=pn}
C {lab_pin.sym} 2220 780 0 0 {name=l110 lab=ibias}
C {lab_pin.sym} 2260 810 0 1 {name=l111 lab=GND}
C {lab_pin.sym} 2260 780 0 1 {name=l112 lab=GND}
T {matches the cascode bleed on the other output} 2280 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R5 w=1.0e-6 l=4.38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l113 lab=VCC}
C {lab_pin.sym} 0 1070 0 0 {name=l114 lab=pp}
T {300 mV swing} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=R6 w=1.0e-6 l=4.38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 0 {name=l115 lab=VCC}
C {lab_pin.sym} 320 1070 0 0 {name=l116 lab=pn}
T {300 mV swing} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=M10 l=0.5u w=50u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l117 lab=ptail}
C {lab_pin.sym} 620 1040 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 660 1070 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 660 1040 0 1 {name=l120 lab=GND}
T {pulse AND tail} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1040 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1010 0 1 {name=l121 lab=VCC}
C {lab_pin.sym} 940 1040 0 0 {name=l122 lab=pp}
C {lab_pin.sym} 980 1070 0 1 {name=l123 lab=rl_p}
C {lab_pin.sym} 980 1040 0 1 {name=l124 lab=GND}
T {output follower into the ring realignment pairs} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 1040 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1010 0 1 {name=l125 lab=VCC}
C {lab_pin.sym} 1260 1040 0 0 {name=l126 lab=pn}
C {lab_pin.sym} 1300 1070 0 1 {name=l127 lab=rl_n}
C {lab_pin.sym} 1300 1040 0 1 {name=l128 lab=GND}
T {output follower into the ring realignment pairs} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=M11 l=0.5u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l129 lab=rl_p}
C {lab_pin.sym} 1580 1040 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 1620 1070 0 1 {name=l131 lab=GND}
C {lab_pin.sym} 1620 1040 0 1 {name=l132 lab=GND}
T {pulls the realignment bases down within the pulse} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1040 0 0 {name=M12 l=0.5u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l133 lab=rl_n}
C {lab_pin.sym} 1900 1040 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 1940 1070 0 1 {name=l135 lab=GND}
C {lab_pin.sym} 1940 1040 0 1 {name=l136 lab=GND}
T {pulls the realignment bases down within the pulse} 1960 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1040 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1010 0 1 {name=l137 lab=ctr_n}
C {lab_pin.sym} 2220 1040 0 0 {name=l138 lab=c0_p}
C {lab_pin.sym} 2260 1070 0 1 {name=l139 lab=ca}
C {lab_pin.sym} 2260 1040 0 1 {name=l140 lab=GND}
T {dummy AND on the reference, so ctr follows the pulse's rising edge as stage 0's crossing does} 2280 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 1 {name=l141 lab=ctr_p}
C {lab_pin.sym} -20 1300 0 0 {name=l142 lab=c0_n}
C {lab_pin.sym} 20 1330 0 1 {name=l143 lab=ca}
C {lab_pin.sym} 20 1300 0 1 {name=l144 lab=GND}
T {dummy AND, upper pair} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1300 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1270 0 1 {name=l145 lab=ca}
C {lab_pin.sym} 300 1300 0 0 {name=l146 lab=ca}
C {lab_pin.sym} 340 1330 0 1 {name=l147 lab=ctail}
C {lab_pin.sym} 340 1300 0 1 {name=l148 lab=GND}
T {stands in for the conducting lower device of the pulse AND} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1300 0 0 {name=R7 w=1.0e-6 l=9.38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1270 0 0 {name=l149 lab=VCC}
C {lab_pin.sym} 640 1330 0 0 {name=l150 lab=ctr_p}
T {300 mV swing} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1300 0 0 {name=R8 w=1.0e-6 l=9.38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1270 0 0 {name=l151 lab=VCC}
C {lab_pin.sym} 960 1330 0 0 {name=l152 lab=ctr_n}
T {300 mV swing} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=M13 l=0.5u w=24u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l153 lab=ctail}
C {lab_pin.sym} 1260 1300 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 1300 1330 0 1 {name=l155 lab=GND}
C {lab_pin.sym} 1300 1300 0 1 {name=l156 lab=GND}
T {dummy AND tail} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l157 lab=ctr_p}
C {lab_pin.sym} 1600 1330 0 0 {name=l158 lab=GND}
T {estimated wire to the replica ring_buf} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 1300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l159 lab=ctr_n}
C {lab_pin.sym} 1920 1330 0 0 {name=l160 lab=GND}
T {estimated wire to the replica ring_buf} 1960 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1300 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1270 0 1 {name=l161 lab=clr_n}
C {lab_pin.sym} 2220 1300 0 0 {name=l162 lab=ref_n}
C {lab_pin.sym} 2260 1330 0 1 {name=l163 lab=ka}
C {lab_pin.sym} 2260 1300 0 1 {name=l164 lab=GND}
T {pair degenerated by a capacitor} 2280 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1530 0 1 {name=l165 lab=clr_p}
C {lab_pin.sym} -20 1560 0 0 {name=l166 lab=ref_p}
C {lab_pin.sym} 20 1590 0 1 {name=l167 lab=kb}
C {lab_pin.sym} 20 1560 0 1 {name=l168 lab=GND}
T {pair degenerated by a capacitor} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=M14 l=0.5u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l169 lab=ka}
C {lab_pin.sym} 300 1560 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 340 1590 0 1 {name=l171 lab=GND}
C {lab_pin.sym} 340 1560 0 1 {name=l172 lab=GND}
T {each side keeps its own current, so the idle outputs are equal} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1560 0 0 {name=M15 l=0.5u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l173 lab=kb}
C {lab_pin.sym} 620 1560 0 0 {name=l174 lab=ibias}
C {lab_pin.sym} 660 1590 0 1 {name=l175 lab=GND}
C {lab_pin.sym} 660 1560 0 1 {name=l176 lab=GND}
T {each side keeps its own current, so the idle outputs are equal} 680 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1560 0 0 {name=C7 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1530 0 0 {name=l177 lab=ka}
C {lab_pin.sym} 960 1590 0 0 {name=l178 lab=kb}
T {sets the clear length, one side carries both currents until it recharges} 1000 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1560 0 0 {name=R9 w=0.5e-6 l=15.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1530 0 0 {name=l179 lab=VCC}
C {lab_pin.sym} 1280 1590 0 0 {name=l180 lab=clr_p}
T {400 mV while the clear is asserted} 1320 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1560 0 0 {name=R10 w=0.5e-6 l=15.15e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1530 0 0 {name=l181 lab=VCC}
C {lab_pin.sym} 1600 1590 0 0 {name=l182 lab=clr_n}
T {400 mV while the clear is asserted} 1640 1600 0 0 0.2 0.2 {}
T {PULSE PATH, quarter ring stage with band loads: the pulse follows ctr by a share of the stage delay} 0 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 1940 0 0 {name=RD1 w=1e-6 l=4.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 1940 0 0 {name=RD2 w=1e-6 l=4.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {four ring loads, same swing at a quarter of the current} 160 1950 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 1910 0 0 {name=l1001 lab=VCC}
C {lab_pin.sym} 460 1910 0 0 {name=l1002 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 120 2100 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 440 2100 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 760 2100 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 2100 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
T {ring stage's signal pair} 150 2140 0 0 0.2 0.2 {}
T {ring stage's cross-coupled pair} 790 2140 0 0 0.2 0.2 {}
N 140 1970 140 2070 {lab=d0_n}
N 460 1970 460 2070 {lab=d0_p}
N 140 2000 780 2000 {lab=d0_n}
N 780 2000 780 2070 {lab=d0_n}
N 460 2030 1100 2030 {lab=d0_p}
N 1100 2030 1100 2070 {lab=d0_p}
C {lab_pin.sym} 100 1970 0 0 {name=l1003 lab=d0_n}
C {lab_pin.sym} 500 1970 0 1 {name=l1004 lab=d0_p}
N 100 1970 140 1970 {lab=d0_n}
N 460 1970 500 1970 {lab=d0_p}
C {lab_pin.sym} 100 2100 0 0 {name=l1005 lab=ref_p}
C {lab_pin.sym} 420 2100 0 0 {name=l1006 lab=ref_n}
C {lab_pin.sym} 740 2100 0 0 {name=l1007 lab=d0_p}
C {lab_pin.sym} 1060 2100 0 0 {name=l1008 lab=d0_n}
C {lab_pin.sym} 140 2100 0 1 {name=l1009 lab=GND}
C {lab_pin.sym} 460 2100 0 1 {name=l1010 lab=GND}
C {lab_pin.sym} 780 2100 0 1 {name=l1011 lab=GND}
C {lab_pin.sym} 1100 2100 0 1 {name=l1012 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2260 0 0 {name=MD1 l=0.5e-6 w=2e-6 ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2260 0 0 {name=MD2 l=0.5e-6 w=1e-6 ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
N 140 2130 140 2180 {lab=d0s}
N 460 2130 460 2180 {lab=d0s}
N 140 2180 460 2180 {lab=d0s}
N 280 2230 280 2180 {lab=d0s}
N 780 2130 780 2180 {lab=d0c}
N 1100 2130 1100 2180 {lab=d0c}
N 780 2180 1100 2180 {lab=d0c}
N 920 2230 920 2180 {lab=d0c}
C {lab_pin.sym} 240 2260 0 0 {name=l1013 lab=isig}
C {lab_pin.sym} 880 2260 0 0 {name=l1014 lab=icc}
C {lab_pin.sym} 280 2290 0 1 {name=l1015 lab=GND}
C {lab_pin.sym} 280 2260 0 1 {name=l1016 lab=GND}
C {lab_pin.sym} 920 2290 0 1 {name=l1017 lab=GND}
C {lab_pin.sym} 920 2260 0 1 {name=l1018 lab=GND}
T {12 of the ring tail's 46 fingers on isig} 290 2300 0 0 0.2 0.2 {}
T {12 of the ring tail's 48 fingers on icc} 930 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1980 0 0 {name=CDW1 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1460 1980 0 0 {name=CDW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1300 1950 0 0 {name=l1019 lab=d0_p}
C {lab_pin.sym} 1460 1950 0 0 {name=l1020 lab=d0_n}
C {lab_pin.sym} 1300 2010 0 0 {name=l1021 lab=GND}
C {lab_pin.sym} 1460 2010 0 0 {name=l1022 lab=GND}
T {estimated wire} 1320 2020 0 0 0.2 0.2 {}
T {CTR PATH, the same stage without band loads, so the fixed delays cancel} 0 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 2540 0 0 {name=RE1 w=1e-6 l=4.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 2540 0 0 {name=RE2 w=1e-6 l=4.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {four ring loads, same swing at a quarter of the current} 160 2550 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 2510 0 0 {name=l1023 lab=VCC}
C {lab_pin.sym} 460 2510 0 0 {name=l1024 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 120 2700 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 440 2700 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 760 2700 0 0 {name=QE3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 2700 0 0 {name=QE4 model=npn13G2 spiceprefix=X Nx=1}
T {ring stage's signal pair} 150 2740 0 0 0.2 0.2 {}
T {ring stage's cross-coupled pair} 790 2740 0 0 0.2 0.2 {}
N 140 2570 140 2670 {lab=c0_n}
N 460 2570 460 2670 {lab=c0_p}
N 140 2600 780 2600 {lab=c0_n}
N 780 2600 780 2670 {lab=c0_n}
N 460 2630 1100 2630 {lab=c0_p}
N 1100 2630 1100 2670 {lab=c0_p}
C {lab_pin.sym} 100 2570 0 0 {name=l1025 lab=c0_n}
C {lab_pin.sym} 500 2570 0 1 {name=l1026 lab=c0_p}
N 100 2570 140 2570 {lab=c0_n}
N 460 2570 500 2570 {lab=c0_p}
C {lab_pin.sym} 100 2700 0 0 {name=l1027 lab=ref_p}
C {lab_pin.sym} 420 2700 0 0 {name=l1028 lab=ref_n}
C {lab_pin.sym} 740 2700 0 0 {name=l1029 lab=c0_p}
C {lab_pin.sym} 1060 2700 0 0 {name=l1030 lab=c0_n}
C {lab_pin.sym} 140 2700 0 1 {name=l1031 lab=GND}
C {lab_pin.sym} 460 2700 0 1 {name=l1032 lab=GND}
C {lab_pin.sym} 780 2700 0 1 {name=l1033 lab=GND}
C {lab_pin.sym} 1100 2700 0 1 {name=l1034 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2860 0 0 {name=ME1 l=0.5e-6 w=2e-6 ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2860 0 0 {name=ME2 l=0.5e-6 w=1e-6 ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
N 140 2730 140 2780 {lab=e0s}
N 460 2730 460 2780 {lab=e0s}
N 140 2780 460 2780 {lab=e0s}
N 280 2830 280 2780 {lab=e0s}
N 780 2730 780 2780 {lab=e0c}
N 1100 2730 1100 2780 {lab=e0c}
N 780 2780 1100 2780 {lab=e0c}
N 920 2830 920 2780 {lab=e0c}
C {lab_pin.sym} 240 2860 0 0 {name=l1035 lab=isig}
C {lab_pin.sym} 880 2860 0 0 {name=l1036 lab=icc}
C {lab_pin.sym} 280 2890 0 1 {name=l1037 lab=GND}
C {lab_pin.sym} 280 2860 0 1 {name=l1038 lab=GND}
C {lab_pin.sym} 920 2890 0 1 {name=l1039 lab=GND}
C {lab_pin.sym} 920 2860 0 1 {name=l1040 lab=GND}
T {12 of the ring tail's 46 fingers on isig} 290 2900 0 0 0.2 0.2 {}
T {12 of the ring tail's 48 fingers on icc} 930 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2580 0 0 {name=CEW1 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1460 2580 0 0 {name=CEW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1300 2550 0 0 {name=l1041 lab=c0_p}
C {lab_pin.sym} 1460 2550 0 0 {name=l1042 lab=c0_n}
C {lab_pin.sym} 1300 2610 0 0 {name=l1043 lab=GND}
C {lab_pin.sym} 1460 2610 0 0 {name=l1044 lab=GND}
T {estimated wire} 1320 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1960 0 0 {name=CDFP model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1930 0 0 {name=l1045 lab=d0_p}
C {lab_pin.sym} 1700 1990 0 0 {name=l1046 lab=GND}
T {fixed load, sets ctr on the stable point at typical} 1720 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1930 0 0 {name=l1047 lab=d0_p}
C {sg13g2_pr/cap_cmim.sym} 1900 1960 0 0 {name=CK0P0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 2040 0 0 {name=CK0P1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 1900 1990 1900 2010 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1900 2120 0 0 {name=CK0P2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 1900 2070 1900 2090 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1900 2200 0 0 {name=CK0P3 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 1900 2150 1900 2170 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1900 2280 0 0 {name=CK0P4 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 1900 2230 1900 2250 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1900 2360 0 0 {name=CK0P5 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 1900 2310 1900 2330 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1900 2440 0 0 {name=CK0P6 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 1900 2390 1900 2410 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1900 2520 0 0 {name=CK0P7 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 1900 2470 1900 2490 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 2630 0 0 {name=MS0P l=0.45e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 2550 1900 2600 {lab=}
C {lab_pin.sym} 1860 2630 0 0 {name=l1048 lab=b0}
C {lab_pin.sym} 1900 2660 0 1 {name=l1049 lab=GND}
C {lab_pin.sym} 1900 2630 0 1 {name=l1050 lab=GND}
T {b0: 1 band units, 8 in series} 1920 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1930 0 0 {name=l1051 lab=d0_p}
C {sg13g2_pr/cap_cmim.sym} 2100 1960 0 0 {name=CK1P0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 2040 0 0 {name=CK1P1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 2100 1990 2100 2010 {lab=}
C {sg13g2_pr/cap_cmim.sym} 2100 2120 0 0 {name=CK1P2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 2100 2070 2100 2090 {lab=}
C {sg13g2_pr/cap_cmim.sym} 2100 2200 0 0 {name=CK1P3 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 2100 2150 2100 2170 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2310 0 0 {name=MS1P l=0.45e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2100 2230 2100 2280 {lab=}
C {lab_pin.sym} 2060 2310 0 0 {name=l1052 lab=b1}
C {lab_pin.sym} 2100 2340 0 1 {name=l1053 lab=GND}
C {lab_pin.sym} 2100 2310 0 1 {name=l1054 lab=GND}
T {b1: 2 band units, 4 in series} 2120 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 1930 0 0 {name=l1055 lab=d0_p}
C {sg13g2_pr/cap_cmim.sym} 2300 1960 0 0 {name=CK2P0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 2040 0 0 {name=CK2P1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 2300 1990 2300 2010 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 2150 0 0 {name=MS2P l=0.45e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2300 2070 2300 2120 {lab=}
C {lab_pin.sym} 2260 2150 0 0 {name=l1056 lab=b2}
C {lab_pin.sym} 2300 2180 0 1 {name=l1057 lab=GND}
C {lab_pin.sym} 2300 2150 0 1 {name=l1058 lab=GND}
T {b2: 4 band units, 2 in series} 2320 2200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1930 0 0 {name=l1059 lab=d0_p}
C {sg13g2_pr/cap_cmim.sym} 2500 1960 0 0 {name=CK3P0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 2070 0 0 {name=MS3P l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2500 1990 2500 2040 {lab=}
C {lab_pin.sym} 2460 2070 0 0 {name=l1060 lab=b3}
C {lab_pin.sym} 2500 2100 0 1 {name=l1061 lab=GND}
C {lab_pin.sym} 2500 2070 0 1 {name=l1062 lab=GND}
T {b3: 8 band units} 2520 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 1930 0 0 {name=l1063 lab=d0_p}
C {sg13g2_pr/cap_cmim.sym} 2700 1960 0 0 {name=CK4P0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 2070 0 0 {name=MS4P l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 2700 1990 2700 2040 {lab=}
C {lab_pin.sym} 2660 2070 0 0 {name=l1064 lab=b4}
C {lab_pin.sym} 2700 2100 0 1 {name=l1065 lab=GND}
C {lab_pin.sym} 2700 2070 0 1 {name=l1066 lab=GND}
T {b4: 16 band units} 2720 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1960 0 0 {name=CDFN model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1930 0 0 {name=l1067 lab=d0_n}
C {lab_pin.sym} 2900 1990 0 0 {name=l1068 lab=GND}
T {fixed load, sets ctr on the stable point at typical} 2920 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 1930 0 0 {name=l1069 lab=d0_n}
C {sg13g2_pr/cap_cmim.sym} 3100 1960 0 0 {name=CK0N0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 2040 0 0 {name=CK0N1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3100 1990 3100 2010 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3100 2120 0 0 {name=CK0N2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3100 2070 3100 2090 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3100 2200 0 0 {name=CK0N3 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3100 2150 3100 2170 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3100 2280 0 0 {name=CK0N4 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3100 2230 3100 2250 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3100 2360 0 0 {name=CK0N5 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3100 2310 3100 2330 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3100 2440 0 0 {name=CK0N6 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3100 2390 3100 2410 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3100 2520 0 0 {name=CK0N7 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3100 2470 3100 2490 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 2630 0 0 {name=MS0N l=0.45e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3100 2550 3100 2600 {lab=}
C {lab_pin.sym} 3060 2630 0 0 {name=l1070 lab=b0}
C {lab_pin.sym} 3100 2660 0 1 {name=l1071 lab=GND}
C {lab_pin.sym} 3100 2630 0 1 {name=l1072 lab=GND}
T {b0: 1 band units, 8 in series} 3120 2680 0 0 0.2 0.2 {}
C {lab_pin.sym} 3300 1930 0 0 {name=l1073 lab=d0_n}
C {sg13g2_pr/cap_cmim.sym} 3300 1960 0 0 {name=CK1N0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3300 2040 0 0 {name=CK1N1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3300 1990 3300 2010 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3300 2120 0 0 {name=CK1N2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3300 2070 3300 2090 {lab=}
C {sg13g2_pr/cap_cmim.sym} 3300 2200 0 0 {name=CK1N3 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3300 2150 3300 2170 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 2310 0 0 {name=MS1N l=0.45e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3300 2230 3300 2280 {lab=}
C {lab_pin.sym} 3260 2310 0 0 {name=l1074 lab=b1}
C {lab_pin.sym} 3300 2340 0 1 {name=l1075 lab=GND}
C {lab_pin.sym} 3300 2310 0 1 {name=l1076 lab=GND}
T {b1: 2 band units, 4 in series} 3320 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 1930 0 0 {name=l1077 lab=d0_n}
C {sg13g2_pr/cap_cmim.sym} 3500 1960 0 0 {name=CK2N0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3500 2040 0 0 {name=CK2N1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
N 3500 1990 3500 2010 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 2150 0 0 {name=MS2N l=0.45e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 2070 3500 2120 {lab=}
C {lab_pin.sym} 3460 2150 0 0 {name=l1078 lab=b2}
C {lab_pin.sym} 3500 2180 0 1 {name=l1079 lab=GND}
C {lab_pin.sym} 3500 2150 0 1 {name=l1080 lab=GND}
T {b2: 4 band units, 2 in series} 3520 2200 0 0 0.2 0.2 {}
C {lab_pin.sym} 3700 1930 0 0 {name=l1081 lab=d0_n}
C {sg13g2_pr/cap_cmim.sym} 3700 1960 0 0 {name=CK3N0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 2070 0 0 {name=MS3N l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3700 1990 3700 2040 {lab=}
C {lab_pin.sym} 3660 2070 0 0 {name=l1082 lab=b3}
C {lab_pin.sym} 3700 2100 0 1 {name=l1083 lab=GND}
C {lab_pin.sym} 3700 2070 0 1 {name=l1084 lab=GND}
T {b3: 8 band units} 3720 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 1930 0 0 {name=l1085 lab=d0_n}
C {sg13g2_pr/cap_cmim.sym} 3900 1960 0 0 {name=CK4N0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 2070 0 0 {name=MS4N l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 3900 1990 3900 2040 {lab=}
C {lab_pin.sym} 3860 2070 0 0 {name=l1086 lab=b4}
C {lab_pin.sym} 3900 2100 0 1 {name=l1087 lab=GND}
C {lab_pin.sym} 3900 2070 0 1 {name=l1088 lab=GND}
T {b4: 16 band units} 3920 2120 0 0 0.2 0.2 {}
T {band unit 0.45 fF, 0.37 of a quarter ring stage's, for the stable point's move from N = 24 to 32} 1700 1880 0 0 0.2 0.2 {}
