v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=in_n}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {opin.sym} -200 -340 0 0 {name=p4 lab=out_p}
C {opin.sym} -200 -320 0 0 {name=p5 lab=out_n}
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
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=in_p}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=GND}
T {one emitter near peak fT at 0.6 mA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=in_n}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=GND}
T {one emitter near peak fT at 0.6 mA} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1.0e-6 l=1.69e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=VCC}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=out_n}
T {300 mV swing at 0.6 mA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=1.0e-6 l=1.69e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=out_p}
T {300 mV swing at 0.6 mA} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R4 w=1.0e-6 l=1.05e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=ktail}
T {0.20 V keeps Vce of the sink under 1.6 V} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=ktail}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=tektail}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=GND}
T {0.60 mA tail} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R5 w=1.0e-6 l=1.18e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l25 lab=tektail}
C {lab_pin.sym} 0 280 0 0 {name=l26 lab=GND}
T {0.60 mA from 50 uA} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l27 lab=out_p}
C {lab_pin.sym} 300 280 0 0 {name=l28 lab=GND}
T {estimated wire to the next block} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l29 lab=out_n}
C {lab_pin.sym} 600 280 0 0 {name=l30 lab=GND}
T {estimated wire to the next block} 640 290 0 0 0.2 0.2 {}
