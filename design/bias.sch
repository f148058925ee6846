v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -580 0 0 {name=p1 lab=en}
C {opin.sym} -200 -560 0 0 {name=p2 lab=ib_vco}
C {opin.sym} -200 -540 0 0 {name=p3 lab=ib_rlp}
C {opin.sym} -200 -520 0 0 {name=p4 lab=ib_ref}
C {opin.sym} -200 -500 0 0 {name=p5 lab=ib_rb0}
C {opin.sym} -200 -480 0 0 {name=p6 lab=ib_rb1}
C {opin.sym} -200 -460 0 0 {name=p7 lab=ib_rb2}
C {opin.sym} -200 -440 0 0 {name=p8 lab=ib_rb3}
C {opin.sym} -200 -420 0 0 {name=p9 lab=ib_psc}
C {opin.sym} -200 -400 0 0 {name=p10 lab=ib_dff0}
C {opin.sym} -200 -380 0 0 {name=p11 lab=ib_dff1}
C {opin.sym} -200 -360 0 0 {name=p12 lab=ib_dff2}
C {opin.sym} -200 -340 0 0 {name=p13 lab=ib_c2c0}
C {opin.sym} -200 -320 0 0 {name=p14 lab=ib_c2c1}
C {opin.sym} -200 -300 0 0 {name=p15 lab=ib_c2c2}
C {opin.sym} -200 -280 0 0 {name=p16 lab=ib_m2c0}
C {opin.sym} -200 -260 0 0 {name=p17 lab=ib_m2c1}
C {opin.sym} -200 -240 0 0 {name=p18 lab=ib_out}
C {opin.sym} -200 -220 0 0 {name=p19 lab=iref_cp}
C {opin.sym} -200 -200 0 0 {name=p20 lab=vbg}
C {iopin.sym} -200 -180 0 0 {name=p21 lab=VCC}
C {iopin.sym} -200 -160 0 0 {name=p22 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p23 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Msenip l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=sen_ab}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {static shifter, speed not needed} 230 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=Msenin l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=sen_ab}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=GND}
T {static shifter, speed not needed} 490 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=Msenna l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=enb_h}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=GND}
T {static shifter, speed not needed} 750 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=Msennb l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=en_h}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=sen_ab}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=GND}
T {static shifter, speed not needed} 1010 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=Msenpa l=0.9e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l17 lab=enb_h}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=en_h}
C {lab_pin.sym} 1260 -30 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=VCC}
T {static shifter, speed not needed} 1270 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=Msenpb l=0.9e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=en_h}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=enb_h}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VCC}
T {static shifter, speed not needed} 1530 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=MP1 l=2e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l25 lab=va}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=vpc}
C {lab_pin.sym} 1780 -30 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=VCC}
T {10 uA PTAT sources} 1790 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=MP2 l=2e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=vpc}
C {lab_pin.sym} 2040 -30 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=VCC}
T {8 um / 2 um sources, 10 uA each} 2050 36 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2280 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2300 -30 0 1 {name=l33 lab=va}
C {lab_pin.sym} 2260 0 0 0 {name=l34 lab=va}
C {lab_pin.sym} 2300 30 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 2300 0 0 1 {name=l36 lab=GND}
T {unit emitter as a diode} 2310 36 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2540 0 0 0 {name=R1 w=1e-6 l=20.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2540 -30 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 2540 30 0 0 {name=l38 lab=e2}
T {VT ln 8 across it, 10 uA at 27 C} 2570 36 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2820 -30 0 1 {name=l39 lab=e2}
C {lab_pin.sym} 2780 0 0 0 {name=l40 lab=e2}
C {lab_pin.sym} 2820 30 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 2820 0 0 1 {name=l42 lab=GND}
T {eight emitters} 2830 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 0 0 0 {name=MP3 l=2e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 30 0 1 {name=l43 lab=vbg}
C {lab_pin.sym} 3040 0 0 0 {name=l44 lab=vpc}
C {lab_pin.sym} 3080 -30 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 3080 0 0 1 {name=l46 lab=VCC}
T {8 um / 2 um sources, 10 uA each} 3090 36 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=R3 w=1e-6 l=124e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 150 0 0 {name=l47 lab=vbg}
C {lab_pin.sym} 200 210 0 0 {name=l48 lab=e3}
T {PTAT share of vbg} 230 216 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 180 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 150 0 1 {name=l49 lab=e3}
C {lab_pin.sym} 440 180 0 0 {name=l50 lab=e3}
C {lab_pin.sym} 480 210 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 480 180 0 1 {name=l52 lab=GND}
T {8 um / 2 um sources, 10 uA each} 490 216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 180 0 0 {name=Cv model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 150 0 0 {name=l53 lab=vbg}
C {lab_pin.sym} 720 210 0 0 {name=l54 lab=GND}
T {1 pF against kickback from the loads} 750 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 180 0 0 {name=MPt l=2e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 210 0 1 {name=l55 lab=ts}
C {lab_pin.sym} 960 180 0 0 {name=l56 lab=vpc}
C {lab_pin.sym} 1000 150 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 1000 180 0 1 {name=l58 lab=VCC}
T {pMOS pair, inputs sit at one Vbe} 1010 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 180 0 0 {name=MPa l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l59 lab=oa1}
C {lab_pin.sym} 1220 180 0 0 {name=l60 lab=va}
C {lab_pin.sym} 1260 150 0 1 {name=l61 lab=ts}
C {lab_pin.sym} 1260 180 0 1 {name=l62 lab=VCC}
T {10 uA tail, long mirror for matching} 1270 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 180 0 0 {name=MPb l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=l63 lab=oa2}
C {lab_pin.sym} 1480 180 0 0 {name=l64 lab=vb}
C {lab_pin.sym} 1520 150 0 1 {name=l65 lab=ts}
C {lab_pin.sym} 1520 180 0 1 {name=l66 lab=VCC}
T {10 uA tail, long mirror for matching} 1530 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 180 0 0 {name=MNm1 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 1 {name=l67 lab=oa1}
C {lab_pin.sym} 1740 180 0 0 {name=l68 lab=oa1}
C {lab_pin.sym} 1780 210 0 1 {name=l69 lab=GND}
C {lab_pin.sym} 1780 180 0 1 {name=l70 lab=GND}
T {10 uA tail, long mirror for matching} 1790 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 180 0 0 {name=MNm2 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 150 0 1 {name=l71 lab=oa2}
C {lab_pin.sym} 2000 180 0 0 {name=l72 lab=oa1}
C {lab_pin.sym} 2040 210 0 1 {name=l73 lab=GND}
C {lab_pin.sym} 2040 180 0 1 {name=l74 lab=GND}
T {10 uA tail, long mirror for matching} 2050 216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 180 0 0 {name=Cc model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 150 0 0 {name=l75 lab=oa2}
C {lab_pin.sym} 2280 210 0 0 {name=l76 lab=GND}
T {1 pF dominant pole} 2310 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 180 0 0 {name=MNx l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 150 0 1 {name=l77 lab=vpc}
C {lab_pin.sym} 2520 180 0 0 {name=l78 lab=oa2}
C {lab_pin.sym} 2560 210 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 2560 180 0 1 {name=l80 lab=GND}
T {10 uA tail, long mirror for matching} 2570 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 180 0 0 {name=MPx l=2e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l81 lab=vpc}
C {lab_pin.sym} 2780 180 0 0 {name=l82 lab=vpc}
C {lab_pin.sym} 2820 150 0 1 {name=l83 lab=VCC}
C {lab_pin.sym} 2820 180 0 1 {name=l84 lab=VCC}
T {10 uA tail, long mirror for matching} 2830 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 360 0 0 {name=MP4 l=2e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 700 360 0 0 {name=l98 lab=vpc}
C {lab_pin.sym} 740 330 0 1 {name=l99 lab=VCC}
C {lab_pin.sym} 740 360 0 1 {name=l100 lab=VCC}
T {10 uA tail, 2 pF dominant pole} 750 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 360 0 0 {name=MNd l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l101 lab=vbn}
C {lab_pin.sym} 960 360 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1000 390 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 1000 360 0 1 {name=l104 lab=GND}
T {10 uA tail, 2 pF dominant pole} 1010 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 360 0 0 {name=MNt l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 1220 360 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1260 390 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 1260 360 0 1 {name=l108 lab=GND}
T {10 uA tail} 1270 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=MNa l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l109 lab=oa}
C {lab_pin.sym} 1480 360 0 0 {name=l110 lab=vr}
C {lab_pin.sym} 1520 390 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 1520 360 0 1 {name=l112 lab=GND}
T {10 uA tail, 2 pF dominant pole} 1530 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 360 0 0 {name=MNb l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 1740 360 0 0 {name=l114 lab=vbg}
C {lab_pin.sym} 1780 390 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 1780 360 0 1 {name=l116 lab=GND}
T {10 uA tail, 2 pF dominant pole} 1790 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 360 0 0 {name=MPla l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 390 0 1 {name=l117 lab=oa}
C {lab_pin.sym} 2000 360 0 0 {name=l118 lab=oa}
C {lab_pin.sym} 2040 330 0 1 {name=l119 lab=VCC}
C {lab_pin.sym} 2040 360 0 1 {name=l120 lab=VCC}
T {10 uA tail, 2 pF dominant pole} 2050 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 360 0 0 {name=MPlb l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 390 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 2260 360 0 0 {name=l122 lab=oa}
C {lab_pin.sym} 2300 330 0 1 {name=l123 lab=VCC}
C {lab_pin.sym} 2300 360 0 1 {name=l124 lab=VCC}
T {10 uA tail, 2 pF dominant pole} 2310 396 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2540 360 0 0 {name=Cp model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 330 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 2540 390 0 0 {name=l126 lab=VCC}
T {2 pF dominant pole} 2570 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 360 0 0 {name=MPi l=2e-6 w=10e-6 ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l127 lab=vr}
C {lab_pin.sym} 2780 360 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 2820 330 0 1 {name=l129 lab=VCC}
C {lab_pin.sym} 2820 360 0 1 {name=l130 lab=VCC}
T {two units of 10 uA} 2830 396 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3060 360 0 0 {name=Rv w=1e-6 l=203e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 330 0 0 {name=l131 lab=vr}
C {lab_pin.sym} 3060 390 0 0 {name=l132 lab=GND}
T {vbg over 52 kOhm, same rppd as the CML loads} 3090 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 540 0 0 {name=MP_ib_vco l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l133 lab=ib_vco}
C {lab_pin.sym} 180 540 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 220 510 0 1 {name=l135 lab=VCC}
C {lab_pin.sym} 220 540 0 1 {name=l136 lab=VCC}
T {five units, 50 uA} 230 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 540 0 0 {name=MP_ib_rlp l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l137 lab=ib_rlp}
C {lab_pin.sym} 440 540 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 480 510 0 1 {name=l139 lab=VCC}
C {lab_pin.sym} 480 540 0 1 {name=l140 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 490 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 540 0 0 {name=MP_ib_ref l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l141 lab=ib_ref}
C {lab_pin.sym} 700 540 0 0 {name=l142 lab=vbp}
C {lab_pin.sym} 740 510 0 1 {name=l143 lab=VCC}
C {lab_pin.sym} 740 540 0 1 {name=l144 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 750 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 540 0 0 {name=MP_ib_rb0 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l145 lab=ib_rb0}
C {lab_pin.sym} 960 540 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 1000 510 0 1 {name=l147 lab=VCC}
C {lab_pin.sym} 1000 540 0 1 {name=l148 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 1010 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 540 0 0 {name=MP_ib_rb1 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l149 lab=ib_rb1}
C {lab_pin.sym} 1220 540 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 1260 510 0 1 {name=l151 lab=VCC}
C {lab_pin.sym} 1260 540 0 1 {name=l152 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 1270 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 540 0 0 {name=MP_ib_rb2 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l153 lab=ib_rb2}
C {lab_pin.sym} 1480 540 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 1520 510 0 1 {name=l155 lab=VCC}
C {lab_pin.sym} 1520 540 0 1 {name=l156 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 1530 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 540 0 0 {name=MP_ib_rb3 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l157 lab=ib_rb3}
C {lab_pin.sym} 1740 540 0 0 {name=l158 lab=vbp}
C {lab_pin.sym} 1780 510 0 1 {name=l159 lab=VCC}
C {lab_pin.sym} 1780 540 0 1 {name=l160 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 1790 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 540 0 0 {name=MP_ib_psc l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 570 0 1 {name=l161 lab=ib_psc}
C {lab_pin.sym} 2000 540 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 2040 510 0 1 {name=l163 lab=VCC}
C {lab_pin.sym} 2040 540 0 1 {name=l164 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 2050 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 540 0 0 {name=MP_ib_dff0 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 570 0 1 {name=l165 lab=ib_dff0}
C {lab_pin.sym} 2260 540 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 2300 510 0 1 {name=l167 lab=VCC}
C {lab_pin.sym} 2300 540 0 1 {name=l168 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 2310 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 540 0 0 {name=MP_ib_dff1 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 570 0 1 {name=l169 lab=ib_dff1}
C {lab_pin.sym} 2520 540 0 0 {name=l170 lab=vbp}
C {lab_pin.sym} 2560 510 0 1 {name=l171 lab=VCC}
C {lab_pin.sym} 2560 540 0 1 {name=l172 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 2570 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 540 0 0 {name=MP_ib_dff2 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l173 lab=ib_dff2}
C {lab_pin.sym} 2780 540 0 0 {name=l174 lab=vbp}
C {lab_pin.sym} 2820 510 0 1 {name=l175 lab=VCC}
C {lab_pin.sym} 2820 540 0 1 {name=l176 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 2830 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 540 0 0 {name=MP_ib_c2c0 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 570 0 1 {name=l177 lab=ib_c2c0}
C {lab_pin.sym} 3040 540 0 0 {name=l178 lab=vbp}
C {lab_pin.sym} 3080 510 0 1 {name=l179 lab=VCC}
C {lab_pin.sym} 3080 540 0 1 {name=l180 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 3090 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=MP_ib_c2c1 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l181 lab=ib_c2c1}
C {lab_pin.sym} 180 720 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 220 690 0 1 {name=l183 lab=VCC}
C {lab_pin.sym} 220 720 0 1 {name=l184 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 230 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 720 0 0 {name=MP_ib_c2c2 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 1 {name=l185 lab=ib_c2c2}
C {lab_pin.sym} 440 720 0 0 {name=l186 lab=vbp}
C {lab_pin.sym} 480 690 0 1 {name=l187 lab=VCC}
C {lab_pin.sym} 480 720 0 1 {name=l188 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 490 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 720 0 0 {name=MP_ib_m2c0 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l189 lab=ib_m2c0}
C {lab_pin.sym} 700 720 0 0 {name=l190 lab=vbp}
C {lab_pin.sym} 740 690 0 1 {name=l191 lab=VCC}
C {lab_pin.sym} 740 720 0 1 {name=l192 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 750 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 720 0 0 {name=MP_ib_m2c1 l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 750 0 1 {name=l193 lab=ib_m2c1}
C {lab_pin.sym} 960 720 0 0 {name=l194 lab=vbp}
C {lab_pin.sym} 1000 690 0 1 {name=l195 lab=VCC}
C {lab_pin.sym} 1000 720 0 1 {name=l196 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 1010 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 720 0 0 {name=MP_ib_out l=2e-6 w=10e-6 ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l197 lab=ib_out}
C {lab_pin.sym} 1220 720 0 0 {name=l198 lab=vbp}
C {lab_pin.sym} 1260 690 0 1 {name=l199 lab=VCC}
C {lab_pin.sym} 1260 720 0 1 {name=l200 lab=VCC}
T {10 um / 2 um unit of 10 uA, saturated down to 0.8 V across it} 1270 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 720 0 0 {name=MP_iref_cp l=2e-6 w=10e-6 ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l201 lab=iref_cp}
C {lab_pin.sym} 1480 720 0 0 {name=l202 lab=vbp}
C {lab_pin.sym} 1520 690 0 1 {name=l203 lab=VCC}
C {lab_pin.sym} 1520 720 0 1 {name=l204 lab=VCC}
T {two units, 20 uA} 1530 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 720 0 0 {name=MPd1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=l205 lab=vpc}
C {lab_pin.sym} 1740 720 0 0 {name=l206 lab=en_h}
C {lab_pin.sym} 1780 690 0 1 {name=l207 lab=VCC}
C {lab_pin.sym} 1780 720 0 1 {name=l208 lab=VCC}
T {en low turns every branch off} 1790 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 720 0 0 {name=MPd2 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 750 0 1 {name=l209 lab=vbp}
C {lab_pin.sym} 2000 720 0 0 {name=l210 lab=en_h}
C {lab_pin.sym} 2040 690 0 1 {name=l211 lab=VCC}
C {lab_pin.sym} 2040 720 0 1 {name=l212 lab=VCC}
T {small switches, static} 2050 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 720 0 0 {name=MNd1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 690 0 1 {name=l213 lab=oa2}
C {lab_pin.sym} 2260 720 0 0 {name=l214 lab=enb_h}
C {lab_pin.sym} 2300 750 0 1 {name=l215 lab=GND}
C {lab_pin.sym} 2300 720 0 1 {name=l216 lab=GND}
T {small switches, static} 2310 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 720 0 0 {name=MNd2 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 690 0 1 {name=l217 lab=vbn}
C {lab_pin.sym} 2520 720 0 0 {name=l218 lab=enb_h}
C {lab_pin.sym} 2560 750 0 1 {name=l219 lab=GND}
C {lab_pin.sym} 2560 720 0 1 {name=l220 lab=GND}
T {small switches, static} 2570 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 720 0 0 {name=MNd3 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=l221 lab=vbg}
C {lab_pin.sym} 2780 720 0 0 {name=l222 lab=enb_h}
C {lab_pin.sym} 2820 750 0 1 {name=l223 lab=GND}
C {lab_pin.sym} 2820 720 0 1 {name=l224 lab=GND}
T {small switches, static} 2830 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 960 0 1 {name=MPso l=2e-6 w=2e-6 ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 960 0 0 {name=l301 lab=VCC}
C {lab_pin.sym} 40 1020 0 0 {name=l302 lab=oa2}
T {twice the start-up current into oa2, so MNx turns on in about 0.3 us} -290 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 960 0 0 {name=MPsd l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 960 0 1 {name=l303 lab=VCC}
C {lab_pin.sym} 110 1010 0 0 {name=l304 lab=spg}
T {diode for MPso, same unit} 200 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 1 {name=MNst l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1080 0 0 {name=l305 lab=GND}
T {mirrors st 1:1, off once MNs takes all of MPs} 20 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1080 0 0 {name=MNsd l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1080 0 1 {name=l306 lab=GND}
T {diode for MNst, same unit} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 960 0 0 {name=MPs l=8e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 0 {name=l307 lab=enb_h}
C {lab_pin.sym} 320 960 0 1 {name=l308 lab=VCC}
T {3.6 to 8.4 uA over the corners, below half of what MNs sinks with the core running} 340 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1020 0 1 {name=l309 lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1080 0 0 {name=MNs l=1e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1080 0 0 {name=l310 lab=vbn}
C {lab_pin.sym} 480 1080 0 1 {name=l311 lab=GND}
T {twice MNd, takes all of MPs from about half the core current} 500 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 930 0 1 {name=l312 lab=VCC}
C {lab_pin.sym} 480 1110 0 1 {name=l313 lab=GND}
N 40 990 40 1020 {lab=oa2}
N 40 930 180 930 {lab=VCC}
N 180 930 320 930 {lab=VCC}
N 80 960 110 960 {lab=spg}
N 110 960 140 960 {lab=spg}
N 110 960 110 1010 {lab=spg}
N 110 1010 180 1010 {lab=spg}
N 180 990 180 1010 {lab=spg}
N 180 1010 180 1050 {lab=spg}
N 220 1080 260 1080 {lab=st}
N 260 1080 280 1080 {lab=st}
N 260 1080 260 1020 {lab=st}
N 260 1020 320 1020 {lab=st}
N 320 990 320 1020 {lab=st}
N 320 1020 320 1050 {lab=st}
N 320 1020 480 1020 {lab=st}
N 480 1020 480 1050 {lab=st}
N 180 1110 320 1110 {lab=GND}
N 320 1110 480 1110 {lab=GND}
