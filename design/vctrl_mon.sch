v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p0 lab=vctrl}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=code0}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=code1}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 -700 0 0 {name=p5 lab=code4}
C {ipin.sym} -400 -680 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -660 0 0 {name=p7 lab=vbg}
C {opin.sym} -400 -640 0 0 {name=p8 lab=vmid}
C {opin.sym} -400 -620 0 0 {name=p9 lab=cmp}
C {iopin.sym} -400 -600 0 0 {name=p10 lab=VCC}
C {iopin.sym} -400 -580 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p12 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Psenip l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=sen_ab}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VDD}
T {static shifter input inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Nsenin l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=sen_ab}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=GND}
T {static shifter input inverter} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Msenna l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=enb_h}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=GND}
T {static shifter, speed not needed} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Msennb l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=en_h}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=sen_ab}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=GND}
T {static shifter} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Msenpa l=9e-7 w=5e-7 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=enb_h}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=en_h}
C {lab_pin.sym} 1220 -30 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=VCC}
T {weak cross-coupled pull-up} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=Msenpb l=9e-7 w=5e-7 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l33 lab=en_h}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=enb_h}
C {lab_pin.sym} 1520 -30 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 1520 0 0 1 {name=l36 lab=VCC}
T {weak cross-coupled pull-up} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPen l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l37 lab=rb}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=enb_h}
C {lab_pin.sym} 1820 -30 0 1 {name=l39 lab=VCC}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=VCC}
T {bias enable} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rb w=5e-7 l=0.0006 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l41 lab=rb}
C {lab_pin.sym} 2100 30 0 0 {name=l42 lab=vbn}
T {about 5 uA from the supply, enough for the tails} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MNb l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 2380 0 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 2420 30 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 2420 0 0 1 {name=l46 lab=GND}
T {tail reference diode} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MNoff l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l47 lab=vbn}
C {lab_pin.sym} 2680 0 0 0 {name=l48 lab=enb_h}
C {lab_pin.sym} 2720 30 0 1 {name=l49 lab=GND}
C {lab_pin.sym} 2720 0 0 1 {name=l50 lab=GND}
T {tails off while disabled} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MNt1 l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l51 lab=t1}
C {lab_pin.sym} 2980 0 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 3020 30 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 3020 0 0 1 {name=l54 lab=GND}
T {5 uA tail} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MNa1 l=1e-6 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l55 lab=a1}
C {lab_pin.sym} 3280 0 0 0 {name=l56 lab=vfb}
C {lab_pin.sym} 3320 30 0 1 {name=l57 lab=t1}
C {lab_pin.sym} 3320 0 0 1 {name=l58 lab=GND}
T {amplifier pair, long loads for gain} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNa2 l=1e-6 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l59 lab=vdrv}
C {lab_pin.sym} -20 250 0 0 {name=l60 lab=vbg}
C {lab_pin.sym} 20 280 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 20 250 0 1 {name=l62 lab=GND}
T {amplifier pair} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MPl1 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l63 lab=a1}
C {lab_pin.sym} 280 250 0 0 {name=l64 lab=a1}
C {lab_pin.sym} 320 220 0 1 {name=l65 lab=VCC}
C {lab_pin.sym} 320 250 0 1 {name=l66 lab=VCC}
T {mirror load} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MPl2 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l67 lab=vdrv}
C {lab_pin.sym} 580 250 0 0 {name=l68 lab=a1}
C {lab_pin.sym} 620 220 0 1 {name=l69 lab=VCC}
C {lab_pin.sym} 620 250 0 1 {name=l70 lab=VCC}
T {mirror load} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=Cdrv model=cap_cmim w=2.6e-5 l=2.6e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l71 lab=vdrv}
C {lab_pin.sym} 900 280 0 0 {name=l72 lab=vref}
T {1 pF Miller capacitor, splits the amplifier and chain poles} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPdrv l=1.5e-6 w=7.5e-7 ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l73 lab=vref}
C {lab_pin.sym} 1180 250 0 0 {name=l74 lab=vdrv}
C {lab_pin.sym} 1220 220 0 1 {name=l75 lab=VCC}
C {lab_pin.sym} 1220 250 0 1 {name=l76 lab=VCC}
T {10 uA chain current, forty copies of the DAC quarter unit} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MPdoff l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=l77 lab=vdrv}
C {lab_pin.sym} 1480 250 0 0 {name=l78 lab=en_h}
C {lab_pin.sym} 1520 220 0 1 {name=l79 lab=VCC}
C {lab_pin.sym} 1520 250 0 1 {name=l80 lab=VCC}
T {driver and DAC off while disabled} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=Rref w=1e-6 l=7.7114e-5 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 1800 280 0 0 {name=l82 lab=vfb}
T {5 units, vref at 1.25 V when vfb equals vbg} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=Rfb w=1e-6 l=0.000406 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l83 lab=vfb}
C {lab_pin.sym} 2100 280 0 0 {name=l84 lab=GND}
T {26.25 units, sets 10 uA from vbg} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=MPbase l=1.5e-6 w=7.5e-7 ng=1 m=65 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 280 0 1 {name=l85 lab=tsel}
C {lab_pin.sym} 2380 250 0 0 {name=l86 lab=vdrv}
C {lab_pin.sym} 2420 220 0 1 {name=l87 lab=VCC}
C {lab_pin.sym} 2420 250 0 1 {name=l88 lab=VCC}
T {16.25 units, puts code 0 at 0.65 V} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 250 0 0 {name=Rsel w=1e-6 l=0.0001545 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 220 0 0 {name=l89 lab=tsel}
C {lab_pin.sym} 2700 280 0 0 {name=l90 lab=GND}
T {40 mV per unit current, ratioed to the chain resistors} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 250 0 0 {name=MPd0 l=1.5e-6 w=7.5e-7 ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 280 0 1 {name=l91 lab=d0}
C {lab_pin.sym} 2980 250 0 0 {name=l92 lab=vdrv}
C {lab_pin.sym} 3020 220 0 1 {name=l93 lab=VCC}
C {lab_pin.sym} 3020 250 0 1 {name=l94 lab=VCC}
T {1 units for code bit 0} 3040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 250 0 0 {name=MPc0 l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 280 0 1 {name=l95 lab=tsel}
C {lab_pin.sym} 3280 250 0 0 {name=l96 lab=cb0}
C {lab_pin.sym} 3320 220 0 1 {name=l97 lab=d0}
C {lab_pin.sym} 3320 250 0 1 {name=l98 lab=VCC}
T {passes the bit current, its gate at the complement blocks back flow from tsel while dumping} 3340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNd0 l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l99 lab=d0}
C {lab_pin.sym} -20 500 0 0 {name=l100 lab=cb0}
C {lab_pin.sym} 20 530 0 1 {name=l101 lab=GND}
C {lab_pin.sym} 20 500 0 1 {name=l102 lab=GND}
T {dumps the bit current while the code bit is low} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Pcb0 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l103 lab=cb0}
C {lab_pin.sym} 280 500 0 0 {name=l104 lab=code0}
C {lab_pin.sym} 320 470 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 320 500 0 1 {name=l106 lab=VDD}
T {code complement} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Ncb0 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l107 lab=cb0}
C {lab_pin.sym} 580 500 0 0 {name=l108 lab=code0}
C {lab_pin.sym} 620 530 0 1 {name=l109 lab=GND}
C {lab_pin.sym} 620 500 0 1 {name=l110 lab=GND}
T {code complement} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPd1 l=1.5e-6 w=7.5e-7 ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l111 lab=d1}
C {lab_pin.sym} 880 500 0 0 {name=l112 lab=vdrv}
C {lab_pin.sym} 920 470 0 1 {name=l113 lab=VCC}
C {lab_pin.sym} 920 500 0 1 {name=l114 lab=VCC}
T {2 units for code bit 1} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPc1 l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l115 lab=tsel}
C {lab_pin.sym} 1180 500 0 0 {name=l116 lab=cb1}
C {lab_pin.sym} 1220 470 0 1 {name=l117 lab=d1}
C {lab_pin.sym} 1220 500 0 1 {name=l118 lab=VCC}
T {passes the bit current, its gate at the complement blocks back flow from tsel while dumping} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MNd1 l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l119 lab=d1}
C {lab_pin.sym} 1480 500 0 0 {name=l120 lab=cb1}
C {lab_pin.sym} 1520 530 0 1 {name=l121 lab=GND}
C {lab_pin.sym} 1520 500 0 1 {name=l122 lab=GND}
T {dumps the bit current while the code bit is low} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=Pcb1 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l123 lab=cb1}
C {lab_pin.sym} 1780 500 0 0 {name=l124 lab=code1}
C {lab_pin.sym} 1820 470 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1820 500 0 1 {name=l126 lab=VDD}
T {code complement} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=Ncb1 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l127 lab=cb1}
C {lab_pin.sym} 2080 500 0 0 {name=l128 lab=code1}
C {lab_pin.sym} 2120 530 0 1 {name=l129 lab=GND}
C {lab_pin.sym} 2120 500 0 1 {name=l130 lab=GND}
T {code complement} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 500 0 0 {name=MPd2 l=1.5e-6 w=7.5e-7 ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l131 lab=d2}
C {lab_pin.sym} 2380 500 0 0 {name=l132 lab=vdrv}
C {lab_pin.sym} 2420 470 0 1 {name=l133 lab=VCC}
C {lab_pin.sym} 2420 500 0 1 {name=l134 lab=VCC}
T {4 units for code bit 2} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 500 0 0 {name=MPc2 l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 530 0 1 {name=l135 lab=tsel}
C {lab_pin.sym} 2680 500 0 0 {name=l136 lab=cb2}
C {lab_pin.sym} 2720 470 0 1 {name=l137 lab=d2}
C {lab_pin.sym} 2720 500 0 1 {name=l138 lab=VCC}
T {passes the bit current, its gate at the complement blocks back flow from tsel while dumping} 2740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 500 0 0 {name=MNd2 l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l139 lab=d2}
C {lab_pin.sym} 2980 500 0 0 {name=l140 lab=cb2}
C {lab_pin.sym} 3020 530 0 1 {name=l141 lab=GND}
C {lab_pin.sym} 3020 500 0 1 {name=l142 lab=GND}
T {dumps the bit current while the code bit is low} 3040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 500 0 0 {name=Pcb2 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 530 0 1 {name=l143 lab=cb2}
C {lab_pin.sym} 3280 500 0 0 {name=l144 lab=code2}
C {lab_pin.sym} 3320 470 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 3320 500 0 1 {name=l146 lab=VDD}
T {code complement} 3340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Ncb2 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l147 lab=cb2}
C {lab_pin.sym} -20 750 0 0 {name=l148 lab=code2}
C {lab_pin.sym} 20 780 0 1 {name=l149 lab=GND}
C {lab_pin.sym} 20 750 0 1 {name=l150 lab=GND}
T {code complement} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MPd3 l=1.5e-6 w=7.5e-7 ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 1 {name=l151 lab=d3}
C {lab_pin.sym} 280 750 0 0 {name=l152 lab=vdrv}
C {lab_pin.sym} 320 720 0 1 {name=l153 lab=VCC}
C {lab_pin.sym} 320 750 0 1 {name=l154 lab=VCC}
T {8 units for code bit 3} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MPc3 l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l155 lab=tsel}
C {lab_pin.sym} 580 750 0 0 {name=l156 lab=cb3}
C {lab_pin.sym} 620 720 0 1 {name=l157 lab=d3}
C {lab_pin.sym} 620 750 0 1 {name=l158 lab=VCC}
T {passes the bit current, its gate at the complement blocks back flow from tsel while dumping} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MNd3 l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l159 lab=d3}
C {lab_pin.sym} 880 750 0 0 {name=l160 lab=cb3}
C {lab_pin.sym} 920 780 0 1 {name=l161 lab=GND}
C {lab_pin.sym} 920 750 0 1 {name=l162 lab=GND}
T {dumps the bit current while the code bit is low} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=Pcb3 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l163 lab=cb3}
C {lab_pin.sym} 1180 750 0 0 {name=l164 lab=code3}
C {lab_pin.sym} 1220 720 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l166 lab=VDD}
T {code complement} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=Ncb3 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l167 lab=cb3}
C {lab_pin.sym} 1480 750 0 0 {name=l168 lab=code3}
C {lab_pin.sym} 1520 780 0 1 {name=l169 lab=GND}
C {lab_pin.sym} 1520 750 0 1 {name=l170 lab=GND}
T {code complement} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 750 0 0 {name=MPd4 l=1.5e-6 w=7.5e-7 ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l171 lab=d4}
C {lab_pin.sym} 1780 750 0 0 {name=l172 lab=vdrv}
C {lab_pin.sym} 1820 720 0 1 {name=l173 lab=VCC}
C {lab_pin.sym} 1820 750 0 1 {name=l174 lab=VCC}
T {16 units for code bit 4} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 750 0 0 {name=MPc4 l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 780 0 1 {name=l175 lab=tsel}
C {lab_pin.sym} 2080 750 0 0 {name=l176 lab=cb4}
C {lab_pin.sym} 2120 720 0 1 {name=l177 lab=d4}
C {lab_pin.sym} 2120 750 0 1 {name=l178 lab=VCC}
T {passes the bit current, its gate at the complement blocks back flow from tsel while dumping} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=MNd4 l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l179 lab=d4}
C {lab_pin.sym} 2380 750 0 0 {name=l180 lab=cb4}
C {lab_pin.sym} 2420 780 0 1 {name=l181 lab=GND}
C {lab_pin.sym} 2420 750 0 1 {name=l182 lab=GND}
T {dumps the bit current while the code bit is low} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 750 0 0 {name=Pcb4 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 780 0 1 {name=l183 lab=cb4}
C {lab_pin.sym} 2680 750 0 0 {name=l184 lab=code4}
C {lab_pin.sym} 2720 720 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2720 750 0 1 {name=l186 lab=VDD}
T {code complement} 2740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=Ncb4 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l187 lab=cb4}
C {lab_pin.sym} 2980 750 0 0 {name=l188 lab=code4}
C {lab_pin.sym} 3020 780 0 1 {name=l189 lab=GND}
C {lab_pin.sym} 3020 750 0 1 {name=l190 lab=GND}
T {code complement} 3040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 750 0 0 {name=MNt2 l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 720 0 1 {name=l191 lab=t2}
C {lab_pin.sym} 3280 750 0 0 {name=l192 lab=vbn}
C {lab_pin.sym} 3320 780 0 1 {name=l193 lab=GND}
C {lab_pin.sym} 3320 750 0 1 {name=l194 lab=GND}
T {5 uA tail} 3340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNc1 l=1e-6 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l195 lab=k1}
C {lab_pin.sym} -20 1000 0 0 {name=l196 lab=vctrl}
C {lab_pin.sym} 20 1030 0 1 {name=l197 lab=t2}
C {lab_pin.sym} 20 1000 0 1 {name=l198 lab=GND}
T {low-threshold sizing for taps down to 0.65 V} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MNc2 l=1e-6 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l199 lab=k2}
C {lab_pin.sym} 280 1000 0 0 {name=l200 lab=tsel}
C {lab_pin.sym} 320 1030 0 1 {name=l201 lab=t2}
C {lab_pin.sym} 320 1000 0 1 {name=l202 lab=GND}
T {matches MNc1} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPk1 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l203 lab=k1}
C {lab_pin.sym} 580 1000 0 0 {name=l204 lab=k1}
C {lab_pin.sym} 620 970 0 1 {name=l205 lab=VCC}
C {lab_pin.sym} 620 1000 0 1 {name=l206 lab=VCC}
T {mirror load, long for gain} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MPk2 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l207 lab=k2}
C {lab_pin.sym} 880 1000 0 0 {name=l208 lab=k1}
C {lab_pin.sym} 920 970 0 1 {name=l209 lab=VCC}
C {lab_pin.sym} 920 1000 0 1 {name=l210 lab=VCC}
T {mirror load} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPg l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l211 lab=k3}
C {lab_pin.sym} 1180 1000 0 0 {name=l212 lab=k2}
C {lab_pin.sym} 1220 970 0 1 {name=l213 lab=VCC}
C {lab_pin.sym} 1220 1000 0 1 {name=l214 lab=VCC}
T {second stage gives a full VCC swing} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MNg l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l215 lab=k3}
C {lab_pin.sym} 1480 1000 0 0 {name=l216 lab=vbn}
C {lab_pin.sym} 1520 1030 0 1 {name=l217 lab=GND}
C {lab_pin.sym} 1520 1000 0 1 {name=l218 lab=GND}
T {second stage current source} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=MPkoff l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l219 lab=k3}
C {lab_pin.sym} 1780 1000 0 0 {name=l220 lab=en_h}
C {lab_pin.sym} 1820 970 0 1 {name=l221 lab=VCC}
C {lab_pin.sym} 1820 1000 0 1 {name=l222 lab=VCC}
T {cmp low while disabled} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=Mcmpop l=4.5e-7 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l223 lab=cmp}
C {lab_pin.sym} 2080 1000 0 0 {name=l224 lab=k3}
C {lab_pin.sym} 2120 970 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2120 1000 0 1 {name=l226 lab=VDD}
T {thick-oxide inverter on VDD shifts down} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=Mcmpon l=4.5e-7 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l227 lab=cmp}
C {lab_pin.sym} 2380 1000 0 0 {name=l228 lab=k3}
C {lab_pin.sym} 2420 1030 0 1 {name=l229 lab=GND}
C {lab_pin.sym} 2420 1000 0 1 {name=l230 lab=GND}
T {thick-oxide inverter} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1000 0 0 {name=MNt3 l=4e-6 w=6.4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l231 lab=t3}
C {lab_pin.sym} 2680 1000 0 0 {name=l232 lab=vbn}
C {lab_pin.sym} 2720 1030 0 1 {name=l233 lab=GND}
C {lab_pin.sym} 2720 1000 0 1 {name=l234 lab=GND}
T {16 uA tail} 2740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1000 0 0 {name=MNv1 l=1e-6 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l235 lab=v1}
C {lab_pin.sym} 2980 1000 0 0 {name=l236 lab=vref}
C {lab_pin.sym} 3020 1030 0 1 {name=l237 lab=t3}
C {lab_pin.sym} 3020 1000 0 1 {name=l238 lab=GND}
T {current-mirror amplifier, gain of 8 to the output} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1000 0 0 {name=MNv2 l=1e-6 w=1e-5 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l239 lab=v2}
C {lab_pin.sym} 3280 1000 0 0 {name=l240 lab=vmid}
C {lab_pin.sym} 3320 1030 0 1 {name=l241 lab=t3}
C {lab_pin.sym} 3320 1000 0 1 {name=l242 lab=GND}
T {feedback side} 3340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MPv1 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l243 lab=v1}
C {lab_pin.sym} -20 1250 0 0 {name=l244 lab=v1}
C {lab_pin.sym} 20 1220 0 1 {name=l245 lab=VCC}
C {lab_pin.sym} 20 1250 0 1 {name=l246 lab=VCC}
T {mirror diode} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1250 0 0 {name=MPv2 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1280 0 1 {name=l247 lab=v2}
C {lab_pin.sym} 280 1250 0 0 {name=l248 lab=v2}
C {lab_pin.sym} 320 1220 0 1 {name=l249 lab=VCC}
C {lab_pin.sym} 320 1250 0 1 {name=l250 lab=VCC}
T {mirror diode} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1250 0 0 {name=MPv3 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1280 0 1 {name=l251 lab=v3}
C {lab_pin.sym} 580 1250 0 0 {name=l252 lab=v2}
C {lab_pin.sym} 620 1220 0 1 {name=l253 lab=VCC}
C {lab_pin.sym} 620 1250 0 1 {name=l254 lab=VCC}
T {turns the pull-down side} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MNv3 l=1e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l255 lab=v3}
C {lab_pin.sym} 880 1250 0 0 {name=l256 lab=v3}
C {lab_pin.sym} 920 1280 0 1 {name=l257 lab=GND}
C {lab_pin.sym} 920 1250 0 1 {name=l258 lab=GND}
T {pull-down mirror diode} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1250 0 0 {name=MPvo l=1e-6 w=2e-6 ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 1 {name=l259 lab=vmid}
C {lab_pin.sym} 1180 1250 0 0 {name=l260 lab=v1}
C {lab_pin.sym} 1220 1220 0 1 {name=l261 lab=VCC}
C {lab_pin.sym} 1220 1250 0 1 {name=l262 lab=VCC}
T {mirror gain of 8 for slew into 60 pF} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1250 0 0 {name=MNvo l=1e-6 w=1e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l263 lab=vmid}
C {lab_pin.sym} 1480 1250 0 0 {name=l264 lab=v3}
C {lab_pin.sym} 1520 1280 0 1 {name=l265 lab=GND}
C {lab_pin.sym} 1520 1250 0 1 {name=l266 lab=GND}
T {mirror gain of 8} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1250 0 0 {name=Cmid model=cap_cmim w=3.6e-5 l=3.6e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l267 lab=vmid}
C {lab_pin.sym} 1800 1280 0 0 {name=l268 lab=GND}
T {2 pF keeps the buffer stable unloaded} 1840 1290 0 0 0.2 0.2 {}
