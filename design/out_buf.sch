v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=in_n}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {opin.sym} -200 -340 0 0 {name=p4 lab=clk_out_p}
C {opin.sym} -200 -320 0 0 {name=p5 lab=clk_out_n}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VCC}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=GND}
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
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=in_p}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=fp}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=GND}
T {input follower} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=in_n}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=fn}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=GND}
T {input follower} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=fp}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=kfp}
T {0.20 V keeps Vce of the sink under 1.6 V} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=kfp}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=tekfp}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=GND}
T {0.2 mA follower sink} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3 w=1.0e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l21 lab=tekfp}
C {lab_pin.sym} 1800 30 0 0 {name=l22 lab=GND}
T {0.20 mA from 50 uA} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R4 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l23 lab=fn}
C {lab_pin.sym} 2100 30 0 0 {name=l24 lab=kfn}
T {0.20 V keeps Vce of the sink under 1.6 V} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=kfn}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=tekfn}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=GND}
T {0.2 mA follower sink} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R5 w=1.0e-6 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l29 lab=tekfn}
C {lab_pin.sym} 300 280 0 0 {name=l30 lab=GND}
T {0.20 mA from 50 uA} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 220 0 1 {name=l31 lab=cn}
C {lab_pin.sym} 580 250 0 0 {name=l32 lab=fp}
C {lab_pin.sym} 620 280 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=GND}
T {two emitters for 1.5 mA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 250 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 220 0 1 {name=l35 lab=cp}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=fn}
C {lab_pin.sym} 920 280 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=GND}
T {two emitters for 1.5 mA} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=clk_out_n}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=VCC}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=cn}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=GND}
T {cascode holds Vce of the pair below 1 V} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 250 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 220 0 1 {name=l43 lab=clk_out_p}
C {lab_pin.sym} 1480 250 0 0 {name=l44 lab=VCC}
C {lab_pin.sym} 1520 280 0 1 {name=l45 lab=cp}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=GND}
T {cascode holds Vce of the pair below 1 V} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R6 w=0.5e-6 l=19.0e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l47 lab=cn}
C {lab_pin.sym} 1800 280 0 0 {name=l48 lab=kcn}
T {0.20 V keeps Vce of the sink under 1.6 V} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 250 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 220 0 1 {name=l49 lab=kcn}
C {lab_pin.sym} 2080 250 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 2120 280 0 1 {name=l51 lab=tekcn}
C {lab_pin.sym} 2120 250 0 1 {name=l52 lab=GND}
T {bleed keeps the idle cascode emitter defined} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R7 w=0.5e-6 l=24.77e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l53 lab=tekcn}
C {lab_pin.sym} 0 530 0 0 {name=l54 lab=GND}
T {0.02 mA from 50 uA} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R8 w=0.5e-6 l=19.0e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l55 lab=cp}
C {lab_pin.sym} 300 530 0 0 {name=l56 lab=kcp}
T {0.20 V keeps Vce of the sink under 1.6 V} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=kcp}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=tekcp}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=GND}
T {bleed keeps the idle cascode emitter defined} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R9 w=0.5e-6 l=24.77e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l61 lab=tekcp}
C {lab_pin.sym} 900 530 0 0 {name=l62 lab=GND}
T {0.02 mA from 50 uA} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R10 w=2.0e-6 l=1.46e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l63 lab=VCC}
C {lab_pin.sym} 1200 530 0 0 {name=l64 lab=clk_out_n}
T {300 mV swing at 1.4 mA} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R11 w=2.0e-6 l=1.46e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l65 lab=VCC}
C {lab_pin.sym} 1500 530 0 0 {name=l66 lab=clk_out_p}
T {300 mV swing at 1.4 mA} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 500 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1820 470 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1780 500 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 1820 530 0 1 {name=l69 lab=tetail}
C {lab_pin.sym} 1820 500 0 1 {name=l70 lab=GND}
T {1.50 mA tail} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R12 w=2.0e-6 l=0.82e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l71 lab=tetail}
C {lab_pin.sym} 2100 530 0 0 {name=l72 lab=GND}
T {1.50 mA from 50 uA} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l73 lab=clk_out_p}
C {lab_pin.sym} 0 780 0 0 {name=l74 lab=GND}
T {estimated wire to the serializer} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 750 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l75 lab=clk_out_n}
C {lab_pin.sym} 300 780 0 0 {name=l76 lab=GND}
T {estimated wire to the serializer} 340 790 0 0 0.2 0.2 {}
