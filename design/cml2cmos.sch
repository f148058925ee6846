v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p0 lab=in_p}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=in_n}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=ibias}
C {opin.sym} -400 -740 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -720 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 -700 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -680 0 0 {name=p6 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mb l=9e-7 w=2e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=GND}
T {diode for the 50 uA bias, node near 1 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=in_p}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=fp}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=GND}
T {first follower, one Vbe down} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=fn}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=GND}
T {matches Qfp} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Mfp l=9e-7 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l19 lab=fp}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l21 lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l22 lab=GND}
T {25 uA follower sink} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mfn l=9e-7 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=fn}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=GND}
T {matches Mfp} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Qgp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 1480 0 0 0 {name=l28 lab=fp}
C {lab_pin.sym} 1520 30 0 1 {name=l29 lab=gp}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=GND}
T {second follower, puts the gates near 0.75 V for the 1.2 V pair} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qgn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 1780 0 0 0 {name=l32 lab=fn}
C {lab_pin.sym} 1820 30 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 1820 0 0 1 {name=l34 lab=GND}
T {matches Qgp} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mgp l=9e-7 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l35 lab=gp}
C {lab_pin.sym} 2080 0 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 2120 0 0 1 {name=l38 lab=GND}
T {25 uA follower sink} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mgn l=9e-7 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l39 lab=gn}
C {lab_pin.sym} 2380 0 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 2420 30 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 2420 0 0 1 {name=l42 lab=GND}
T {matches Mgp} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=Mbv l=9e-7 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 2680 0 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 2720 30 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 2720 0 0 1 {name=l46 lab=GND}
T {25 uA into the 1.2 V bias mirror} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Pb l=5e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l47 lab=pb}
C {lab_pin.sym} 2980 0 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 3020 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3020 0 0 1 {name=l50 lab=VDD}
T {bias mirror diode, long for matching} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=Pm l=5e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 3280 0 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 3320 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 3320 0 0 1 {name=l54 lab=VDD}
T {copies 25 uA into the tail diode} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Nb l=5e-7 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l55 lab=nb}
C {lab_pin.sym} -20 250 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 20 280 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 20 250 0 1 {name=l58 lab=GND}
T {tail diode} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Nt l=5e-7 w=1e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l59 lab=cs}
C {lab_pin.sym} 280 250 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 320 280 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 320 250 0 1 {name=l62 lab=GND}
T {100 uA pair tail} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Na l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l63 lab=da}
C {lab_pin.sym} 580 250 0 0 {name=l64 lab=gp}
C {lab_pin.sym} 620 280 0 1 {name=l65 lab=cs}
C {lab_pin.sym} 620 250 0 1 {name=l66 lab=GND}
T {input pair, works from 0.55 to 1.1 V common mode} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Nc l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l67 lab=dc}
C {lab_pin.sym} 880 250 0 0 {name=l68 lab=gn}
C {lab_pin.sym} 920 280 0 1 {name=l69 lab=cs}
C {lab_pin.sym} 920 250 0 1 {name=l70 lab=GND}
T {matches Na} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Pla l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l71 lab=da}
C {lab_pin.sym} 1180 250 0 0 {name=l72 lab=da}
C {lab_pin.sym} 1220 220 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1220 250 0 1 {name=l74 lab=VDD}
T {mirror load diode} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Plc l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=l75 lab=dc}
C {lab_pin.sym} 1480 250 0 0 {name=l76 lab=da}
C {lab_pin.sym} 1520 220 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1520 250 0 1 {name=l78 lab=VDD}
T {mirror load output, dc is high when in_p is high} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=Pi1 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 280 0 1 {name=l79 lab=o1}
C {lab_pin.sym} 1780 250 0 0 {name=l80 lab=dc}
C {lab_pin.sym} 1820 220 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l82 lab=VDD}
T {first inverter, squares the amplifier output} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=Ni1 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l83 lab=o1}
C {lab_pin.sym} 2080 250 0 0 {name=l84 lab=dc}
C {lab_pin.sym} 2120 280 0 1 {name=l85 lab=GND}
C {lab_pin.sym} 2120 250 0 1 {name=l86 lab=GND}
T {first inverter} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=Pi2 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 280 0 1 {name=l87 lab=out}
C {lab_pin.sym} 2380 250 0 0 {name=l88 lab=o1}
C {lab_pin.sym} 2420 220 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2420 250 0 1 {name=l90 lab=VDD}
T {output inverter for a few fF} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=Ni2 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 1 {name=l91 lab=out}
C {lab_pin.sym} 2680 250 0 0 {name=l92 lab=o1}
C {lab_pin.sym} 2720 280 0 1 {name=l93 lab=GND}
C {lab_pin.sym} 2720 250 0 1 {name=l94 lab=GND}
T {output inverter} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=Cd model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 220 0 0 {name=l95 lab=dc}
C {lab_pin.sym} 3000 280 0 0 {name=l96 lab=GND}
T {estimated wire} 3040 290 0 0 0.2 0.2 {}
