v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=d_p}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=d_n}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=clk_p}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=clk_n}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=clr_p}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=clr_n}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=ibias}
C {opin.sym} -200 -260 0 0 {name=p8 lab=q_p}
C {opin.sym} -200 -240 0 0 {name=p9 lab=q_n}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=VCC}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {bias diode, 0.84 V at 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VCC}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk_p}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=ckp}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
T {clock follower, one Vbe below the latch emitters} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VCC}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=ckn}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=GND}
T {clock follower, one Vbe below the latch emitters} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M2 l=0.5u w=13u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=ckp}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=GND}
T {65 uA, dense enough to sit 80 mV below the clear follower} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M3 l=0.5u w=13u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=ckn}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=GND}
T {65 uA, dense enough to sit 80 mV below the clear follower} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=mtrk}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ckn}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=mtail}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=GND}
T {clock pair} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=mhld}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=mtail}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=GND}
T {clock pair} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=m_n}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=d_p}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=mtrk}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=GND}
T {data pair} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=m_p}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=d_n}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=mtrk}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=GND}
T {data pair} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 230 0 1 {name=l37 lab=m_n}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=m_p}
C {lab_pin.sym} 340 290 0 1 {name=l39 lab=mhld}
C {lab_pin.sym} 340 260 0 1 {name=l40 lab=GND}
T {hold pair} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 260 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 230 0 1 {name=l41 lab=m_p}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=m_n}
C {lab_pin.sym} 660 290 0 1 {name=l43 lab=mhld}
C {lab_pin.sym} 660 260 0 1 {name=l44 lab=GND}
T {hold pair} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R1 w=1.0e-6 l=8.51e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l45 lab=VCC}
C {lab_pin.sym} 960 290 0 0 {name=l46 lab=m_p}
T {250 mV swing} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R2 w=1.0e-6 l=8.51e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l47 lab=VCC}
C {lab_pin.sym} 1280 290 0 0 {name=l48 lab=m_n}
T {250 mV swing} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=M4 l=0.5u w=22u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=mtail}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1620 290 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 1620 260 0 1 {name=l52 lab=GND}
T {110 uA, the master drives only the slave inputs} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 260 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 230 0 1 {name=l53 lab=strk}
C {lab_pin.sym} 1900 260 0 0 {name=l54 lab=ckp}
C {lab_pin.sym} 1940 290 0 1 {name=l55 lab=stail}
C {lab_pin.sym} 1940 260 0 1 {name=l56 lab=GND}
T {clock pair} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 260 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 230 0 1 {name=l57 lab=shld}
C {lab_pin.sym} 2220 260 0 0 {name=l58 lab=ckn}
C {lab_pin.sym} 2260 290 0 1 {name=l59 lab=stail}
C {lab_pin.sym} 2260 260 0 1 {name=l60 lab=GND}
T {clock pair} 2280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 1 {name=l61 lab=q_n}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=m_p}
C {lab_pin.sym} 20 550 0 1 {name=l63 lab=strk}
C {lab_pin.sym} 20 520 0 1 {name=l64 lab=GND}
T {data pair} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 520 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 490 0 1 {name=l65 lab=q_p}
C {lab_pin.sym} 300 520 0 0 {name=l66 lab=m_n}
C {lab_pin.sym} 340 550 0 1 {name=l67 lab=strk}
C {lab_pin.sym} 340 520 0 1 {name=l68 lab=GND}
T {data pair} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 490 0 1 {name=l69 lab=q_n}
C {lab_pin.sym} 620 520 0 0 {name=l70 lab=q_p}
C {lab_pin.sym} 660 550 0 1 {name=l71 lab=shld}
C {lab_pin.sym} 660 520 0 1 {name=l72 lab=GND}
T {hold pair} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 520 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 490 0 1 {name=l73 lab=q_p}
C {lab_pin.sym} 940 520 0 0 {name=l74 lab=q_n}
C {lab_pin.sym} 980 550 0 1 {name=l75 lab=shld}
C {lab_pin.sym} 980 520 0 1 {name=l76 lab=GND}
T {hold pair} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=R3 w=1.0e-6 l=4.04e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l77 lab=VCC}
C {lab_pin.sym} 1280 550 0 0 {name=l78 lab=q_p}
T {250 mV swing} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R4 w=1.0e-6 l=4.04e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l79 lab=VCC}
C {lab_pin.sym} 1600 550 0 0 {name=l80 lab=q_n}
T {250 mV swing} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=M5 l=0.5u w=45u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l81 lab=stail}
C {lab_pin.sym} 1900 520 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1940 550 0 1 {name=l83 lab=GND}
C {lab_pin.sym} 1940 520 0 1 {name=l84 lab=GND}
T {225 uA keeps clk to q under 45 ps at the slow corner} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 520 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2260 490 0 1 {name=l85 lab=sclc}
C {lab_pin.sym} 2220 520 0 0 {name=l86 lab=clrv}
C {lab_pin.sym} 2260 550 0 1 {name=l87 lab=stail}
C {lab_pin.sym} 2260 520 0 1 {name=l88 lab=GND}
T {takes the slave tail while the clear is asserted, three emitters add 28 mV of margin} 2280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 750 0 1 {name=l89 lab=q_p}
C {lab_pin.sym} -20 780 0 0 {name=l90 lab=VCC}
C {lab_pin.sym} 20 810 0 1 {name=l91 lab=sclc}
C {lab_pin.sym} 20 780 0 1 {name=l92 lab=GND}
T {cascode keeps Vce of the clear device near one Vbe} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l93 lab=sclc}
C {lab_pin.sym} 300 780 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 340 810 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 340 780 0 1 {name=l96 lab=GND}
T {bleed holds the idle cascode emitter one Vbe below VCC} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 780 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 750 0 1 {name=l97 lab=VCC}
C {lab_pin.sym} 620 780 0 0 {name=l98 lab=clr_p}
C {lab_pin.sym} 660 810 0 1 {name=l99 lab=clrt}
C {lab_pin.sym} 660 780 0 1 {name=l100 lab=GND}
T {asserted side, one emitter} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 780 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 980 750 0 1 {name=l101 lab=clry}
C {lab_pin.sym} 940 780 0 0 {name=l102 lab=clr_n}
C {lab_pin.sym} 980 810 0 1 {name=l103 lab=clrt}
C {lab_pin.sym} 980 780 0 1 {name=l104 lab=GND}
T {two emitters hold the clear released while clr_p equals clr_n} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=R5 w=0.5e-6 l=17.08e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 0 {name=l105 lab=VCC}
C {lab_pin.sym} 1280 810 0 0 {name=l106 lab=clry}
T {300 mV below VCC while the clear is released} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=M7 l=0.5u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l107 lab=clrt}
C {lab_pin.sym} 1580 780 0 0 {name=l108 lab=ibias}
C {lab_pin.sym} 1620 810 0 1 {name=l109 lab=GND}
C {lab_pin.sym} 1620 780 0 1 {name=l110 lab=GND}
T {50 uA, the clear may take 200 ps} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 780 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 750 0 1 {name=l111 lab=VCC}
C {lab_pin.sym} 1900 780 0 0 {name=l112 lab=clry}
C {lab_pin.sym} 1940 810 0 1 {name=l113 lab=clrv}
C {lab_pin.sym} 1940 780 0 1 {name=l114 lab=GND}
T {clear follower, at low current it sits above the clock followers} 1960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 780 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 1 {name=l115 lab=clrv}
C {lab_pin.sym} 2220 780 0 0 {name=l116 lab=ibias}
C {lab_pin.sym} 2260 810 0 1 {name=l117 lab=GND}
C {lab_pin.sym} 2260 780 0 1 {name=l118 lab=GND}
T {light sink lowers the follower Vbe} 2280 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l119 lab=m_p}
C {lab_pin.sym} 0 1070 0 0 {name=l120 lab=GND}
T {estimated wire} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l121 lab=m_n}
C {lab_pin.sym} 320 1070 0 0 {name=l122 lab=GND}
T {estimated wire} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1040 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l123 lab=q_p}
C {lab_pin.sym} 640 1070 0 0 {name=l124 lab=GND}
T {estimated wire to the next block} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1040 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l125 lab=q_n}
C {lab_pin.sym} 960 1070 0 0 {name=l126 lab=GND}
T {estimated wire to the next block} 1000 1080 0 0 0.2 0.2 {}
