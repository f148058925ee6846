v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -580 0 0 {name=p1 lab=up}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=dn}
C {ipin.sym} -200 -540 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -520 0 0 {name=p4 lab=preset}
C {iopin.sym} -200 -500 0 0 {name=p5 lab=vpre}
C {iopin.sym} -200 -480 0 0 {name=p6 lab=iref}
C {iopin.sym} -200 -460 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -200 -440 0 0 {name=p8 lab=c1}
C {iopin.sym} -200 -420 0 0 {name=p9 lab=VCC}
C {iopin.sym} -200 -400 0 0 {name=p10 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mprep l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=presetb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=preset}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 230 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=Mpren l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=presetb}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 490 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=Mactpa l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=actb}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 750 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 0 0 0 {name=Mactpb l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l13 lab=actb}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=presetb}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 1010 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=Mactna l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=actb}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=act_x}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 1270 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mactnb l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=act_x}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=presetb}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 1530 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=Mactp l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l25 lab=act}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=actb}
C {lab_pin.sym} 1780 -30 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 1790 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=Mactn l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=act}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=actb}
C {lab_pin.sym} 2040 30 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 2050 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 0 0 0 {name=Mupipa l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 30 0 1 {name=l33 lab=up1}
C {lab_pin.sym} 2260 0 0 0 {name=l34 lab=up}
C {lab_pin.sym} 2300 -30 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 2300 0 0 1 {name=l36 lab=VCC}
T {identical first gates with identical loads set both pulse widths} 2310 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 0 0 0 {name=Mupipb l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 30 0 1 {name=l37 lab=up1}
C {lab_pin.sym} 2520 0 0 0 {name=l38 lab=act}
C {lab_pin.sym} 2560 -30 0 1 {name=l39 lab=VCC}
C {lab_pin.sym} 2560 0 0 1 {name=l40 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 2570 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=Mupina l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l41 lab=up1}
C {lab_pin.sym} 2780 0 0 0 {name=l42 lab=up}
C {lab_pin.sym} 2820 30 0 1 {name=l43 lab=upi_x}
C {lab_pin.sym} 2820 0 0 1 {name=l44 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 2830 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 0 0 0 {name=Mupinb l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -30 0 1 {name=l45 lab=upi_x}
C {lab_pin.sym} 3040 0 0 0 {name=l46 lab=act}
C {lab_pin.sym} 3080 30 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 3080 0 0 1 {name=l48 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 3090 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 180 0 0 {name=Mup2p l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l49 lab=up2}
C {lab_pin.sym} 180 180 0 0 {name=l50 lab=up1}
C {lab_pin.sym} 220 150 0 1 {name=l51 lab=VCC}
C {lab_pin.sym} 220 180 0 1 {name=l52 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 230 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 180 0 0 {name=Mup2n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 1 {name=l53 lab=up2}
C {lab_pin.sym} 440 180 0 0 {name=l54 lab=up1}
C {lab_pin.sym} 480 210 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 480 180 0 1 {name=l56 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 490 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 180 0 0 {name=Mup3p l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l57 lab=up3}
C {lab_pin.sym} 700 180 0 0 {name=l58 lab=up2}
C {lab_pin.sym} 740 150 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 740 180 0 1 {name=l60 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 750 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 180 0 0 {name=Mup3n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 150 0 1 {name=l61 lab=up3}
C {lab_pin.sym} 960 180 0 0 {name=l62 lab=up2}
C {lab_pin.sym} 1000 210 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 1000 180 0 1 {name=l64 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 1010 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 180 0 0 {name=Mdnipa l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l65 lab=dn1}
C {lab_pin.sym} 1220 180 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 1260 150 0 1 {name=l67 lab=VCC}
C {lab_pin.sym} 1260 180 0 1 {name=l68 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 1270 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 180 0 0 {name=Mdnipb l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=l69 lab=dn1}
C {lab_pin.sym} 1480 180 0 0 {name=l70 lab=act}
C {lab_pin.sym} 1520 150 0 1 {name=l71 lab=VCC}
C {lab_pin.sym} 1520 180 0 1 {name=l72 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 1530 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 180 0 0 {name=Mdnina l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 1 {name=l73 lab=dn1}
C {lab_pin.sym} 1740 180 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 1780 210 0 1 {name=l75 lab=dni_x}
C {lab_pin.sym} 1780 180 0 1 {name=l76 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 1790 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 180 0 0 {name=Mdninb l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 150 0 1 {name=l77 lab=dni_x}
C {lab_pin.sym} 2000 180 0 0 {name=l78 lab=act}
C {lab_pin.sym} 2040 210 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 2040 180 0 1 {name=l80 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 2050 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 180 0 0 {name=Mdn2p l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 210 0 1 {name=l81 lab=dn2}
C {lab_pin.sym} 2260 180 0 0 {name=l82 lab=dn1}
C {lab_pin.sym} 2300 150 0 1 {name=l83 lab=VCC}
C {lab_pin.sym} 2300 180 0 1 {name=l84 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 2310 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 180 0 0 {name=Mdn2n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 150 0 1 {name=l85 lab=dn2}
C {lab_pin.sym} 2520 180 0 0 {name=l86 lab=dn1}
C {lab_pin.sym} 2560 210 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 2560 180 0 1 {name=l88 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 2570 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 180 0 0 {name=Mdn3p l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l89 lab=dn3}
C {lab_pin.sym} 2780 180 0 0 {name=l90 lab=dn2}
C {lab_pin.sym} 2820 150 0 1 {name=l91 lab=VCC}
C {lab_pin.sym} 2820 180 0 1 {name=l92 lab=VCC}
T {thick-oxide logic, 0.45 um minimum length} 2830 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 180 0 0 {name=Mdn3n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 150 0 1 {name=l93 lab=dn3}
C {lab_pin.sym} 3040 180 0 0 {name=l94 lab=dn2}
C {lab_pin.sym} 3080 210 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 3080 180 0 1 {name=l96 lab=GND}
T {thick-oxide logic, 0.45 um minimum length} 3090 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 360 0 0 {name=MNcref l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l97 lab=iref}
C {lab_pin.sym} 180 360 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 220 390 0 1 {name=l99 lab=nref}
C {lab_pin.sym} 220 360 0 1 {name=l100 lab=GND}
T {cascode keeps the reference at the sources' Vds} 230 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 360 0 0 {name=MNref l=2e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l101 lab=nref}
C {lab_pin.sym} 440 360 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 480 390 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 480 360 0 1 {name=l104 lab=GND}
T {20 uA, same W/L as the dn sources} 490 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 360 0 0 {name=MNb1 l=2e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l105 lab=vbp0}
C {lab_pin.sym} 700 360 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 740 390 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 740 360 0 1 {name=l108 lab=GND}
T {10 uA to the pMOS reference} 750 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 360 0 0 {name=MPb1 l=2e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 390 0 1 {name=l109 lab=vbp0}
C {lab_pin.sym} 960 360 0 0 {name=l110 lab=vbp0}
C {lab_pin.sym} 1000 330 0 1 {name=l111 lab=VCC}
C {lab_pin.sym} 1000 360 0 1 {name=l112 lab=VCC}
T {half of an up source} 1010 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 360 0 0 {name=MPb2 l=2e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l113 lab=vcn}
C {lab_pin.sym} 1220 360 0 0 {name=l114 lab=vbp0}
C {lab_pin.sym} 1260 330 0 1 {name=l115 lab=VCC}
C {lab_pin.sym} 1260 360 0 1 {name=l116 lab=VCC}
T {20 um / 2 um current devices share one overdrive} 1270 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=MNcb l=2e-6 w=1.8e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l117 lab=vcn}
C {lab_pin.sym} 1480 360 0 0 {name=l118 lab=vcn}
C {lab_pin.sym} 1520 390 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 1520 360 0 1 {name=l120 lab=GND}
T {weak diode puts 0.3 V across the nMOS sources} 1530 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 360 0 0 {name=MNb3 l=2e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l121 lab=vcp}
C {lab_pin.sym} 1740 360 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 1780 390 0 1 {name=l123 lab=GND}
C {lab_pin.sym} 1780 360 0 1 {name=l124 lab=GND}
T {20 um / 2 um current devices share one overdrive} 1790 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 360 0 0 {name=MPcb l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 390 0 1 {name=l125 lab=vcp}
C {lab_pin.sym} 2000 360 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 2040 330 0 1 {name=l127 lab=VCC}
C {lab_pin.sym} 2040 360 0 1 {name=l128 lab=VCC}
T {weak diode puts 0.3 V across the pMOS sources} 2050 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 360 0 0 {name=MPs l=2e-6 w=40e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 390 0 1 {name=l129 lab=p1}
C {lab_pin.sym} 2260 360 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 2300 330 0 1 {name=l131 lab=VCC}
C {lab_pin.sym} 2300 360 0 1 {name=l132 lab=VCC}
T {20 uA up source} 2310 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 360 0 0 {name=MPc l=1e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 390 0 1 {name=l133 lab=xp}
C {lab_pin.sym} 2520 360 0 0 {name=l134 lab=vcp}
C {lab_pin.sym} 2560 330 0 1 {name=l135 lab=p1}
C {lab_pin.sym} 2560 360 0 1 {name=l136 lab=VCC}
T {same devices as the replica} 2570 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 360 0 0 {name=MPsw l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l137 lab=vctrl}
C {lab_pin.sym} 2780 360 0 0 {name=l138 lab=up3}
C {lab_pin.sym} 2820 330 0 1 {name=l139 lab=xp}
C {lab_pin.sym} 2820 360 0 1 {name=l140 lab=xp}
T {small switch, 1 um, its channel charge balanced by the 1.75 um nMOS switch} 2830 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 360 0 0 {name=MPdm l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 390 0 1 {name=l141 lab=vdump}
C {lab_pin.sym} 3040 360 0 0 {name=l142 lab=up4}
C {lab_pin.sym} 3080 330 0 1 {name=l143 lab=xp}
C {lab_pin.sym} 3080 360 0 1 {name=l144 lab=xp}
T {on up4, one gate after the main switch, so xp never floats while up turns on} 3090 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 540 0 0 {name=MPhf l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l145 lab=vctrl}
C {lab_pin.sym} 180 540 0 0 {name=l146 lab=up2}
C {lab_pin.sym} 220 510 0 1 {name=l147 lab=vctrl}
C {lab_pin.sym} 220 540 0 1 {name=l148 lab=vctrl}
T {half-size dummy takes back the switch charge} 230 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 540 0 0 {name=MNhf l=0.45e-6 w=0.875e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l149 lab=vctrl}
C {lab_pin.sym} 440 540 0 0 {name=l150 lab=dn3}
C {lab_pin.sym} 480 570 0 1 {name=l151 lab=vctrl}
C {lab_pin.sym} 480 540 0 1 {name=l152 lab=GND}
T {half-size dummy} 490 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 540 0 0 {name=MNsw l=0.45e-6 w=1.75e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l153 lab=vctrl}
C {lab_pin.sym} 700 540 0 0 {name=l154 lab=dn2}
C {lab_pin.sym} 740 570 0 1 {name=l155 lab=xn}
C {lab_pin.sym} 740 540 0 1 {name=l156 lab=GND}
T {1.75 um, sized against the 1 um pMOS switch so the residue is nil at typical} 750 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 540 0 0 {name=MNdm l=0.45e-6 w=1.75e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 1 {name=l157 lab=vdump}
C {lab_pin.sym} 960 540 0 0 {name=l158 lab=dn3}
C {lab_pin.sym} 1000 570 0 1 {name=l159 lab=xn}
C {lab_pin.sym} 1000 540 0 1 {name=l160 lab=GND}
T {same size as the main switch so xn stays put} 1010 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 540 0 0 {name=MNc l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 1 {name=l161 lab=xn}
C {lab_pin.sym} 1220 540 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 1260 570 0 1 {name=l163 lab=n1}
C {lab_pin.sym} 1260 540 0 1 {name=l164 lab=GND}
T {same devices as the replica} 1270 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 540 0 0 {name=MNs l=2e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 1 {name=l165 lab=n1}
C {lab_pin.sym} 1480 540 0 0 {name=l166 lab=iref}
C {lab_pin.sym} 1520 570 0 1 {name=l167 lab=GND}
C {lab_pin.sym} 1520 540 0 1 {name=l168 lab=GND}
T {20 uA dn source} 1530 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 540 0 0 {name=MPsr l=2e-6 w=40e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l169 lab=r1}
C {lab_pin.sym} 1740 540 0 0 {name=l170 lab=vbp}
C {lab_pin.sym} 1780 510 0 1 {name=l171 lab=VCC}
C {lab_pin.sym} 1780 540 0 1 {name=l172 lab=VCC}
T {replica of the pump with switches on} 1790 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 540 0 0 {name=MPcr l=1e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 570 0 1 {name=l173 lab=r2}
C {lab_pin.sym} 2000 540 0 0 {name=l174 lab=vcp}
C {lab_pin.sym} 2040 510 0 1 {name=l175 lab=r1}
C {lab_pin.sym} 2040 540 0 1 {name=l176 lab=VCC}
T {copy of the pump branch} 2050 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 540 0 0 {name=MPswr l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 570 0 1 {name=l177 lab=vrep}
C {lab_pin.sym} 2260 540 0 0 {name=l178 lab=GND}
C {lab_pin.sym} 2300 510 0 1 {name=l179 lab=r2}
C {lab_pin.sym} 2300 540 0 1 {name=l180 lab=r2}
T {copy of the pump branch} 2310 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 540 0 0 {name=MNswr l=0.45e-6 w=1.75e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 510 0 1 {name=l181 lab=vrep}
C {lab_pin.sym} 2520 540 0 0 {name=l182 lab=VCC}
C {lab_pin.sym} 2560 570 0 1 {name=l183 lab=r3}
C {lab_pin.sym} 2560 540 0 1 {name=l184 lab=GND}
T {copy of the pump branch} 2570 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 540 0 0 {name=MNcr l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l185 lab=r3}
C {lab_pin.sym} 2780 540 0 0 {name=l186 lab=vcn}
C {lab_pin.sym} 2820 570 0 1 {name=l187 lab=r4}
C {lab_pin.sym} 2820 540 0 1 {name=l188 lab=GND}
T {copy of the pump branch} 2830 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 540 0 0 {name=MNsr l=2e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 510 0 1 {name=l189 lab=r4}
C {lab_pin.sym} 3040 540 0 0 {name=l190 lab=iref}
C {lab_pin.sym} 3080 570 0 1 {name=l191 lab=GND}
C {lab_pin.sym} 3080 540 0 1 {name=l192 lab=GND}
T {copy of the pump branch} 3090 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 720 0 0 {name=MNt1 l=2e-6 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l193 lab=t1}
C {lab_pin.sym} 180 720 0 0 {name=l194 lab=iref}
C {lab_pin.sym} 220 750 0 1 {name=l195 lab=GND}
C {lab_pin.sym} 220 720 0 1 {name=l196 lab=GND}
T {5 uA tail} 230 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 720 0 0 {name=MNa1 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 1 {name=l197 lab=a1}
C {lab_pin.sym} 440 720 0 0 {name=l198 lab=vrep}
C {lab_pin.sym} 480 750 0 1 {name=l199 lab=t1}
C {lab_pin.sym} 480 720 0 1 {name=l200 lab=GND}
T {long loads for gain, 2.5 uA per input} 490 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 720 0 0 {name=MNa2 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l201 lab=vbp}
C {lab_pin.sym} 700 720 0 0 {name=l202 lab=vctrl}
C {lab_pin.sym} 740 750 0 1 {name=l203 lab=t1}
C {lab_pin.sym} 740 720 0 1 {name=l204 lab=GND}
T {long loads for gain, 2.5 uA per input} 750 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 720 0 0 {name=MPl1 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 750 0 1 {name=l205 lab=a1}
C {lab_pin.sym} 960 720 0 0 {name=l206 lab=a1}
C {lab_pin.sym} 1000 690 0 1 {name=l207 lab=VCC}
C {lab_pin.sym} 1000 720 0 1 {name=l208 lab=VCC}
T {long loads for gain, 2.5 uA per input} 1010 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 720 0 0 {name=MPl2 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l209 lab=vbp}
C {lab_pin.sym} 1220 720 0 0 {name=l210 lab=a1}
C {lab_pin.sym} 1260 690 0 1 {name=l211 lab=VCC}
C {lab_pin.sym} 1260 720 0 1 {name=l212 lab=VCC}
T {long loads for gain, 2.5 uA per input} 1270 756 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 720 0 0 {name=Cm model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 690 0 0 {name=l213 lab=vbp}
C {lab_pin.sym} 1500 750 0 0 {name=l214 lab=vrep}
T {Miller capacitor, 0.6 pF} 1530 756 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 720 0 0 {name=Cb model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l215 lab=vbp}
C {lab_pin.sym} 1760 750 0 0 {name=l216 lab=VCC}
T {holds vbp against switching kicks} 1790 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 720 0 0 {name=MNt2 l=2e-6 w=10e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 690 0 1 {name=l217 lab=t2}
C {lab_pin.sym} 2000 720 0 0 {name=l218 lab=iref}
C {lab_pin.sym} 2040 750 0 1 {name=l219 lab=GND}
C {lab_pin.sym} 2040 720 0 1 {name=l220 lab=GND}
T {four units, 40 uA, so the follower sources 20 uA even at vctrl = 0.8 V} 2050 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 720 0 0 {name=MNa3 l=1e-6 w=10e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 690 0 1 {name=l221 lab=a3}
C {lab_pin.sym} 2260 720 0 0 {name=l222 lab=vctrl}
C {lab_pin.sym} 2300 750 0 1 {name=l223 lab=t2}
C {lab_pin.sym} 2300 720 0 1 {name=l224 lab=GND}
T {four units of the replica amplifier's pair} 2310 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 720 0 0 {name=MNa4 l=1e-6 w=10e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 690 0 1 {name=l225 lab=vdump}
C {lab_pin.sym} 2520 720 0 0 {name=l226 lab=vdump}
C {lab_pin.sym} 2560 750 0 1 {name=l227 lab=t2}
C {lab_pin.sym} 2560 720 0 1 {name=l228 lab=GND}
T {four units of the replica amplifier's pair} 2570 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 720 0 0 {name=MPl3 l=2e-6 w=4e-6 ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l229 lab=a3}
C {lab_pin.sym} 2780 720 0 0 {name=l230 lab=a3}
C {lab_pin.sym} 2820 690 0 1 {name=l231 lab=VCC}
C {lab_pin.sym} 2820 720 0 1 {name=l232 lab=VCC}
T {four units, carries the whole tail at the top of the window} 2830 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 720 0 0 {name=MPl4 l=2e-6 w=4e-6 ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 750 0 1 {name=l233 lab=vdump}
C {lab_pin.sym} 3040 720 0 0 {name=l234 lab=a3}
C {lab_pin.sym} 3080 690 0 1 {name=l235 lab=VCC}
C {lab_pin.sym} 3080 720 0 1 {name=l236 lab=VCC}
T {four units, carries the whole tail at the top of the window} 3090 756 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=Cd model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l237 lab=vdump}
C {lab_pin.sym} 200 930 0 0 {name=l238 lab=GND}
T {2 pF holds the dump node during one-sided pulses} 230 936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 900 0 0 {name=Mprvn l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l239 lab=vctrl}
C {lab_pin.sym} 440 900 0 0 {name=l240 lab=preset}
C {lab_pin.sym} 480 930 0 1 {name=l241 lab=vpre}
C {lab_pin.sym} 480 900 0 1 {name=l242 lab=GND}
T {preset switches, about 300 Ohm} 490 936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=Mprvp l=0.45e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l243 lab=vctrl}
C {lab_pin.sym} 700 900 0 0 {name=l244 lab=presetb}
C {lab_pin.sym} 740 870 0 1 {name=l245 lab=vpre}
C {lab_pin.sym} 740 900 0 1 {name=l246 lab=VCC}
T {about 300 Ohm to settle 60 pF well inside 640 ns} 750 936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 900 0 0 {name=Mprcn l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l247 lab=c1}
C {lab_pin.sym} 960 900 0 0 {name=l248 lab=preset}
C {lab_pin.sym} 1000 930 0 1 {name=l249 lab=vpre}
C {lab_pin.sym} 1000 900 0 1 {name=l250 lab=GND}
T {about 300 Ohm to settle 60 pF well inside 640 ns} 1010 936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 900 0 0 {name=Mprcp l=0.45e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l251 lab=c1}
C {lab_pin.sym} 1220 900 0 0 {name=l252 lab=presetb}
C {lab_pin.sym} 1260 870 0 1 {name=l253 lab=vpre}
C {lab_pin.sym} 1260 900 0 1 {name=l254 lab=VCC}
T {about 300 Ohm to settle 60 pF well inside 640 ns} 1270 936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 900 0 0 {name=Mup4p l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 930 0 1 {name=l255 lab=up4}
C {lab_pin.sym} 3300 900 0 0 {name=l256 lab=up3}
C {lab_pin.sym} 3340 870 0 1 {name=l257 lab=VCC}
C {lab_pin.sym} 3340 900 0 1 {name=l258 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 1020 0 0 {name=Mup4n l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 1050 0 1 {name=l259 lab=GND}
C {lab_pin.sym} 3340 1020 0 1 {name=l260 lab=GND}
N 3340 930 3340 990 {lab=up4}
N 3300 900 3280 900 {lab=up3}
N 3280 900 3280 1020 {lab=up3}
N 3280 1020 3300 1020 {lab=up3}
T {fourth inverter drives the up dump switch after the main switch} 3380 1056 0 0 0.2 0.2 {}
