v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=ref_in}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=ibias}
C {opin.sym} -200 -360 0 0 {name=p3 lab=ref_p}
C {opin.sym} -200 -340 0 0 {name=p4 lab=ref_n}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=VCC}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VDD}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=ref_in}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=GND}
T {small first stage for the 50 Ohm source} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ref_in}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=VDD}
T {twice the nMOS width} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=x2}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=x1}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=GND}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=GND}
T {fanout of two} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=x1}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=VDD}
T {twice the nMOS width} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=x3}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=x2}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 1820 0 0 1 {name=l26 lab=GND}
T {complement, one stage later} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=x3}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=x2}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l30 lab=VDD}
T {twice the nMOS width} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 220 0 1 {name=l31 lab=ca}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 20 280 0 1 {name=l33 lab=ce}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=GND}
T {switched by full CMOS swing} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 220 0 1 {name=l35 lab=cb}
C {lab_pin.sym} 280 250 0 0 {name=l36 lab=x3}
C {lab_pin.sym} 320 280 0 1 {name=l37 lab=ce}
C {lab_pin.sym} 320 250 0 1 {name=l38 lab=GND}
T {switched by full CMOS swing} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R2 w=1.0e-6 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l39 lab=ce}
C {lab_pin.sym} 600 280 0 0 {name=l40 lab=GND}
T {0.4 mA with the emitter near 0.4 V} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C1 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l41 lab=ce}
C {lab_pin.sym} 900 280 0 0 {name=l42 lab=GND}
T {holds the emitter up while both CMOS inputs are low} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 220 0 1 {name=l43 lab=yn}
C {lab_pin.sym} 1180 250 0 0 {name=l44 lab=vcas}
C {lab_pin.sym} 1220 280 0 1 {name=l45 lab=ca}
C {lab_pin.sym} 1220 250 0 1 {name=l46 lab=GND}
T {cascode keeps Vce of the switch below 1.6 V} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 250 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 220 0 1 {name=l47 lab=yp}
C {lab_pin.sym} 1480 250 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 1520 280 0 1 {name=l49 lab=cb}
C {lab_pin.sym} 1520 250 0 1 {name=l50 lab=GND}
T {cascode keeps Vce of the switch below 1.6 V} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R3 w=0.5e-6 l=28.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l51 lab=VCC}
C {lab_pin.sym} 1800 280 0 0 {name=l52 lab=vcas}
T {divider puts the cascode base 0.45 V below VCC} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=R4 w=0.5e-6 l=130.54e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l53 lab=vcas}
C {lab_pin.sym} 2100 280 0 0 {name=l54 lab=GND}
T {divider puts the cascode base 0.45 V below VCC} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R5 w=0.5e-6 l=19.0e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l55 lab=ca}
C {lab_pin.sym} 0 530 0 0 {name=l56 lab=kca}
T {0.20 V keeps Vce of the sink under 1.6 V} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 1 {name=l57 lab=kca}
C {lab_pin.sym} 280 500 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 320 530 0 1 {name=l59 lab=tekca}
C {lab_pin.sym} 320 500 0 1 {name=l60 lab=GND}
T {bleed holds the idle cascode on, so the off switch sees under 1.6 V} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R6 w=0.5e-6 l=24.77e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l61 lab=tekca}
C {lab_pin.sym} 600 530 0 0 {name=l62 lab=GND}
T {0.02 mA from 50 uA} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R7 w=0.5e-6 l=19.0e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l63 lab=cb}
C {lab_pin.sym} 900 530 0 0 {name=l64 lab=kcb}
T {0.20 V keeps Vce of the sink under 1.6 V} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 500 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=kcb}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1220 530 0 1 {name=l67 lab=tekcb}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=GND}
T {bleed holds the idle cascode on, so the off switch sees under 1.6 V} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R8 w=0.5e-6 l=24.77e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l69 lab=tekcb}
C {lab_pin.sym} 1500 530 0 0 {name=l70 lab=GND}
T {0.02 mA from 50 uA} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R9 w=1.0e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l71 lab=VCC}
C {lab_pin.sym} 1800 530 0 0 {name=l72 lab=yn}
T {about 300 mV at 0.4 mA} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R10 w=1.0e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l73 lab=VCC}
C {lab_pin.sym} 2100 530 0 0 {name=l74 lab=yp}
T {about 300 mV at 0.4 mA} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 750 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 720 0 1 {name=l75 lab=ref_n}
C {lab_pin.sym} -20 750 0 0 {name=l76 lab=yp}
C {lab_pin.sym} 20 780 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 20 750 0 1 {name=l78 lab=GND}
T {restores swing on a mirrored tail} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 750 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 720 0 1 {name=l79 lab=ref_p}
C {lab_pin.sym} 280 750 0 0 {name=l80 lab=yn}
C {lab_pin.sym} 320 780 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 320 750 0 1 {name=l82 lab=GND}
T {restores swing on a mirrored tail} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=R11 w=1.0e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 720 0 0 {name=l83 lab=VCC}
C {lab_pin.sym} 600 780 0 0 {name=l84 lab=ref_n}
T {300 mV swing at 0.4 mA} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=R12 w=1.0e-6 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 0 {name=l85 lab=VCC}
C {lab_pin.sym} 900 780 0 0 {name=l86 lab=ref_p}
T {300 mV swing at 0.4 mA} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=R13 w=1.0e-6 l=1.69e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 1200 780 0 0 {name=l88 lab=ktail}
T {0.20 V keeps Vce of the sink under 1.6 V} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 750 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 720 0 1 {name=l89 lab=ktail}
C {lab_pin.sym} 1480 750 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1520 780 0 1 {name=l91 lab=tektail}
C {lab_pin.sym} 1520 750 0 1 {name=l92 lab=GND}
T {0.40 mA tail} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 750 0 0 {name=R14 w=1.0e-6 l=1.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 720 0 0 {name=l93 lab=tektail}
C {lab_pin.sym} 1800 780 0 0 {name=l94 lab=GND}
T {0.40 mA from 50 uA} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 750 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 720 0 0 {name=l95 lab=ref_p}
C {lab_pin.sym} 2100 780 0 0 {name=l96 lab=GND}
T {estimated wire to the pulse generator} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l97 lab=ref_n}
C {lab_pin.sym} 0 1030 0 0 {name=l98 lab=GND}
T {estimated wire to the pulse generator} 40 1040 0 0 0.2 0.2 {}
