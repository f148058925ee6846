v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=ref_p}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=ref_n}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {opin.sym} -200 -340 0 0 {name=p4 lab=rl_p}
C {opin.sym} -200 -320 0 0 {name=p5 lab=rl_n}
C {opin.sym} -200 -300 0 0 {name=p6 lab=ctr_p}
C {opin.sym} -200 -280 0 0 {name=p7 lab=ctr_n}
C {opin.sym} -200 -260 0 0 {name=p8 lab=clr_p}
C {opin.sym} -200 -240 0 0 {name=p9 lab=clr_n}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=VCC}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {bias diode, 0.84 V at 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=d1_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref_p}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=s1sig}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
T {signal pair, ring stage scaled down} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=d1_p}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ref_n}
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
C {lab_pin.sym} 300 780 0 0 {name=l86 lab=ref_p}
C {lab_pin.sym} 340 810 0 1 {name=l87 lab=pa}
C {lab_pin.sym} 340 780 0 1 {name=l88 lab=GND}
T {upper pair on the reference} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 780 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 750 0 1 {name=l89 lab=pp}
C {lab_pin.sym} 620 780 0 0 {name=l90 lab=ref_n}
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
C {lab_pin.sym} 2220 1040 0 0 {name=l138 lab=ref_p}
C {lab_pin.sym} 2260 1070 0 1 {name=l139 lab=ca}
C {lab_pin.sym} 2260 1040 0 1 {name=l140 lab=GND}
T {dummy AND on the reference, so ctr follows the pulse's rising edge as stage 0's crossing does} 2280 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 1 {name=l141 lab=ctr_p}
C {lab_pin.sym} -20 1300 0 0 {name=l142 lab=ref_n}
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
