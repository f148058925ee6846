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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {bias diode, 0.84 V at 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
T {input inverter, light load on the 50 Ohm source} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ref_in}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {input inverter} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=GND}
T {drives one converter base} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=x2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {drives one converter base} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=x3}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=GND}
T {drives the other converter base} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l25 lab=x3}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 1940 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=VDD}
T {drives the other converter base} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=ca}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=ce}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=GND}
T {converter, switched by the full CMOS swing} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=cb}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=x3}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=ce}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=GND}
T {converter, switched by the full CMOS swing} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=M8 l=0.5u w=50u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l37 lab=ce}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 340 290 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 340 260 0 1 {name=l40 lab=GND}
T {converter tail} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=C1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l41 lab=ce}
C {lab_pin.sym} 640 290 0 0 {name=l42 lab=GND}
T {holds the emitters up while both inverters are low} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 230 0 1 {name=l43 lab=ref_n}
C {lab_pin.sym} 940 260 0 0 {name=l44 lab=vcas}
C {lab_pin.sym} 980 290 0 1 {name=l45 lab=ca}
C {lab_pin.sym} 980 260 0 1 {name=l46 lab=GND}
T {cascode keeps Vce of the converter under 1.6 V} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 230 0 1 {name=l47 lab=ref_p}
C {lab_pin.sym} 1260 260 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 1300 290 0 1 {name=l49 lab=cb}
C {lab_pin.sym} 1300 260 0 1 {name=l50 lab=GND}
T {cascode keeps Vce of the converter under 1.6 V} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R1 w=0.5e-6 l=28.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l51 lab=VCC}
C {lab_pin.sym} 1600 290 0 0 {name=l52 lab=vcas}
T {cascode bases 0.3 V below VCC} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l53 lab=vcas}
C {lab_pin.sym} 1900 260 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1940 290 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 1940 260 0 1 {name=l56 lab=GND}
T {sets the cascode base level} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 260 0 0 {name=C2 model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 230 0 0 {name=l57 lab=VCC}
C {lab_pin.sym} 2240 290 0 0 {name=l58 lab=vcas}
T {holds the cascode bases while they switch} 2280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l59 lab=ca}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 20 550 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 20 520 0 1 {name=l62 lab=GND}
T {bleed holds the idle cascode emitter one Vbe below VCC} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l63 lab=cb}
C {lab_pin.sym} 300 520 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 340 550 0 1 {name=l65 lab=GND}
C {lab_pin.sym} 340 520 0 1 {name=l66 lab=GND}
T {bleed holds the idle cascode emitter one Vbe below VCC} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R2 w=1.0e-6 l=4.38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l67 lab=VCC}
C {lab_pin.sym} 640 550 0 0 {name=l68 lab=ref_p}
T {300 mV swing} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=R3 w=1.0e-6 l=4.38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 490 0 0 {name=l69 lab=VCC}
C {lab_pin.sym} 960 550 0 0 {name=l70 lab=ref_n}
T {300 mV swing} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 520 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l71 lab=ref_p}
C {lab_pin.sym} 1280 550 0 0 {name=l72 lab=GND}
T {estimated wire to rl_pulsegen} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 520 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l73 lab=ref_n}
C {lab_pin.sym} 1600 550 0 0 {name=l74 lab=GND}
T {estimated wire to rl_pulsegen} 1640 560 0 0 0.2 0.2 {}
