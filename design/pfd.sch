v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -580 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=fb}
C {opin.sym} -200 -540 0 0 {name=p3 lab=up}
C {opin.sym} -200 -520 0 0 {name=p4 lab=dn}
C {opin.sym} -200 -500 0 0 {name=p5 lab=pe_big}
C {iopin.sym} -200 -480 0 0 {name=p6 lab=VCC}
C {iopin.sym} -200 -460 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -440 0 0 {name=p8 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPu1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=u_a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {rst holds the armed node low} 230 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPu2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l5 lab=u_x}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 480 -30 0 1 {name=l7 lab=u_a}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=VDD}
T {minimum thin-oxide devices for speed} 490 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNu1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=u_x}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=GND}
T {minimum thin-oxide devices for speed} 750 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=Muypa l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l13 lab=u_y}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=u_x}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=VDD}
T {minimum thin-oxide devices for speed} 1010 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=Muypb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l17 lab=u_y}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1260 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=VDD}
T {minimum thin-oxide devices for speed} 1270 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Muyna l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=u_y}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=u_x}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=uy_x}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=GND}
T {minimum thin-oxide devices for speed} 1530 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=Muynb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=uy_x}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 1780 30 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=GND}
T {minimum thin-oxide devices for speed} 1790 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=Muop l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 1 {name=l29 lab=up_l}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=u_y}
C {lab_pin.sym} 2040 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=VDD}
T {minimum thin-oxide devices for speed} 2050 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=Muon l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l33 lab=up_l}
C {lab_pin.sym} 2260 0 0 0 {name=l34 lab=u_y}
C {lab_pin.sym} 2300 30 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 2300 0 0 1 {name=l36 lab=GND}
T {minimum thin-oxide devices for speed} 2310 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 0 0 0 {name=MPd1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 30 0 1 {name=l37 lab=d_a}
C {lab_pin.sym} 2520 0 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 2560 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2560 0 0 1 {name=l40 lab=VDD}
T {rst holds the armed node low} 2570 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPd2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l41 lab=d_x}
C {lab_pin.sym} 2780 0 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 2820 -30 0 1 {name=l43 lab=d_a}
C {lab_pin.sym} 2820 0 0 1 {name=l44 lab=VDD}
T {minimum thin-oxide devices for speed} 2830 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 0 0 0 {name=MNd1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -30 0 1 {name=l45 lab=d_x}
C {lab_pin.sym} 3040 0 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 3080 30 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 3080 0 0 1 {name=l48 lab=GND}
T {minimum thin-oxide devices for speed} 3090 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=Mdypa l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l49 lab=d_y}
C {lab_pin.sym} 180 180 0 0 {name=l50 lab=d_x}
C {lab_pin.sym} 220 150 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 220 180 0 1 {name=l52 lab=VDD}
T {minimum thin-oxide devices for speed} 230 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 180 0 0 {name=Mdypb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 210 0 1 {name=l53 lab=d_y}
C {lab_pin.sym} 440 180 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 480 150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 480 180 0 1 {name=l56 lab=VDD}
T {minimum thin-oxide devices for speed} 490 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=Mdyna l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l57 lab=d_y}
C {lab_pin.sym} 700 180 0 0 {name=l58 lab=d_x}
C {lab_pin.sym} 740 210 0 1 {name=l59 lab=dy_x}
C {lab_pin.sym} 740 180 0 1 {name=l60 lab=GND}
T {minimum thin-oxide devices for speed} 750 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 180 0 0 {name=Mdynb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 150 0 1 {name=l61 lab=dy_x}
C {lab_pin.sym} 960 180 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 1000 210 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 1000 180 0 1 {name=l64 lab=GND}
T {minimum thin-oxide devices for speed} 1010 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 180 0 0 {name=Mdop l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l65 lab=dn_l}
C {lab_pin.sym} 1220 180 0 0 {name=l66 lab=d_y}
C {lab_pin.sym} 1260 150 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1260 180 0 1 {name=l68 lab=VDD}
T {minimum thin-oxide devices for speed} 1270 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=Mdon l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=l69 lab=dn_l}
C {lab_pin.sym} 1480 180 0 0 {name=l70 lab=d_y}
C {lab_pin.sym} 1520 210 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 1520 180 0 1 {name=l72 lab=GND}
T {minimum thin-oxide devices for speed} 1530 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 180 0 0 {name=Mrspa l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l73 lab=rst_b}
C {lab_pin.sym} 1740 180 0 0 {name=l74 lab=up_l}
C {lab_pin.sym} 1780 150 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1780 180 0 1 {name=l76 lab=VDD}
T {minimum devices, shortest reset} 1790 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 180 0 0 {name=Mrspb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 210 0 1 {name=l77 lab=rst_b}
C {lab_pin.sym} 2000 180 0 0 {name=l78 lab=dn_l}
C {lab_pin.sym} 2040 150 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2040 180 0 1 {name=l80 lab=VDD}
T {minimum devices, shortest reset} 2050 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 180 0 0 {name=Mrsna l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 150 0 1 {name=l81 lab=rst_b}
C {lab_pin.sym} 2260 180 0 0 {name=l82 lab=up_l}
C {lab_pin.sym} 2300 210 0 1 {name=l83 lab=rs_x}
C {lab_pin.sym} 2300 180 0 1 {name=l84 lab=GND}
T {minimum devices, shortest reset} 2310 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 180 0 0 {name=Mrsnb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 150 0 1 {name=l85 lab=rs_x}
C {lab_pin.sym} 2520 180 0 0 {name=l86 lab=dn_l}
C {lab_pin.sym} 2560 210 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 2560 180 0 1 {name=l88 lab=GND}
T {minimum devices, shortest reset} 2570 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 180 0 0 {name=Mrdp l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l89 lab=rst}
C {lab_pin.sym} 2780 180 0 0 {name=l90 lab=rst_d2}
C {lab_pin.sym} 2820 150 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2820 180 0 1 {name=l92 lab=VDD}
T {drives both flops' reset} 2830 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 180 0 0 {name=Mrdn l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 150 0 1 {name=l93 lab=rst}
C {lab_pin.sym} 3040 180 0 0 {name=l94 lab=rst_d2}
C {lab_pin.sym} 3080 210 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 3080 180 0 1 {name=l96 lab=GND}
T {drives both flops' reset} 3090 216 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=Msuip l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l97 lab=su_ab}
C {lab_pin.sym} 180 360 0 0 {name=l98 lab=up_l}
C {lab_pin.sym} 220 330 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 220 360 0 1 {name=l100 lab=VDD}
T {sized to pass a 200 ps pulse} 230 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 360 0 0 {name=Msuin l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l101 lab=su_ab}
C {lab_pin.sym} 440 360 0 0 {name=l102 lab=up_l}
C {lab_pin.sym} 480 390 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 480 360 0 1 {name=l104 lab=GND}
T {sized to pass a 200 ps pulse} 490 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 360 0 0 {name=Msun1 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l105 lab=su_g}
C {lab_pin.sym} 700 360 0 0 {name=l106 lab=up_l}
C {lab_pin.sym} 740 390 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 740 360 0 1 {name=l108 lab=GND}
T {up and dn shifters are identical} 750 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 360 0 0 {name=Msup1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 390 0 1 {name=l109 lab=su_g}
C {lab_pin.sym} 960 360 0 0 {name=l110 lab=su_g}
C {lab_pin.sym} 1000 330 0 1 {name=l111 lab=VCC}
C {lab_pin.sym} 1000 360 0 1 {name=l112 lab=VCC}
T {sized to pass a 200 ps pulse} 1010 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 360 0 0 {name=Msup2 l=0.45e-6 w=6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l113 lab=up}
C {lab_pin.sym} 1220 360 0 0 {name=l114 lab=su_g}
C {lab_pin.sym} 1260 330 0 1 {name=l115 lab=VCC}
C {lab_pin.sym} 1260 360 0 1 {name=l116 lab=VCC}
T {sized to pass a 200 ps pulse} 1270 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=Msun2 l=0.45e-6 w=6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l117 lab=up}
C {lab_pin.sym} 1480 360 0 0 {name=l118 lab=su_ab}
C {lab_pin.sym} 1520 390 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 1520 360 0 1 {name=l120 lab=GND}
T {sized to pass a 200 ps pulse} 1530 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 360 0 0 {name=Msdip l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 390 0 1 {name=l121 lab=sd_ab}
C {lab_pin.sym} 1740 360 0 0 {name=l122 lab=dn_l}
C {lab_pin.sym} 1780 330 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1780 360 0 1 {name=l124 lab=VDD}
T {sized to pass a 200 ps pulse} 1790 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 360 0 0 {name=Msdin l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 330 0 1 {name=l125 lab=sd_ab}
C {lab_pin.sym} 2000 360 0 0 {name=l126 lab=dn_l}
C {lab_pin.sym} 2040 390 0 1 {name=l127 lab=GND}
C {lab_pin.sym} 2040 360 0 1 {name=l128 lab=GND}
T {sized to pass a 200 ps pulse} 2050 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 360 0 0 {name=Msdn1 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 330 0 1 {name=l129 lab=sd_g}
C {lab_pin.sym} 2260 360 0 0 {name=l130 lab=dn_l}
C {lab_pin.sym} 2300 390 0 1 {name=l131 lab=GND}
C {lab_pin.sym} 2300 360 0 1 {name=l132 lab=GND}
T {sized to pass a 200 ps pulse} 2310 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 360 0 0 {name=Msdp1 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 390 0 1 {name=l133 lab=sd_g}
C {lab_pin.sym} 2520 360 0 0 {name=l134 lab=sd_g}
C {lab_pin.sym} 2560 330 0 1 {name=l135 lab=VCC}
C {lab_pin.sym} 2560 360 0 1 {name=l136 lab=VCC}
T {sized to pass a 200 ps pulse} 2570 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 360 0 0 {name=Msdp2 l=0.45e-6 w=6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l137 lab=dn}
C {lab_pin.sym} 2780 360 0 0 {name=l138 lab=sd_g}
C {lab_pin.sym} 2820 330 0 1 {name=l139 lab=VCC}
C {lab_pin.sym} 2820 360 0 1 {name=l140 lab=VCC}
T {sized to pass a 200 ps pulse} 2830 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 360 0 0 {name=Msdn2 l=0.45e-6 w=6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 330 0 1 {name=l141 lab=dn}
C {lab_pin.sym} 3040 360 0 0 {name=l142 lab=sd_ab}
C {lab_pin.sym} 3080 390 0 1 {name=l143 lab=GND}
C {lab_pin.sym} 3080 360 0 1 {name=l144 lab=GND}
T {sized to pass a 200 ps pulse} 3090 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MPfa1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l145 lab=fa_s1}
C {lab_pin.sym} 180 540 0 0 {name=l146 lab=up_l}
C {lab_pin.sym} 220 510 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 220 540 0 1 {name=l148 lab=VDD}
T {true single-phase flop} 230 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=MPfa2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l149 lab=fa_x}
C {lab_pin.sym} 440 540 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 480 510 0 1 {name=l151 lab=fa_s1}
C {lab_pin.sym} 480 540 0 1 {name=l152 lab=VDD}
T {minimum thin-oxide devices} 490 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=MNfa1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l153 lab=fa_x}
C {lab_pin.sym} 700 540 0 0 {name=l154 lab=up_l}
C {lab_pin.sym} 740 570 0 1 {name=l155 lab=GND}
C {lab_pin.sym} 740 540 0 1 {name=l156 lab=GND}
T {minimum thin-oxide devices} 750 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 540 0 0 {name=MPfa3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l157 lab=fa_y}
C {lab_pin.sym} 960 540 0 0 {name=l158 lab=fb}
C {lab_pin.sym} 1000 510 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1000 540 0 1 {name=l160 lab=VDD}
T {minimum thin-oxide devices} 1010 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 540 0 0 {name=MNfa2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 1 {name=l161 lab=fa_y}
C {lab_pin.sym} 1220 540 0 0 {name=l162 lab=fa_x}
C {lab_pin.sym} 1260 570 0 1 {name=l163 lab=fa_s2}
C {lab_pin.sym} 1260 540 0 1 {name=l164 lab=GND}
T {minimum thin-oxide devices} 1270 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MNfa3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 1 {name=l165 lab=fa_s2}
C {lab_pin.sym} 1480 540 0 0 {name=l166 lab=fb}
C {lab_pin.sym} 1520 570 0 1 {name=l167 lab=GND}
C {lab_pin.sym} 1520 540 0 1 {name=l168 lab=GND}
T {minimum thin-oxide devices} 1530 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 540 0 0 {name=MPfa4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l169 lab=qa_b}
C {lab_pin.sym} 1740 540 0 0 {name=l170 lab=fa_y}
C {lab_pin.sym} 1780 510 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1780 540 0 1 {name=l172 lab=VDD}
T {minimum thin-oxide devices} 1790 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 540 0 0 {name=MNfa4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 510 0 1 {name=l173 lab=qa_b}
C {lab_pin.sym} 2000 540 0 0 {name=l174 lab=fb}
C {lab_pin.sym} 2040 570 0 1 {name=l175 lab=fa_s3}
C {lab_pin.sym} 2040 540 0 1 {name=l176 lab=GND}
T {minimum thin-oxide devices} 2050 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 540 0 0 {name=MNfa5 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 510 0 1 {name=l177 lab=fa_s3}
C {lab_pin.sym} 2260 540 0 0 {name=l178 lab=fa_y}
C {lab_pin.sym} 2300 570 0 1 {name=l179 lab=GND}
C {lab_pin.sym} 2300 540 0 1 {name=l180 lab=GND}
T {minimum thin-oxide devices} 2310 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 540 0 0 {name=MPfr1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 570 0 1 {name=l181 lab=fr_s1}
C {lab_pin.sym} 2520 540 0 0 {name=l182 lab=dn_l}
C {lab_pin.sym} 2560 510 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 2560 540 0 1 {name=l184 lab=VDD}
T {true single-phase flop} 2570 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 540 0 0 {name=MPfr2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l185 lab=fr_x}
C {lab_pin.sym} 2780 540 0 0 {name=l186 lab=ref}
C {lab_pin.sym} 2820 510 0 1 {name=l187 lab=fr_s1}
C {lab_pin.sym} 2820 540 0 1 {name=l188 lab=VDD}
T {minimum thin-oxide devices} 2830 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 540 0 0 {name=MNfr1 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 510 0 1 {name=l189 lab=fr_x}
C {lab_pin.sym} 3040 540 0 0 {name=l190 lab=dn_l}
C {lab_pin.sym} 3080 570 0 1 {name=l191 lab=GND}
C {lab_pin.sym} 3080 540 0 1 {name=l192 lab=GND}
T {minimum thin-oxide devices} 3090 576 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MPfr3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l193 lab=fr_y}
C {lab_pin.sym} 180 720 0 0 {name=l194 lab=ref}
C {lab_pin.sym} 220 690 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l196 lab=VDD}
T {minimum thin-oxide devices} 230 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 720 0 0 {name=MNfr2 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 1 {name=l197 lab=fr_y}
C {lab_pin.sym} 440 720 0 0 {name=l198 lab=fr_x}
C {lab_pin.sym} 480 750 0 1 {name=l199 lab=fr_s2}
C {lab_pin.sym} 480 720 0 1 {name=l200 lab=GND}
T {minimum thin-oxide devices} 490 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MNfr3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l201 lab=fr_s2}
C {lab_pin.sym} 700 720 0 0 {name=l202 lab=ref}
C {lab_pin.sym} 740 750 0 1 {name=l203 lab=GND}
C {lab_pin.sym} 740 720 0 1 {name=l204 lab=GND}
T {minimum thin-oxide devices} 750 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 720 0 0 {name=MPfr4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 750 0 1 {name=l205 lab=qr_b}
C {lab_pin.sym} 960 720 0 0 {name=l206 lab=fr_y}
C {lab_pin.sym} 1000 690 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1000 720 0 1 {name=l208 lab=VDD}
T {minimum thin-oxide devices} 1010 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 720 0 0 {name=MNfr4 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l209 lab=qr_b}
C {lab_pin.sym} 1220 720 0 0 {name=l210 lab=ref}
C {lab_pin.sym} 1260 750 0 1 {name=l211 lab=fr_s3}
C {lab_pin.sym} 1260 720 0 1 {name=l212 lab=GND}
T {minimum thin-oxide devices} 1270 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=MNfr5 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l213 lab=fr_s3}
C {lab_pin.sym} 1480 720 0 0 {name=l214 lab=fr_y}
C {lab_pin.sym} 1520 750 0 1 {name=l215 lab=GND}
C {lab_pin.sym} 1520 720 0 1 {name=l216 lab=GND}
T {minimum thin-oxide devices} 1530 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 720 0 0 {name=Mpepa l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=l217 lab=pe_big}
C {lab_pin.sym} 1740 720 0 0 {name=l218 lab=qa_b}
C {lab_pin.sym} 1780 690 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1780 720 0 1 {name=l220 lab=VDD}
T {minimum thin-oxide devices} 1790 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 720 0 0 {name=Mpepb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 750 0 1 {name=l221 lab=pe_big}
C {lab_pin.sym} 2000 720 0 0 {name=l222 lab=qr_b}
C {lab_pin.sym} 2040 690 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2040 720 0 1 {name=l224 lab=VDD}
T {minimum thin-oxide devices} 2050 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 720 0 0 {name=Mpena l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 690 0 1 {name=l225 lab=pe_big}
C {lab_pin.sym} 2260 720 0 0 {name=l226 lab=qa_b}
C {lab_pin.sym} 2300 750 0 1 {name=l227 lab=pe_x}
C {lab_pin.sym} 2300 720 0 1 {name=l228 lab=GND}
T {minimum thin-oxide devices} 2310 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 720 0 0 {name=Mpenb l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 690 0 1 {name=l229 lab=pe_x}
C {lab_pin.sym} 2520 720 0 0 {name=l230 lab=qr_b}
C {lab_pin.sym} 2560 750 0 1 {name=l231 lab=GND}
C {lab_pin.sym} 2560 720 0 1 {name=l232 lab=GND}
T {minimum thin-oxide devices} 2570 756 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=Mrlp1 l=0.25e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 960 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 320 930 0 1 {name=l302 lab=VDD}
T {0.25 um inverters add about 200 ps to the reset, so the shortest pulse clears the shifters' slow region} 20 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1080 0 0 {name=Mrln1 l=0.25e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1080 0 1 {name=l303 lab=GND}
C {lab_pin.sym} 220 1020 0 0 {name=l304 lab=rst_b}
C {lab_pin.sym} 370 1020 0 1 {name=l305 lab=rst_d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=Mrlp2 l=0.25e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 960 0 1 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1080 0 0 {name=Mrln2 l=0.25e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1080 0 1 {name=l307 lab=GND}
C {lab_pin.sym} 320 1110 0 1 {name=l308 lab=GND}
C {lab_pin.sym} 560 1020 0 1 {name=l309 lab=rst_d2}
T {same delay as the first} 520 1130 0 0 0.2 0.2 {}
N 220 1020 260 1020 {lab=rst_b}
N 260 960 280 960 {lab=rst_b}
N 260 1080 280 1080 {lab=rst_b}
N 260 960 260 1020 {lab=rst_b}
N 260 1020 260 1080 {lab=rst_b}
N 320 990 320 1020 {lab=rst_d1}
N 320 1020 320 1050 {lab=rst_d1}
N 320 1020 370 1020 {lab=rst_d1}
N 370 1020 420 1020 {lab=rst_d1}
N 420 960 460 960 {lab=rst_d1}
N 420 1080 460 1080 {lab=rst_d1}
N 420 960 420 1020 {lab=rst_d1}
N 420 1020 420 1080 {lab=rst_d1}
N 500 990 500 1020 {lab=rst_d2}
N 500 1020 500 1050 {lab=rst_d2}
N 500 1020 560 1020 {lab=rst_d2}
N 320 930 500 930 {lab=VDD}
N 320 1110 500 1110 {lab=GND}
