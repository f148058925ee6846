v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p0 lab=in}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -760 0 0 {name=p2 lab=out_p}
C {opin.sym} -400 -740 0 0 {name=p3 lab=out_n}
C {iopin.sym} -400 -720 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 -700 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -680 0 0 {name=p6 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Pi1 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VDD}
T {input inverter, drives one pair gate} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Ni1 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=inb}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=GND}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=GND}
T {input inverter} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Nt l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=ind}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=in}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=GND}
T {always-on transmission gate, matches the inverter delay so both gates switch together} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Pt l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=ind}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=GND}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=in}
C {lab_pin.sym} 920 0 0 1 {name=l22 lab=VDD}
T {always-on transmission gate} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mb l=9e-7 w=8e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=GND}
T {diode for the 50 uA bias, wide for a low saturation voltage in the tail} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mt l=9e-7 w=8e-6 ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l29 lab=GND}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=GND}
T {150 uA tail, three copies of the diode} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Ma l=4.5e-7 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l31 lab=out_n}
C {lab_pin.sym} 1780 0 0 0 {name=l32 lab=ind}
C {lab_pin.sym} 1820 30 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l34 lab=GND}
T {wide so the tail keeps its current with 1.14 V on the gate at 125 C} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mc l=4.5e-7 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l35 lab=out_p}
C {lab_pin.sym} 2080 0 0 0 {name=l36 lab=inb}
C {lab_pin.sym} 2120 30 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 2120 0 0 1 {name=l38 lab=GND}
T {matches Ma} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mna l=4.5e-7 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l39 lab=out_n}
C {lab_pin.sym} 2380 0 0 0 {name=l40 lab=inb}
C {lab_pin.sym} 2420 30 0 1 {name=l41 lab=out_n}
C {lab_pin.sym} 2420 0 0 1 {name=l42 lab=GND}
T {neutralizes the gate-drain overlap of Ma, half width because drain and source both count} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=Mnc l=4.5e-7 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l43 lab=out_p}
C {lab_pin.sym} 2680 0 0 0 {name=l44 lab=ind}
C {lab_pin.sym} 2720 30 0 1 {name=l45 lab=out_p}
C {lab_pin.sym} 2720 0 0 1 {name=l46 lab=GND}
T {neutralizes Mc} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=Rp w=5e-7 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l47 lab=VCC}
C {lab_pin.sym} 3000 30 0 0 {name=l48 lab=out_p}
T {150 uA x 2.2 kOhm, at least 0.25 V of swing at slow} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=Rn w=5e-7 l=4.01e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -30 0 0 {name=l49 lab=VCC}
C {lab_pin.sym} 3300 30 0 0 {name=l50 lab=out_n}
T {matches Rp} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=Cp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l51 lab=out_p}
C {lab_pin.sym} 0 280 0 0 {name=l52 lab=GND}
T {estimated wire to the next CML input} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=Cn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l53 lab=out_n}
C {lab_pin.sym} 300 280 0 0 {name=l54 lab=GND}
T {estimated wire to the next CML input} 340 290 0 0 0.2 0.2 {}
