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
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=clk_p}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=ckpe}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=GND}
T {clock follower} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=clk_n}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=ckne}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=GND}
T {clock follower} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1.0e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=ckpe}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=ckp}
T {0.15 V extra shift keeps the clock below an asserted clear} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=1.0e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=ckne}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=ckn}
T {0.15 V extra shift keeps the clock below an asserted clear} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R4 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=ckp}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=kckp}
T {0.20 V keeps Vce of the sink under 1.6 V} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=kckp}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=tekckp}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=GND}
T {0.2 mA follower sink} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R5 w=1.0e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l25 lab=tekckp}
C {lab_pin.sym} 0 280 0 0 {name=l26 lab=GND}
T {0.20 mA from 50 uA} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R6 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l27 lab=ckn}
C {lab_pin.sym} 300 280 0 0 {name=l28 lab=kckn}
T {0.20 V keeps Vce of the sink under 1.6 V} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 220 0 1 {name=l29 lab=kckn}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=tekckn}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=GND}
T {0.2 mA follower sink} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R7 w=1.0e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l33 lab=tekckn}
C {lab_pin.sym} 900 280 0 0 {name=l34 lab=GND}
T {0.20 mA from 50 uA} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 220 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 1180 250 0 0 {name=l36 lab=clr_p}
C {lab_pin.sym} 1220 280 0 1 {name=l37 lab=cpe}
C {lab_pin.sym} 1220 250 0 1 {name=l38 lab=GND}
T {clear input follower} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R8 w=0.5e-6 l=5.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l39 lab=cpe}
C {lab_pin.sym} 1500 280 0 0 {name=l40 lab=cpb}
T {0.15 V offset, so equal inputs leave the clear released} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R9 w=0.5e-6 l=7.46e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l41 lab=cpb}
C {lab_pin.sym} 1800 280 0 0 {name=l42 lab=kcpb}
T {0.20 V keeps Vce of the sink under 1.6 V} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 250 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 220 0 1 {name=l43 lab=kcpb}
C {lab_pin.sym} 2080 250 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 2120 280 0 1 {name=l45 lab=tekcpb}
C {lab_pin.sym} 2120 250 0 1 {name=l46 lab=GND}
T {0.05 mA follower sink} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R10 w=0.5e-6 l=8.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l47 lab=tekcpb}
C {lab_pin.sym} 0 530 0 0 {name=l48 lab=GND}
T {0.05 mA from 50 uA} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} 280 500 0 0 {name=l50 lab=clr_n}
C {lab_pin.sym} 320 530 0 1 {name=l51 lab=cnb}
C {lab_pin.sym} 320 500 0 1 {name=l52 lab=GND}
T {clear input follower} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R11 w=0.5e-6 l=7.46e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l53 lab=cnb}
C {lab_pin.sym} 600 530 0 0 {name=l54 lab=kcnb}
T {0.20 V keeps Vce of the sink under 1.6 V} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 500 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 470 0 1 {name=l55 lab=kcnb}
C {lab_pin.sym} 880 500 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 920 530 0 1 {name=l57 lab=tekcnb}
C {lab_pin.sym} 920 500 0 1 {name=l58 lab=GND}
T {0.05 mA follower sink} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R12 w=0.5e-6 l=8.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l59 lab=tekcnb}
C {lab_pin.sym} 1200 530 0 0 {name=l60 lab=GND}
T {0.05 mA from 50 uA} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 500 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 470 0 1 {name=l61 lab=cpe}
C {lab_pin.sym} 1480 500 0 0 {name=l62 lab=cpb}
C {lab_pin.sym} 1520 530 0 1 {name=l63 lab=clrt}
C {lab_pin.sym} 1520 500 0 1 {name=l64 lab=GND}
T {clear pair} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 500 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 470 0 1 {name=l65 lab=clrc}
C {lab_pin.sym} 1780 500 0 0 {name=l66 lab=cnb}
C {lab_pin.sym} 1820 530 0 1 {name=l67 lab=clrt}
C {lab_pin.sym} 1820 500 0 1 {name=l68 lab=GND}
T {clear pair} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 500 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 470 0 1 {name=l69 lab=clry}
C {lab_pin.sym} 2080 500 0 0 {name=l70 lab=VCC}
C {lab_pin.sym} 2120 530 0 1 {name=l71 lab=clrc}
C {lab_pin.sym} 2120 500 0 1 {name=l72 lab=GND}
T {cascode keeps Vce of the clear pair below 1.6 V} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R13 w=0.5e-6 l=8.42e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l73 lab=VCC}
C {lab_pin.sym} 0 780 0 0 {name=l74 lab=clry}
T {0.45 V swing at 0.1 mA} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 750 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 720 0 1 {name=l75 lab=clrt}
C {lab_pin.sym} 280 750 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 320 780 0 1 {name=l77 lab=teclrt}
C {lab_pin.sym} 320 750 0 1 {name=l78 lab=GND}
T {0.10 mA tail} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=R14 w=0.5e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 720 0 0 {name=l79 lab=teclrt}
C {lab_pin.sym} 600 780 0 0 {name=l80 lab=GND}
T {0.10 mA from 50 uA} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 750 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 720 0 1 {name=l81 lab=VCC}
C {lab_pin.sym} 880 750 0 0 {name=l82 lab=clry}
C {lab_pin.sym} 920 780 0 1 {name=l83 lab=clrv}
C {lab_pin.sym} 920 750 0 1 {name=l84 lab=GND}
T {clear follower} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=R15 w=0.5e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l85 lab=clrv}
C {lab_pin.sym} 1200 780 0 0 {name=l86 lab=kclrv}
T {0.20 V keeps Vce of the sink under 1.6 V} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 750 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 720 0 1 {name=l87 lab=kclrv}
C {lab_pin.sym} 1480 750 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 1520 780 0 1 {name=l89 lab=tekclrv}
C {lab_pin.sym} 1520 750 0 1 {name=l90 lab=GND}
T {0.1 mA follower sink} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 750 0 0 {name=R16 w=0.5e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 720 0 0 {name=l91 lab=tekclrv}
C {lab_pin.sym} 1800 780 0 0 {name=l92 lab=GND}
T {0.10 mA from 50 uA} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 750 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 720 0 1 {name=l93 lab=mtrk}
C {lab_pin.sym} 2080 750 0 0 {name=l94 lab=ckn}
C {lab_pin.sym} 2120 780 0 1 {name=l95 lab=mtail}
C {lab_pin.sym} 2120 750 0 1 {name=l96 lab=GND}
T {clock pair} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=mhld}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=ckp}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=mtail}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=GND}
T {clock pair} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1000 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 970 0 1 {name=l101 lab=mclc}
C {lab_pin.sym} 280 1000 0 0 {name=l102 lab=clrv}
C {lab_pin.sym} 320 1030 0 1 {name=l103 lab=mtail}
C {lab_pin.sym} 320 1000 0 1 {name=l104 lab=GND}
T {steals the tail while clear is asserted} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 970 0 1 {name=l105 lab=m_p}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=VCC}
C {lab_pin.sym} 620 1030 0 1 {name=l107 lab=mclc}
C {lab_pin.sym} 620 1000 0 1 {name=l108 lab=GND}
T {cascode keeps Vce of the clear device below 1 V} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=R17 w=0.5e-6 l=38.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l109 lab=mclc}
C {lab_pin.sym} 900 1030 0 0 {name=l110 lab=kmclc}
T {0.20 V keeps Vce of the sink under 1.6 V} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 970 0 1 {name=l111 lab=kmclc}
C {lab_pin.sym} 1180 1000 0 0 {name=l112 lab=ibias}
C {lab_pin.sym} 1220 1030 0 1 {name=l113 lab=tekmclc}
C {lab_pin.sym} 1220 1000 0 1 {name=l114 lab=GND}
T {bleed keeps the idle cascode emitter defined} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R18 w=0.5e-6 l=53.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l115 lab=tekmclc}
C {lab_pin.sym} 1500 1030 0 0 {name=l116 lab=GND}
T {0.01 mA from 50 uA} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1000 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 970 0 1 {name=l117 lab=m_n}
C {lab_pin.sym} 1780 1000 0 0 {name=l118 lab=d_p}
C {lab_pin.sym} 1820 1030 0 1 {name=l119 lab=mtrk}
C {lab_pin.sym} 1820 1000 0 1 {name=l120 lab=GND}
T {data pair} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1000 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 970 0 1 {name=l121 lab=m_p}
C {lab_pin.sym} 2080 1000 0 0 {name=l122 lab=d_n}
C {lab_pin.sym} 2120 1030 0 1 {name=l123 lab=mtrk}
C {lab_pin.sym} 2120 1000 0 1 {name=l124 lab=GND}
T {data pair} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1250 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1220 0 1 {name=l125 lab=m_n}
C {lab_pin.sym} -20 1250 0 0 {name=l126 lab=m_p}
C {lab_pin.sym} 20 1280 0 1 {name=l127 lab=mhld}
C {lab_pin.sym} 20 1250 0 1 {name=l128 lab=GND}
T {hold pair} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1250 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1220 0 1 {name=l129 lab=m_p}
C {lab_pin.sym} 280 1250 0 0 {name=l130 lab=m_n}
C {lab_pin.sym} 320 1280 0 1 {name=l131 lab=mhld}
C {lab_pin.sym} 320 1250 0 1 {name=l132 lab=GND}
T {hold pair} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1250 0 0 {name=R19 w=1.0e-6 l=2.33e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1220 0 0 {name=l133 lab=VCC}
C {lab_pin.sym} 600 1280 0 0 {name=l134 lab=m_p}
T {300 mV swing at 0.45 mA} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1250 0 0 {name=R20 w=1.0e-6 l=2.33e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1220 0 0 {name=l135 lab=VCC}
C {lab_pin.sym} 900 1280 0 0 {name=l136 lab=m_n}
T {300 mV swing at 0.45 mA} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1250 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1220 1220 0 1 {name=l137 lab=mtail}
C {lab_pin.sym} 1180 1250 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 1220 1280 0 1 {name=l139 lab=temtail}
C {lab_pin.sym} 1220 1250 0 1 {name=l140 lab=GND}
T {0.45 mA tail} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1250 0 0 {name=R21 w=1.0e-6 l=1.63e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1220 0 0 {name=l141 lab=temtail}
C {lab_pin.sym} 1500 1280 0 0 {name=l142 lab=GND}
T {0.45 mA from 50 uA} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1250 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l143 lab=m_p}
C {lab_pin.sym} 1800 1280 0 0 {name=l144 lab=GND}
T {estimated wire} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1250 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l145 lab=m_n}
C {lab_pin.sym} 2100 1280 0 0 {name=l146 lab=GND}
T {estimated wire} 2140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 1 {name=l147 lab=strk}
C {lab_pin.sym} -20 1500 0 0 {name=l148 lab=ckp}
C {lab_pin.sym} 20 1530 0 1 {name=l149 lab=stail}
C {lab_pin.sym} 20 1500 0 1 {name=l150 lab=GND}
T {clock pair} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1470 0 1 {name=l151 lab=shld}
C {lab_pin.sym} 280 1500 0 0 {name=l152 lab=ckn}
C {lab_pin.sym} 320 1530 0 1 {name=l153 lab=stail}
C {lab_pin.sym} 320 1500 0 1 {name=l154 lab=GND}
T {clock pair} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1470 0 1 {name=l155 lab=sclc}
C {lab_pin.sym} 580 1500 0 0 {name=l156 lab=clrv}
C {lab_pin.sym} 620 1530 0 1 {name=l157 lab=stail}
C {lab_pin.sym} 620 1500 0 1 {name=l158 lab=GND}
T {steals the tail while clear is asserted} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1470 0 1 {name=l159 lab=q_p}
C {lab_pin.sym} 880 1500 0 0 {name=l160 lab=VCC}
C {lab_pin.sym} 920 1530 0 1 {name=l161 lab=sclc}
C {lab_pin.sym} 920 1500 0 1 {name=l162 lab=GND}
T {cascode keeps Vce of the clear device below 1 V} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R22 w=0.5e-6 l=38.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l163 lab=sclc}
C {lab_pin.sym} 1200 1530 0 0 {name=l164 lab=ksclc}
T {0.20 V keeps Vce of the sink under 1.6 V} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1470 0 1 {name=l165 lab=ksclc}
C {lab_pin.sym} 1480 1500 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 1520 1530 0 1 {name=l167 lab=teksclc}
C {lab_pin.sym} 1520 1500 0 1 {name=l168 lab=GND}
T {bleed keeps the idle cascode emitter defined} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=R23 w=0.5e-6 l=53.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l169 lab=teksclc}
C {lab_pin.sym} 1800 1530 0 0 {name=l170 lab=GND}
T {0.01 mA from 50 uA} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1500 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1470 0 1 {name=l171 lab=q_n}
C {lab_pin.sym} 2080 1500 0 0 {name=l172 lab=m_p}
C {lab_pin.sym} 2120 1530 0 1 {name=l173 lab=strk}
C {lab_pin.sym} 2120 1500 0 1 {name=l174 lab=GND}
T {data pair} 2140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1750 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1720 0 1 {name=l175 lab=q_p}
C {lab_pin.sym} -20 1750 0 0 {name=l176 lab=m_n}
C {lab_pin.sym} 20 1780 0 1 {name=l177 lab=strk}
C {lab_pin.sym} 20 1750 0 1 {name=l178 lab=GND}
T {data pair} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1750 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1720 0 1 {name=l179 lab=q_n}
C {lab_pin.sym} 280 1750 0 0 {name=l180 lab=q_p}
C {lab_pin.sym} 320 1780 0 1 {name=l181 lab=shld}
C {lab_pin.sym} 320 1750 0 1 {name=l182 lab=GND}
T {hold pair} 340 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1750 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1720 0 1 {name=l183 lab=q_p}
C {lab_pin.sym} 580 1750 0 0 {name=l184 lab=q_n}
C {lab_pin.sym} 620 1780 0 1 {name=l185 lab=shld}
C {lab_pin.sym} 620 1750 0 1 {name=l186 lab=GND}
T {hold pair} 640 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1750 0 0 {name=R24 w=1.0e-6 l=2.33e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1720 0 0 {name=l187 lab=VCC}
C {lab_pin.sym} 900 1780 0 0 {name=l188 lab=q_p}
T {300 mV swing at 0.45 mA} 940 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1750 0 0 {name=R25 w=1.0e-6 l=2.33e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l189 lab=VCC}
C {lab_pin.sym} 1200 1780 0 0 {name=l190 lab=q_n}
T {300 mV swing at 0.45 mA} 1240 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1750 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 1720 0 1 {name=l191 lab=stail}
C {lab_pin.sym} 1480 1750 0 0 {name=l192 lab=ibias}
C {lab_pin.sym} 1520 1780 0 1 {name=l193 lab=testail}
C {lab_pin.sym} 1520 1750 0 1 {name=l194 lab=GND}
T {0.45 mA tail} 1540 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1750 0 0 {name=R26 w=1.0e-6 l=1.63e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1720 0 0 {name=l195 lab=testail}
C {lab_pin.sym} 1800 1780 0 0 {name=l196 lab=GND}
T {0.45 mA from 50 uA} 1840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1750 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1720 0 0 {name=l197 lab=q_p}
C {lab_pin.sym} 2100 1780 0 0 {name=l198 lab=GND}
T {estimated wire to the next block} 2140 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l199 lab=q_n}
C {lab_pin.sym} 0 2030 0 0 {name=l200 lab=GND}
T {estimated wire to the next block} 40 2040 0 0 0.2 0.2 {}
