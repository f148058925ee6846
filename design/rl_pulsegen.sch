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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=biase}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {bias diode at 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=9.38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=biase}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=GND}
T {0.25 V degeneration sets the mirror ratios} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=d1_n}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=ref_p}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=s1sig}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=GND}
T {signal pair as in the ring} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=d1_p}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ref_n}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=s1sig}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=GND}
T {signal pair as in the ring} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=d1_n}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=d1_p}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=s1cc}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=GND}
T {cross-coupled pair as in the ring} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=d1_p}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=d1_n}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=s1cc}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=GND}
T {cross-coupled pair as in the ring} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2 w=1.0e-6 l=2.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 lab=VCC}
C {lab_pin.sym} 1800 30 0 0 {name=l24 lab=d1_p}
T {300 mV at 0.36 mA, sets the pulse width} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R3 w=1.0e-6 l=2.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l25 lab=VCC}
C {lab_pin.sym} 2100 30 0 0 {name=l26 lab=d1_n}
T {300 mV at 0.36 mA, sets the pulse width} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R4 w=1.0e-6 l=2.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l27 lab=s1sig}
C {lab_pin.sym} 0 280 0 0 {name=l28 lab=ks1sig}
T {0.20 V keeps Vce of the sink under 1.6 V} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=ks1sig}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=teks1sig}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=GND}
T {signal tail, three quarters of the stage current} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R5 w=1.0e-6 l=2.95e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l33 lab=teks1sig}
C {lab_pin.sym} 600 280 0 0 {name=l34 lab=GND}
T {0.27 mA from 50 uA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R6 w=0.5e-6 l=4.04e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l35 lab=s1cc}
C {lab_pin.sym} 900 280 0 0 {name=l36 lab=ks1cc}
T {0.20 V keeps Vce of the sink under 1.6 V} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 220 0 1 {name=l37 lab=ks1cc}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=teks1cc}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=GND}
T {cross-coupled tail, one quarter} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R7 w=0.5e-6 l=4.53e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l41 lab=teks1cc}
C {lab_pin.sym} 1500 280 0 0 {name=l42 lab=GND}
T {0.09 mA from 50 uA} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l43 lab=d1_p}
C {lab_pin.sym} 1800 280 0 0 {name=l44 lab=GND}
T {estimated wire and band load} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 250 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 220 0 0 {name=l45 lab=d1_n}
C {lab_pin.sym} 2100 280 0 0 {name=l46 lab=GND}
T {estimated wire and band load} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=d2_n}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=d1_p}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=s2sig}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=GND}
T {signal pair as in the ring} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 1 {name=l51 lab=d2_p}
C {lab_pin.sym} 280 500 0 0 {name=l52 lab=d1_n}
C {lab_pin.sym} 320 530 0 1 {name=l53 lab=s2sig}
C {lab_pin.sym} 320 500 0 1 {name=l54 lab=GND}
T {signal pair as in the ring} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 1 {name=l55 lab=d2_n}
C {lab_pin.sym} 580 500 0 0 {name=l56 lab=d2_p}
C {lab_pin.sym} 620 530 0 1 {name=l57 lab=s2cc}
C {lab_pin.sym} 620 500 0 1 {name=l58 lab=GND}
T {cross-coupled pair as in the ring} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 500 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 470 0 1 {name=l59 lab=d2_p}
C {lab_pin.sym} 880 500 0 0 {name=l60 lab=d2_n}
C {lab_pin.sym} 920 530 0 1 {name=l61 lab=s2cc}
C {lab_pin.sym} 920 500 0 1 {name=l62 lab=GND}
T {cross-coupled pair as in the ring} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R8 w=1.0e-6 l=2.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l63 lab=VCC}
C {lab_pin.sym} 1200 530 0 0 {name=l64 lab=d2_p}
T {300 mV at 0.36 mA, sets the pulse width} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R9 w=1.0e-6 l=2.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l65 lab=VCC}
C {lab_pin.sym} 1500 530 0 0 {name=l66 lab=d2_n}
T {300 mV at 0.36 mA, sets the pulse width} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R10 w=1.0e-6 l=2.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l67 lab=s2sig}
C {lab_pin.sym} 1800 530 0 0 {name=l68 lab=ks2sig}
T {0.20 V keeps Vce of the sink under 1.6 V} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 500 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2120 470 0 1 {name=l69 lab=ks2sig}
C {lab_pin.sym} 2080 500 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 2120 530 0 1 {name=l71 lab=teks2sig}
C {lab_pin.sym} 2120 500 0 1 {name=l72 lab=GND}
T {signal tail, three quarters of the stage current} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R11 w=1.0e-6 l=2.95e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l73 lab=teks2sig}
C {lab_pin.sym} 0 780 0 0 {name=l74 lab=GND}
T {0.27 mA from 50 uA} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 750 0 0 {name=R12 w=0.5e-6 l=4.04e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 720 0 0 {name=l75 lab=s2cc}
C {lab_pin.sym} 300 780 0 0 {name=l76 lab=ks2cc}
T {0.20 V keeps Vce of the sink under 1.6 V} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 750 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 720 0 1 {name=l77 lab=ks2cc}
C {lab_pin.sym} 580 750 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 620 780 0 1 {name=l79 lab=teks2cc}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=GND}
T {cross-coupled tail, one quarter} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=R13 w=0.5e-6 l=4.53e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 0 {name=l81 lab=teks2cc}
C {lab_pin.sym} 900 780 0 0 {name=l82 lab=GND}
T {0.09 mA from 50 uA} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l83 lab=d2_p}
C {lab_pin.sym} 1200 780 0 0 {name=l84 lab=GND}
T {estimated wire and band load} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 750 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l85 lab=d2_n}
C {lab_pin.sym} 1500 780 0 0 {name=l86 lab=GND}
T {estimated wire and band load} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 750 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 720 0 1 {name=l87 lab=VCC}
C {lab_pin.sym} 1780 750 0 0 {name=l88 lab=d2_n}
C {lab_pin.sym} 1820 780 0 1 {name=l89 lab=bp}
C {lab_pin.sym} 1820 750 0 1 {name=l90 lab=GND}
T {level shift for the lower pair} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 750 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 720 0 1 {name=l91 lab=VCC}
C {lab_pin.sym} 2080 750 0 0 {name=l92 lab=d2_p}
C {lab_pin.sym} 2120 780 0 1 {name=l93 lab=bn}
C {lab_pin.sym} 2120 750 0 1 {name=l94 lab=GND}
T {level shift for the lower pair} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R14 w=0.5e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l95 lab=bp}
C {lab_pin.sym} 0 1030 0 0 {name=l96 lab=kbp}
T {0.20 V keeps Vce of the sink under 1.6 V} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1000 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 970 0 1 {name=l97 lab=kbp}
C {lab_pin.sym} 280 1000 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 320 1030 0 1 {name=l99 lab=tekbp}
C {lab_pin.sym} 320 1000 0 1 {name=l100 lab=GND}
T {0.1 mA follower sink} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=R15 w=0.5e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l101 lab=tekbp}
C {lab_pin.sym} 600 1030 0 0 {name=l102 lab=GND}
T {0.10 mA from 50 uA} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=R16 w=0.5e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l103 lab=bn}
C {lab_pin.sym} 900 1030 0 0 {name=l104 lab=kbn}
T {0.20 V keeps Vce of the sink under 1.6 V} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 970 0 1 {name=l105 lab=kbn}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 1220 1030 0 1 {name=l107 lab=tekbn}
C {lab_pin.sym} 1220 1000 0 1 {name=l108 lab=GND}
T {0.1 mA follower sink} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R17 w=0.5e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l109 lab=tekbn}
C {lab_pin.sym} 1500 1030 0 0 {name=l110 lab=GND}
T {0.10 mA from 50 uA} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1000 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 970 0 1 {name=l111 lab=pn}
C {lab_pin.sym} 1780 1000 0 0 {name=l112 lab=ref_p}
C {lab_pin.sym} 1820 1030 0 1 {name=l113 lab=pa}
C {lab_pin.sym} 1820 1000 0 1 {name=l114 lab=GND}
T {upper pair} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1000 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 970 0 1 {name=l115 lab=pp}
C {lab_pin.sym} 2080 1000 0 0 {name=l116 lab=ref_n}
C {lab_pin.sym} 2120 1030 0 1 {name=l117 lab=pa}
C {lab_pin.sym} 2120 1000 0 1 {name=l118 lab=GND}
T {upper pair} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1250 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1220 0 1 {name=l119 lab=pa}
C {lab_pin.sym} -20 1250 0 0 {name=l120 lab=bp}
C {lab_pin.sym} 20 1280 0 1 {name=l121 lab=ptail}
C {lab_pin.sym} 20 1250 0 1 {name=l122 lab=GND}
T {lower pair} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1250 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1220 0 1 {name=l123 lab=pc}
C {lab_pin.sym} 280 1250 0 0 {name=l124 lab=bn}
C {lab_pin.sym} 320 1280 0 1 {name=l125 lab=ptail}
C {lab_pin.sym} 320 1250 0 1 {name=l126 lab=GND}
T {lower pair} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1250 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1220 0 1 {name=l127 lab=pp}
C {lab_pin.sym} 580 1250 0 0 {name=l128 lab=VCC}
C {lab_pin.sym} 620 1280 0 1 {name=l129 lab=pc}
C {lab_pin.sym} 620 1250 0 1 {name=l130 lab=GND}
T {cascode keeps Vce below 1.6 V} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1250 0 0 {name=R18 w=0.5e-6 l=38.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1220 0 0 {name=l131 lab=pc}
C {lab_pin.sym} 900 1280 0 0 {name=l132 lab=kpc}
T {0.20 V keeps Vce of the sink under 1.6 V} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1250 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1220 0 1 {name=l133 lab=kpc}
C {lab_pin.sym} 1180 1250 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 1220 1280 0 1 {name=l135 lab=tekpc}
C {lab_pin.sym} 1220 1250 0 1 {name=l136 lab=GND}
T {bleed keeps the idle cascode emitter defined} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1250 0 0 {name=R19 w=0.5e-6 l=53.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1220 0 0 {name=l137 lab=tekpc}
C {lab_pin.sym} 1500 1280 0 0 {name=l138 lab=GND}
T {0.01 mA from 50 uA} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1250 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1220 0 1 {name=l139 lab=pn}
C {lab_pin.sym} 1780 1250 0 0 {name=l140 lab=VCC}
C {lab_pin.sym} 1820 1280 0 1 {name=l141 lab=pd}
C {lab_pin.sym} 1820 1250 0 1 {name=l142 lab=GND}
T {balances the bleed on the other output} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1250 0 0 {name=R20 w=0.5e-6 l=38.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1220 0 0 {name=l143 lab=pd}
C {lab_pin.sym} 2100 1280 0 0 {name=l144 lab=kpd}
T {0.20 V keeps Vce of the sink under 1.6 V} 2140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=kpd}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=tekpd}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=GND}
T {same bleed as the cascode, keeps the pulse symmetric} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=R21 w=0.5e-6 l=53.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1470 0 0 {name=l149 lab=tekpd}
C {lab_pin.sym} 300 1530 0 0 {name=l150 lab=GND}
T {0.01 mA from 50 uA} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=R22 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l151 lab=VCC}
C {lab_pin.sym} 600 1530 0 0 {name=l152 lab=pp}
T {300 mV at 0.3 mA} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=R23 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 0 {name=l153 lab=VCC}
C {lab_pin.sym} 900 1530 0 0 {name=l154 lab=pn}
T {300 mV at 0.3 mA} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1220 1470 0 1 {name=l155 lab=ptail}
C {lab_pin.sym} 1180 1500 0 0 {name=l156 lab=ibias}
C {lab_pin.sym} 1220 1530 0 1 {name=l157 lab=teptail}
C {lab_pin.sym} 1220 1500 0 1 {name=l158 lab=GND}
T {0.30 mA tail} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=R24 w=1.0e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l159 lab=teptail}
C {lab_pin.sym} 1500 1530 0 0 {name=l160 lab=GND}
T {0.30 mA from 50 uA} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 1470 0 1 {name=l161 lab=VCC}
C {lab_pin.sym} 1780 1500 0 0 {name=l162 lab=pp}
C {lab_pin.sym} 1820 1530 0 1 {name=l163 lab=rl_p}
C {lab_pin.sym} 1820 1500 0 1 {name=l164 lab=GND}
T {drives the realignment pair bases} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1500 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 1470 0 1 {name=l165 lab=VCC}
C {lab_pin.sym} 2080 1500 0 0 {name=l166 lab=pn}
C {lab_pin.sym} 2120 1530 0 1 {name=l167 lab=rl_n}
C {lab_pin.sym} 2120 1500 0 1 {name=l168 lab=GND}
T {drives the realignment pair bases} 2140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1750 0 0 {name=R25 w=1.0e-6 l=2.33e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1720 0 0 {name=l169 lab=rl_p}
C {lab_pin.sym} 0 1780 0 0 {name=l170 lab=krl_p}
T {0.20 V keeps Vce of the sink under 1.6 V} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1750 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 320 1720 0 1 {name=l171 lab=krl_p}
C {lab_pin.sym} 280 1750 0 0 {name=l172 lab=ibias}
C {lab_pin.sym} 320 1780 0 1 {name=l173 lab=tekrl_p}
C {lab_pin.sym} 320 1750 0 1 {name=l174 lab=GND}
T {0.3 mA so the falling edge keeps up with the pulse} 340 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1750 0 0 {name=R26 w=1.0e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1720 0 0 {name=l175 lab=tekrl_p}
C {lab_pin.sym} 600 1780 0 0 {name=l176 lab=GND}
T {0.30 mA from 50 uA} 640 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1750 0 0 {name=R27 w=1.0e-6 l=2.33e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1720 0 0 {name=l177 lab=rl_n}
C {lab_pin.sym} 900 1780 0 0 {name=l178 lab=krl_n}
T {0.20 V keeps Vce of the sink under 1.6 V} 940 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1750 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1220 1720 0 1 {name=l179 lab=krl_n}
C {lab_pin.sym} 1180 1750 0 0 {name=l180 lab=ibias}
C {lab_pin.sym} 1220 1780 0 1 {name=l181 lab=tekrl_n}
C {lab_pin.sym} 1220 1750 0 1 {name=l182 lab=GND}
T {0.3 mA so the falling edge keeps up with the pulse} 1240 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1750 0 0 {name=R28 w=1.0e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1720 0 0 {name=l183 lab=tekrl_n}
C {lab_pin.sym} 1500 1780 0 0 {name=l184 lab=GND}
T {0.30 mA from 50 uA} 1540 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1750 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1720 0 1 {name=l185 lab=VCC}
C {lab_pin.sym} 1780 1750 0 0 {name=l186 lab=VCC}
C {lab_pin.sym} 1820 1780 0 1 {name=l187 lab=hi}
C {lab_pin.sym} 1820 1750 0 1 {name=l188 lab=GND}
T {fixed level for the lower pair} 1840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1750 0 0 {name=R29 w=0.5e-6 l=7.46e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1720 0 0 {name=l189 lab=hi}
C {lab_pin.sym} 2100 1780 0 0 {name=l190 lab=khi}
T {0.20 V keeps Vce of the sink under 1.6 V} 2140 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1970 0 1 {name=l191 lab=khi}
C {lab_pin.sym} -20 2000 0 0 {name=l192 lab=ibias}
C {lab_pin.sym} 20 2030 0 1 {name=l193 lab=tekhi}
C {lab_pin.sym} 20 2000 0 1 {name=l194 lab=GND}
T {0.05 mA, static} 40 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2000 0 0 {name=R30 w=0.5e-6 l=8.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1970 0 0 {name=l195 lab=tekhi}
C {lab_pin.sym} 300 2030 0 0 {name=l196 lab=GND}
T {0.05 mA from 50 uA} 340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 2000 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1970 0 1 {name=l197 lab=ctr_n}
C {lab_pin.sym} 580 2000 0 0 {name=l198 lab=d1_p}
C {lab_pin.sym} 620 2030 0 1 {name=l199 lab=ca}
C {lab_pin.sym} 620 2000 0 1 {name=l200 lab=GND}
T {same as the pulse AND} 640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 2000 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1970 0 1 {name=l201 lab=ctr_p}
C {lab_pin.sym} 880 2000 0 0 {name=l202 lab=d1_n}
C {lab_pin.sym} 920 2030 0 1 {name=l203 lab=ca}
C {lab_pin.sym} 920 2000 0 1 {name=l204 lab=GND}
T {same as the pulse AND} 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2000 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1970 0 1 {name=l205 lab=ca}
C {lab_pin.sym} 1180 2000 0 0 {name=l206 lab=hi}
C {lab_pin.sym} 1220 2030 0 1 {name=l207 lab=ctail}
C {lab_pin.sym} 1220 2000 0 1 {name=l208 lab=GND}
T {always on} 1240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2000 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1970 0 1 {name=l209 lab=ctr_p}
C {lab_pin.sym} 1480 2000 0 0 {name=l210 lab=VCC}
C {lab_pin.sym} 1520 2030 0 1 {name=l211 lab=VCC}
C {lab_pin.sym} 1520 2000 0 1 {name=l212 lab=GND}
T {off, matches the collector load of the pulse AND cascode} 1540 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 2000 0 0 {name=R31 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l213 lab=VCC}
C {lab_pin.sym} 1800 2030 0 0 {name=l214 lab=ctr_p}
T {300 mV at 0.3 mA} 1840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2000 0 0 {name=R32 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1970 0 0 {name=l215 lab=VCC}
C {lab_pin.sym} 2100 2030 0 0 {name=l216 lab=ctr_n}
T {300 mV at 0.3 mA} 2140 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2250 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 2220 0 1 {name=l217 lab=ctail}
C {lab_pin.sym} -20 2250 0 0 {name=l218 lab=ibias}
C {lab_pin.sym} 20 2280 0 1 {name=l219 lab=tectail}
C {lab_pin.sym} 20 2250 0 1 {name=l220 lab=GND}
T {0.30 mA tail} 40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2250 0 0 {name=R33 w=1.0e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2220 0 0 {name=l221 lab=tectail}
C {lab_pin.sym} 300 2280 0 0 {name=l222 lab=GND}
T {0.30 mA from 50 uA} 340 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2250 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2220 0 0 {name=l223 lab=ctr_p}
C {lab_pin.sym} 600 2280 0 0 {name=l224 lab=GND}
T {estimated wire to the replica ring_buf} 640 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2250 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 2220 0 0 {name=l225 lab=ctr_n}
C {lab_pin.sym} 900 2280 0 0 {name=l226 lab=GND}
T {estimated wire to the replica ring_buf} 940 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2250 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2220 0 1 {name=l227 lab=sn}
C {lab_pin.sym} 1180 2250 0 0 {name=l228 lab=ref_p}
C {lab_pin.sym} 1220 2280 0 1 {name=l229 lab=stail}
C {lab_pin.sym} 1220 2250 0 1 {name=l230 lab=GND}
T {slow stage} 1240 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2250 0 0 {name=Q39 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 2220 0 1 {name=l231 lab=sp}
C {lab_pin.sym} 1480 2250 0 0 {name=l232 lab=ref_n}
C {lab_pin.sym} 1520 2280 0 1 {name=l233 lab=stail}
C {lab_pin.sym} 1520 2250 0 1 {name=l234 lab=GND}
T {slow stage} 1540 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 2250 0 0 {name=R34 w=0.5e-6 l=5.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2220 0 0 {name=l235 lab=VCC}
C {lab_pin.sym} 1800 2280 0 0 {name=l236 lab=sp}
T {300 mV at 0.1 mA} 1840 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2250 0 0 {name=R35 w=0.5e-6 l=5.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2220 0 0 {name=l237 lab=VCC}
C {lab_pin.sym} 2100 2280 0 0 {name=l238 lab=sn}
T {300 mV at 0.1 mA} 2140 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2500 0 0 {name=R36 w=0.5e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2470 0 0 {name=l239 lab=stail}
C {lab_pin.sym} 0 2530 0 0 {name=l240 lab=kstail}
T {0.20 V keeps Vce of the sink under 1.6 V} 40 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 2500 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 2470 0 1 {name=l241 lab=kstail}
C {lab_pin.sym} 280 2500 0 0 {name=l242 lab=ibias}
C {lab_pin.sym} 320 2530 0 1 {name=l243 lab=tekstail}
C {lab_pin.sym} 320 2500 0 1 {name=l244 lab=GND}
T {0.10 mA tail} 340 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2500 0 0 {name=R37 w=0.5e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2470 0 0 {name=l245 lab=tekstail}
C {lab_pin.sym} 600 2530 0 0 {name=l246 lab=GND}
T {0.10 mA from 50 uA} 640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2500 0 0 {name=C7 model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l247 lab=sp}
C {lab_pin.sym} 900 2530 0 0 {name=l248 lab=VCC}
T {about 120 fF sets the clear width} 940 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2500 0 0 {name=C8 model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l249 lab=sn}
C {lab_pin.sym} 1200 2530 0 0 {name=l250 lab=VCC}
T {about 120 fF sets the clear width} 1240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2500 0 0 {name=Q41 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 2470 0 1 {name=l251 lab=VCC}
C {lab_pin.sym} 1480 2500 0 0 {name=l252 lab=sp}
C {lab_pin.sym} 1520 2530 0 1 {name=l253 lab=kp}
C {lab_pin.sym} 1520 2500 0 1 {name=l254 lab=GND}
T {level shift for the lower pair} 1540 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 2500 0 0 {name=Q42 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 2470 0 1 {name=l255 lab=VCC}
C {lab_pin.sym} 1780 2500 0 0 {name=l256 lab=sn}
C {lab_pin.sym} 1820 2530 0 1 {name=l257 lab=kn}
C {lab_pin.sym} 1820 2500 0 1 {name=l258 lab=GND}
T {level shift for the lower pair} 1840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2500 0 0 {name=R38 w=0.5e-6 l=7.46e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2470 0 0 {name=l259 lab=kp}
C {lab_pin.sym} 2100 2530 0 0 {name=l260 lab=kkp}
T {0.20 V keeps Vce of the sink under 1.6 V} 2140 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2750 0 0 {name=Q43 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2720 0 1 {name=l261 lab=kkp}
C {lab_pin.sym} -20 2750 0 0 {name=l262 lab=ibias}
C {lab_pin.sym} 20 2780 0 1 {name=l263 lab=tekkp}
C {lab_pin.sym} 20 2750 0 1 {name=l264 lab=GND}
T {0.05 mA follower sink} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2750 0 0 {name=R39 w=0.5e-6 l=8.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2720 0 0 {name=l265 lab=tekkp}
C {lab_pin.sym} 300 2780 0 0 {name=l266 lab=GND}
T {0.05 mA from 50 uA} 340 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2750 0 0 {name=R40 w=0.5e-6 l=7.46e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2720 0 0 {name=l267 lab=kn}
C {lab_pin.sym} 600 2780 0 0 {name=l268 lab=kkn}
T {0.20 V keeps Vce of the sink under 1.6 V} 640 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 2750 0 0 {name=Q44 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 2720 0 1 {name=l269 lab=kkn}
C {lab_pin.sym} 880 2750 0 0 {name=l270 lab=ibias}
C {lab_pin.sym} 920 2780 0 1 {name=l271 lab=tekkn}
C {lab_pin.sym} 920 2750 0 1 {name=l272 lab=GND}
T {0.05 mA follower sink} 940 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2750 0 0 {name=R41 w=0.5e-6 l=8.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2720 0 0 {name=l273 lab=tekkn}
C {lab_pin.sym} 1200 2780 0 0 {name=l274 lab=GND}
T {0.05 mA from 50 uA} 1240 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2750 0 0 {name=Q45 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 2720 0 1 {name=l275 lab=clr_n}
C {lab_pin.sym} 1480 2750 0 0 {name=l276 lab=ref_n}
C {lab_pin.sym} 1520 2780 0 1 {name=l277 lab=ka}
C {lab_pin.sym} 1520 2750 0 1 {name=l278 lab=GND}
T {upper pair} 1540 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 2750 0 0 {name=Q46 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 2720 0 1 {name=l279 lab=clr_p}
C {lab_pin.sym} 1780 2750 0 0 {name=l280 lab=ref_p}
C {lab_pin.sym} 1820 2780 0 1 {name=l281 lab=ka}
C {lab_pin.sym} 1820 2750 0 1 {name=l282 lab=GND}
T {upper pair} 1840 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2750 0 0 {name=Q47 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 2720 0 1 {name=l283 lab=ka}
C {lab_pin.sym} 2080 2750 0 0 {name=l284 lab=kp}
C {lab_pin.sym} 2120 2780 0 1 {name=l285 lab=ktail}
C {lab_pin.sym} 2120 2750 0 1 {name=l286 lab=GND}
T {lower pair} 2140 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3000 0 0 {name=Q48 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2970 0 1 {name=l287 lab=kc}
C {lab_pin.sym} -20 3000 0 0 {name=l288 lab=kn}
C {lab_pin.sym} 20 3030 0 1 {name=l289 lab=ktail}
C {lab_pin.sym} 20 3000 0 1 {name=l290 lab=GND}
T {lower pair} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 3000 0 0 {name=Q49 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 2970 0 1 {name=l291 lab=clr_p}
C {lab_pin.sym} 280 3000 0 0 {name=l292 lab=VCC}
C {lab_pin.sym} 320 3030 0 1 {name=l293 lab=kc}
C {lab_pin.sym} 320 3000 0 1 {name=l294 lab=GND}
T {cascode keeps Vce below 1.6 V} 340 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3000 0 0 {name=R42 w=0.5e-6 l=38.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2970 0 0 {name=l295 lab=kc}
C {lab_pin.sym} 600 3030 0 0 {name=l296 lab=kkc}
T {0.20 V keeps Vce of the sink under 1.6 V} 640 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 3000 0 0 {name=Q50 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 2970 0 1 {name=l297 lab=kkc}
C {lab_pin.sym} 880 3000 0 0 {name=l298 lab=ibias}
C {lab_pin.sym} 920 3030 0 1 {name=l299 lab=tekkc}
C {lab_pin.sym} 920 3000 0 1 {name=l300 lab=GND}
T {bleed keeps the idle cascode emitter defined} 940 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=R43 w=0.5e-6 l=53.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l301 lab=tekkc}
C {lab_pin.sym} 1200 3030 0 0 {name=l302 lab=GND}
T {0.01 mA from 50 uA} 1240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 3000 0 0 {name=R44 w=0.5e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2970 0 0 {name=l303 lab=VCC}
C {lab_pin.sym} 1500 3030 0 0 {name=l304 lab=clr_p}
T {300 mV at 0.2 mA} 1540 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 3000 0 0 {name=R45 w=0.5e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2970 0 0 {name=l305 lab=VCC}
C {lab_pin.sym} 1800 3030 0 0 {name=l306 lab=clr_n}
T {300 mV at 0.2 mA} 1840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 3000 0 0 {name=Q51 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 2970 0 1 {name=l307 lab=ktail}
C {lab_pin.sym} 2080 3000 0 0 {name=l308 lab=ibias}
C {lab_pin.sym} 2120 3030 0 1 {name=l309 lab=tektail}
C {lab_pin.sym} 2120 3000 0 1 {name=l310 lab=GND}
T {0.20 mA tail} 2140 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3250 0 0 {name=R46 w=1.0e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3220 0 0 {name=l311 lab=tektail}
C {lab_pin.sym} 0 3280 0 0 {name=l312 lab=GND}
T {0.20 mA from 50 uA} 40 3290 0 0 0.2 0.2 {}
