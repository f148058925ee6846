v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p0 lab=clk}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=p0}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=p1}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=s0}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=s1}
C {opin.sym} -400 -700 0 0 {name=p5 lab=mc}
C {opin.sym} -400 -680 0 0 {name=p6 lab=tc}
C {iopin.sym} -400 -660 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -640 0 0 {name=p8 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=1.3e-7 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VDD}
T {clock buffer, keeps the converter load to one gate, pull-up twice the nMOS} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=N2 l=1.3e-7 w=6e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=clkb}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=GND}
T {clock buffer, keeps the converter load to one gate} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=P3 l=1.3e-7 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
T {clock driver for five flops, pull-up twice the nMOS} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=N4 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=ck}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=GND}
T {clock driver for five flops} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=P5 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=k1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {static decode, pull-up twice the nMOS} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=N6 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=k1}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=GND}
T {static decode} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=N7 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=k0}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=GND}
T {static decode pull-down} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=N8 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l37 lab=k0}
C {lab_pin.sym} 2080 0 0 0 {name=l38 lab=p0}
C {lab_pin.sym} 2120 30 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 2120 0 0 1 {name=l40 lab=GND}
T {static decode pull-down} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=P9 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 2420 -30 0 1 {name=l43 lab=k0_p1}
C {lab_pin.sym} 2420 0 0 1 {name=l44 lab=VDD}
T {static decode pull-up} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=P10 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l45 lab=k0_p1}
C {lab_pin.sym} 2680 0 0 0 {name=l46 lab=p0}
C {lab_pin.sym} 2720 -30 0 1 {name=l47 lab=k0}
C {lab_pin.sym} 2720 0 0 1 {name=l48 lab=VDD}
T {static decode pull-up} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=N11 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l49 lab=szero}
C {lab_pin.sym} 2980 0 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 3020 30 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 3020 0 0 1 {name=l52 lab=GND}
T {static decode pull-down} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=N12 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l53 lab=szero}
C {lab_pin.sym} 3280 0 0 0 {name=l54 lab=s0}
C {lab_pin.sym} 3320 30 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 3320 0 0 1 {name=l56 lab=GND}
T {static decode pull-down} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=P13 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 3620 -30 0 1 {name=l59 lab=szero_p2}
C {lab_pin.sym} 3620 0 0 1 {name=l60 lab=VDD}
T {static decode pull-up} 3640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=P14 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 30 0 1 {name=l61 lab=szero_p2}
C {lab_pin.sym} 3880 0 0 0 {name=l62 lab=s0}
C {lab_pin.sym} 3920 -30 0 1 {name=l63 lab=szero}
C {lab_pin.sym} 3920 0 0 1 {name=l64 lab=VDD}
T {static decode pull-up} 3940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=P15 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l65 lab=sone}
C {lab_pin.sym} 4180 0 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 4220 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 4220 0 0 1 {name=l68 lab=VDD}
T {static decode, pull-up twice the nMOS} 4240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=N16 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l69 lab=sone}
C {lab_pin.sym} 4480 0 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 4520 30 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 4520 0 0 1 {name=l72 lab=GND}
T {static decode} 4540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=N17 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l73 lab=snotthree}
C {lab_pin.sym} 4780 0 0 0 {name=l74 lab=s1}
C {lab_pin.sym} 4820 30 0 1 {name=l75 lab=snotthree_n3}
C {lab_pin.sym} 4820 0 0 1 {name=l76 lab=GND}
T {static decode pull-down} 4840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 0 0 0 {name=N18 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 1 {name=l77 lab=snotthree_n3}
C {lab_pin.sym} 5080 0 0 0 {name=l78 lab=s0}
C {lab_pin.sym} 5120 30 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 5120 0 0 1 {name=l80 lab=GND}
T {static decode pull-down} 5140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=P19 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 5380 0 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 5420 -30 0 1 {name=l83 lab=snotthree}
C {lab_pin.sym} 5420 0 0 1 {name=l84 lab=VDD}
T {static decode pull-up} 5440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=P20 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 30 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 5680 0 0 0 {name=l86 lab=s0}
C {lab_pin.sym} 5720 -30 0 1 {name=l87 lab=snotthree}
C {lab_pin.sym} 5720 0 0 1 {name=l88 lab=VDD}
T {static decode pull-up} 5740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=P21 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l89 lab=c0n}
C {lab_pin.sym} -20 250 0 0 {name=l90 lab=c0}
C {lab_pin.sym} 20 220 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l92 lab=VDD}
T {inverter, pull-up twice the nMOS} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=N22 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l93 lab=c0n}
C {lab_pin.sym} 280 250 0 0 {name=l94 lab=c0}
C {lab_pin.sym} 320 280 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 320 250 0 1 {name=l96 lab=GND}
T {inverter} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=P23 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l97 lab=c1n}
C {lab_pin.sym} 580 250 0 0 {name=l98 lab=c1}
C {lab_pin.sym} 620 220 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l100 lab=VDD}
T {inverter, pull-up twice the nMOS} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=N24 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l101 lab=c1n}
C {lab_pin.sym} 880 250 0 0 {name=l102 lab=c1}
C {lab_pin.sym} 920 280 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 920 250 0 1 {name=l104 lab=GND}
T {inverter} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=P25 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l105 lab=c2n}
C {lab_pin.sym} 1180 250 0 0 {name=l106 lab=c2}
C {lab_pin.sym} 1220 220 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1220 250 0 1 {name=l108 lab=VDD}
T {inverter, pull-up twice the nMOS} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=N26 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l109 lab=c2n}
C {lab_pin.sym} 1480 250 0 0 {name=l110 lab=c2}
C {lab_pin.sym} 1520 280 0 1 {name=l111 lab=GND}
C {lab_pin.sym} 1520 250 0 1 {name=l112 lab=GND}
T {inverter} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=N27 l=1.3e-7 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l113 lab=wrapn}
C {lab_pin.sym} 1780 250 0 0 {name=l114 lab=c2}
C {lab_pin.sym} 1820 280 0 1 {name=l115 lab=wrapn_n4}
C {lab_pin.sym} 1820 250 0 1 {name=l116 lab=GND}
T {wrap detect pull-down} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=N28 l=1.3e-7 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l117 lab=wrapn_n4}
C {lab_pin.sym} 2080 250 0 0 {name=l118 lab=c1}
C {lab_pin.sym} 2120 280 0 1 {name=l119 lab=wrapn_n5}
C {lab_pin.sym} 2120 250 0 1 {name=l120 lab=GND}
T {wrap detect pull-down} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=N29 l=1.3e-7 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l121 lab=wrapn_n5}
C {lab_pin.sym} 2380 250 0 0 {name=l122 lab=c0}
C {lab_pin.sym} 2420 280 0 1 {name=l123 lab=GND}
C {lab_pin.sym} 2420 250 0 1 {name=l124 lab=GND}
T {wrap detect pull-down} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=N30 l=1.3e-7 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 1 {name=l125 lab=wrapn_n5}
C {lab_pin.sym} 2680 250 0 0 {name=l126 lab=k1}
C {lab_pin.sym} 2720 280 0 1 {name=l127 lab=GND}
C {lab_pin.sym} 2720 250 0 1 {name=l128 lab=GND}
T {wrap detect pull-down} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=N31 l=1.3e-7 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l129 lab=wrapn_n4}
C {lab_pin.sym} 2980 250 0 0 {name=l130 lab=k0}
C {lab_pin.sym} 3020 280 0 1 {name=l131 lab=wrapn_n6}
C {lab_pin.sym} 3020 250 0 1 {name=l132 lab=GND}
T {wrap detect pull-down} 3040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 250 0 0 {name=N32 l=1.3e-7 w=1.2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 220 0 1 {name=l133 lab=wrapn_n6}
C {lab_pin.sym} 3280 250 0 0 {name=l134 lab=c0}
C {lab_pin.sym} 3320 280 0 1 {name=l135 lab=GND}
C {lab_pin.sym} 3320 250 0 1 {name=l136 lab=GND}
T {wrap detect pull-down} 3340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 250 0 0 {name=P33 l=1.3e-7 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 280 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 3580 250 0 0 {name=l138 lab=c2}
C {lab_pin.sym} 3620 220 0 1 {name=l139 lab=wrapn}
C {lab_pin.sym} 3620 250 0 1 {name=l140 lab=VDD}
T {wrap detect pull-up} 3640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 250 0 0 {name=P34 l=1.3e-7 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 280 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 3880 250 0 0 {name=l142 lab=c1}
C {lab_pin.sym} 3920 220 0 1 {name=l143 lab=wrapn_p7}
C {lab_pin.sym} 3920 250 0 1 {name=l144 lab=VDD}
T {wrap detect pull-up} 3940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 250 0 0 {name=P35 l=1.3e-7 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 280 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 4180 250 0 0 {name=l146 lab=c0}
C {lab_pin.sym} 4220 220 0 1 {name=l147 lab=wrapn_p8}
C {lab_pin.sym} 4220 250 0 1 {name=l148 lab=VDD}
T {wrap detect pull-up} 4240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 250 0 0 {name=P36 l=1.3e-7 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 280 0 1 {name=l149 lab=wrapn_p8}
C {lab_pin.sym} 4480 250 0 0 {name=l150 lab=k1}
C {lab_pin.sym} 4520 220 0 1 {name=l151 lab=wrapn_p7}
C {lab_pin.sym} 4520 250 0 1 {name=l152 lab=VDD}
T {wrap detect pull-up} 4540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 250 0 0 {name=P37 l=1.3e-7 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 280 0 1 {name=l153 lab=wrapn_p7}
C {lab_pin.sym} 4780 250 0 0 {name=l154 lab=k0}
C {lab_pin.sym} 4820 220 0 1 {name=l155 lab=wrapn}
C {lab_pin.sym} 4820 250 0 1 {name=l156 lab=VDD}
T {wrap detect pull-up} 4840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 250 0 0 {name=P38 l=1.3e-7 w=2.4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 280 0 1 {name=l157 lab=wrapn_p7}
C {lab_pin.sym} 5080 250 0 0 {name=l158 lab=c0}
C {lab_pin.sym} 5120 220 0 1 {name=l159 lab=wrapn}
C {lab_pin.sym} 5120 250 0 1 {name=l160 lab=VDD}
T {wrap detect pull-up} 5140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 250 0 0 {name=P39 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 280 0 1 {name=l161 lab=wrap}
C {lab_pin.sym} 5380 250 0 0 {name=l162 lab=wrapn}
C {lab_pin.sym} 5420 220 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 5420 250 0 1 {name=l164 lab=VDD}
T {wrap detect, pull-up twice the nMOS} 5440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 250 0 0 {name=N40 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 220 0 1 {name=l165 lab=wrap}
C {lab_pin.sym} 5680 250 0 0 {name=l166 lab=wrapn}
C {lab_pin.sym} 5720 280 0 1 {name=l167 lab=GND}
C {lab_pin.sym} 5720 250 0 1 {name=l168 lab=GND}
T {wrap detect} 5740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=N41 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l169 lab=c0_x}
C {lab_pin.sym} -20 500 0 0 {name=l170 lab=wrap}
C {lab_pin.sym} 20 530 0 1 {name=l171 lab=GND}
C {lab_pin.sym} 20 500 0 1 {name=l172 lab=GND}
T {first stage pull-down, widened for its stack} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=N42 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l173 lab=c0_x}
C {lab_pin.sym} 280 500 0 0 {name=l174 lab=c0}
C {lab_pin.sym} 320 530 0 1 {name=l175 lab=GND}
C {lab_pin.sym} 320 500 0 1 {name=l176 lab=GND}
T {first stage pull-down, widened for its stack} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=P43 l=1.3e-7 w=1.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l178 lab=wrap}
C {lab_pin.sym} 620 470 0 1 {name=l179 lab=c0_p9}
C {lab_pin.sym} 620 500 0 1 {name=l180 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=P44 l=1.3e-7 w=1.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l181 lab=c0_p9}
C {lab_pin.sym} 880 500 0 0 {name=l182 lab=c0}
C {lab_pin.sym} 920 470 0 1 {name=l183 lab=c0_a}
C {lab_pin.sym} 920 500 0 1 {name=l184 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=P45 l=1.3e-7 w=1.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l185 lab=c0_x}
C {lab_pin.sym} 1180 500 0 0 {name=l186 lab=ck}
C {lab_pin.sym} 1220 470 0 1 {name=l187 lab=c0_a}
C {lab_pin.sym} 1220 500 0 1 {name=l188 lab=VDD}
T {first stage clock switch} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=P46 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l189 lab=c0_y}
C {lab_pin.sym} 1480 500 0 0 {name=l190 lab=ck}
C {lab_pin.sym} 1520 470 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1520 500 0 1 {name=l192 lab=VDD}
T {precharge} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=N47 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l193 lab=c0_y}
C {lab_pin.sym} 1780 500 0 0 {name=l194 lab=c0_x}
C {lab_pin.sym} 1820 530 0 1 {name=l195 lab=c0_b}
C {lab_pin.sym} 1820 500 0 1 {name=l196 lab=GND}
T {evaluate, wide so y falls before the output stage opens} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=N48 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l197 lab=c0_b}
C {lab_pin.sym} 2080 500 0 0 {name=l198 lab=ck}
C {lab_pin.sym} 2120 530 0 1 {name=l199 lab=GND}
C {lab_pin.sym} 2120 500 0 1 {name=l200 lab=GND}
T {evaluate} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=P49 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l201 lab=c0}
C {lab_pin.sym} 2380 500 0 0 {name=l202 lab=c0_y}
C {lab_pin.sym} 2420 470 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2420 500 0 1 {name=l204 lab=VDD}
T {output pull-up} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=N50 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l205 lab=c0}
C {lab_pin.sym} 2680 500 0 0 {name=l206 lab=c0_y}
C {lab_pin.sym} 2720 530 0 1 {name=l207 lab=c0_c}
C {lab_pin.sym} 2720 500 0 1 {name=l208 lab=GND}
T {output pull-down, narrow to soften the rising-edge glitch} 2740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=N51 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l209 lab=c0_c}
C {lab_pin.sym} 2980 500 0 0 {name=l210 lab=ck}
C {lab_pin.sym} 3020 530 0 1 {name=l211 lab=GND}
C {lab_pin.sym} 3020 500 0 1 {name=l212 lab=GND}
T {output pull-down} 3040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=N52 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=l213 lab=c1_x}
C {lab_pin.sym} 3280 500 0 0 {name=l214 lab=wrap}
C {lab_pin.sym} 3320 530 0 1 {name=l215 lab=GND}
C {lab_pin.sym} 3320 500 0 1 {name=l216 lab=GND}
T {first stage pull-down, widened for its stack} 3340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=N53 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 470 0 1 {name=l217 lab=c1_x}
C {lab_pin.sym} 3580 500 0 0 {name=l218 lab=c1}
C {lab_pin.sym} 3620 530 0 1 {name=l219 lab=c1_n10}
C {lab_pin.sym} 3620 500 0 1 {name=l220 lab=GND}
T {first stage pull-down, widened for its stack} 3640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 500 0 0 {name=N54 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 470 0 1 {name=l221 lab=c1_n10}
C {lab_pin.sym} 3880 500 0 0 {name=l222 lab=c0}
C {lab_pin.sym} 3920 530 0 1 {name=l223 lab=GND}
C {lab_pin.sym} 3920 500 0 1 {name=l224 lab=GND}
T {first stage pull-down, widened for its stack} 3940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 500 0 0 {name=N55 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 470 0 1 {name=l225 lab=c1_x}
C {lab_pin.sym} 4180 500 0 0 {name=l226 lab=c1n}
C {lab_pin.sym} 4220 530 0 1 {name=l227 lab=c1_n11}
C {lab_pin.sym} 4220 500 0 1 {name=l228 lab=GND}
T {first stage pull-down, widened for its stack} 4240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 500 0 0 {name=N56 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 470 0 1 {name=l229 lab=c1_n11}
C {lab_pin.sym} 4480 500 0 0 {name=l230 lab=c0n}
C {lab_pin.sym} 4520 530 0 1 {name=l231 lab=GND}
C {lab_pin.sym} 4520 500 0 1 {name=l232 lab=GND}
T {first stage pull-down, widened for its stack} 4540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 500 0 0 {name=P57 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 530 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 4780 500 0 0 {name=l234 lab=wrap}
C {lab_pin.sym} 4820 470 0 1 {name=l235 lab=c1_p12}
C {lab_pin.sym} 4820 500 0 1 {name=l236 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 4840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 500 0 0 {name=P58 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 530 0 1 {name=l237 lab=c1_p12}
C {lab_pin.sym} 5080 500 0 0 {name=l238 lab=c1}
C {lab_pin.sym} 5120 470 0 1 {name=l239 lab=c1_p13}
C {lab_pin.sym} 5120 500 0 1 {name=l240 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 5140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 500 0 0 {name=P59 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 530 0 1 {name=l241 lab=c1_p12}
C {lab_pin.sym} 5380 500 0 0 {name=l242 lab=c0}
C {lab_pin.sym} 5420 470 0 1 {name=l243 lab=c1_p13}
C {lab_pin.sym} 5420 500 0 1 {name=l244 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 5440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 500 0 0 {name=P60 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 530 0 1 {name=l245 lab=c1_p13}
C {lab_pin.sym} 5680 500 0 0 {name=l246 lab=c1n}
C {lab_pin.sym} 5720 470 0 1 {name=l247 lab=c1_a}
C {lab_pin.sym} 5720 500 0 1 {name=l248 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 5740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=P61 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l249 lab=c1_p13}
C {lab_pin.sym} -20 750 0 0 {name=l250 lab=c0n}
C {lab_pin.sym} 20 720 0 1 {name=l251 lab=c1_a}
C {lab_pin.sym} 20 750 0 1 {name=l252 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=P62 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 1 {name=l253 lab=c1_x}
C {lab_pin.sym} 280 750 0 0 {name=l254 lab=ck}
C {lab_pin.sym} 320 720 0 1 {name=l255 lab=c1_a}
C {lab_pin.sym} 320 750 0 1 {name=l256 lab=VDD}
T {first stage clock switch} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=P63 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l257 lab=c1_y}
C {lab_pin.sym} 580 750 0 0 {name=l258 lab=ck}
C {lab_pin.sym} 620 720 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l260 lab=VDD}
T {precharge} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=N64 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l261 lab=c1_y}
C {lab_pin.sym} 880 750 0 0 {name=l262 lab=c1_x}
C {lab_pin.sym} 920 780 0 1 {name=l263 lab=c1_b}
C {lab_pin.sym} 920 750 0 1 {name=l264 lab=GND}
T {evaluate, wide so y falls before the output stage opens} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=N65 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l265 lab=c1_b}
C {lab_pin.sym} 1180 750 0 0 {name=l266 lab=ck}
C {lab_pin.sym} 1220 780 0 1 {name=l267 lab=GND}
C {lab_pin.sym} 1220 750 0 1 {name=l268 lab=GND}
T {evaluate} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=P66 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 1 {name=l269 lab=c1}
C {lab_pin.sym} 1480 750 0 0 {name=l270 lab=c1_y}
C {lab_pin.sym} 1520 720 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1520 750 0 1 {name=l272 lab=VDD}
T {output pull-up} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=N67 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l273 lab=c1}
C {lab_pin.sym} 1780 750 0 0 {name=l274 lab=c1_y}
C {lab_pin.sym} 1820 780 0 1 {name=l275 lab=c1_c}
C {lab_pin.sym} 1820 750 0 1 {name=l276 lab=GND}
T {output pull-down, narrow to soften the rising-edge glitch} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=N68 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l277 lab=c1_c}
C {lab_pin.sym} 2080 750 0 0 {name=l278 lab=ck}
C {lab_pin.sym} 2120 780 0 1 {name=l279 lab=GND}
C {lab_pin.sym} 2120 750 0 1 {name=l280 lab=GND}
T {output pull-down} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=N69 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l281 lab=c2_x}
C {lab_pin.sym} 2380 750 0 0 {name=l282 lab=wrap}
C {lab_pin.sym} 2420 780 0 1 {name=l283 lab=GND}
C {lab_pin.sym} 2420 750 0 1 {name=l284 lab=GND}
T {first stage pull-down, widened for its stack} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 750 0 0 {name=N70 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 720 0 1 {name=l285 lab=c2_x}
C {lab_pin.sym} 2680 750 0 0 {name=l286 lab=c2n}
C {lab_pin.sym} 2720 780 0 1 {name=l287 lab=c2_n14}
C {lab_pin.sym} 2720 750 0 1 {name=l288 lab=GND}
T {first stage pull-down, widened for its stack} 2740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=N71 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l289 lab=c2_n14}
C {lab_pin.sym} 2980 750 0 0 {name=l290 lab=c1n}
C {lab_pin.sym} 3020 780 0 1 {name=l291 lab=GND}
C {lab_pin.sym} 3020 750 0 1 {name=l292 lab=GND}
T {first stage pull-down, widened for its stack} 3040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 750 0 0 {name=N72 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 720 0 1 {name=l293 lab=c2_n14}
C {lab_pin.sym} 3280 750 0 0 {name=l294 lab=c0n}
C {lab_pin.sym} 3320 780 0 1 {name=l295 lab=GND}
C {lab_pin.sym} 3320 750 0 1 {name=l296 lab=GND}
T {first stage pull-down, widened for its stack} 3340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 750 0 0 {name=P73 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 780 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 3580 750 0 0 {name=l298 lab=wrap}
C {lab_pin.sym} 3620 720 0 1 {name=l299 lab=c2_p15}
C {lab_pin.sym} 3620 750 0 1 {name=l300 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 3640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 750 0 0 {name=P74 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 780 0 1 {name=l301 lab=c2_p15}
C {lab_pin.sym} 3880 750 0 0 {name=l302 lab=c2n}
C {lab_pin.sym} 3920 720 0 1 {name=l303 lab=c2_a}
C {lab_pin.sym} 3920 750 0 1 {name=l304 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 3940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 750 0 0 {name=P75 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 780 0 1 {name=l305 lab=c2_p15}
C {lab_pin.sym} 4180 750 0 0 {name=l306 lab=c1n}
C {lab_pin.sym} 4220 720 0 1 {name=l307 lab=c2_p16}
C {lab_pin.sym} 4220 750 0 1 {name=l308 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 4240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 750 0 0 {name=P76 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 780 0 1 {name=l309 lab=c2_p16}
C {lab_pin.sym} 4480 750 0 0 {name=l310 lab=c0n}
C {lab_pin.sym} 4520 720 0 1 {name=l311 lab=c2_a}
C {lab_pin.sym} 4520 750 0 1 {name=l312 lab=VDD}
T {first stage pull-up, widened with the clock device in series} 4540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 750 0 0 {name=P77 l=1.3e-7 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 780 0 1 {name=l313 lab=c2_x}
C {lab_pin.sym} 4780 750 0 0 {name=l314 lab=ck}
C {lab_pin.sym} 4820 720 0 1 {name=l315 lab=c2_a}
C {lab_pin.sym} 4820 750 0 1 {name=l316 lab=VDD}
T {first stage clock switch} 4840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 750 0 0 {name=P78 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 780 0 1 {name=l317 lab=c2_y}
C {lab_pin.sym} 5080 750 0 0 {name=l318 lab=ck}
C {lab_pin.sym} 5120 720 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 5120 750 0 1 {name=l320 lab=VDD}
T {precharge} 5140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 750 0 0 {name=N79 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 720 0 1 {name=l321 lab=c2_y}
C {lab_pin.sym} 5380 750 0 0 {name=l322 lab=c2_x}
C {lab_pin.sym} 5420 780 0 1 {name=l323 lab=c2_b}
C {lab_pin.sym} 5420 750 0 1 {name=l324 lab=GND}
T {evaluate, wide so y falls before the output stage opens} 5440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 750 0 0 {name=N80 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 720 0 1 {name=l325 lab=c2_b}
C {lab_pin.sym} 5680 750 0 0 {name=l326 lab=ck}
C {lab_pin.sym} 5720 780 0 1 {name=l327 lab=GND}
C {lab_pin.sym} 5720 750 0 1 {name=l328 lab=GND}
T {evaluate} 5740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=P81 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l329 lab=c2}
C {lab_pin.sym} -20 1000 0 0 {name=l330 lab=c2_y}
C {lab_pin.sym} 20 970 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l332 lab=VDD}
T {output pull-up} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=N82 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l333 lab=c2}
C {lab_pin.sym} 280 1000 0 0 {name=l334 lab=c2_y}
C {lab_pin.sym} 320 1030 0 1 {name=l335 lab=c2_c}
C {lab_pin.sym} 320 1000 0 1 {name=l336 lab=GND}
T {output pull-down, narrow to soften the rising-edge glitch} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=N83 l=1.3e-7 w=5e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l337 lab=c2_c}
C {lab_pin.sym} 580 1000 0 0 {name=l338 lab=ck}
C {lab_pin.sym} 620 1030 0 1 {name=l339 lab=GND}
C {lab_pin.sym} 620 1000 0 1 {name=l340 lab=GND}
T {output pull-down} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=N84 l=1.3e-7 w=4e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l341 lab=tc_x}
C {lab_pin.sym} 880 1000 0 0 {name=l342 lab=wrapn}
C {lab_pin.sym} 920 1030 0 1 {name=l343 lab=GND}
C {lab_pin.sym} 920 1000 0 1 {name=l344 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=P85 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l346 lab=wrapn}
C {lab_pin.sym} 1220 970 0 1 {name=l347 lab=tc_a}
C {lab_pin.sym} 1220 1000 0 1 {name=l348 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=P86 l=1.3e-7 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l349 lab=tc_x}
C {lab_pin.sym} 1480 1000 0 0 {name=l350 lab=ck}
C {lab_pin.sym} 1520 970 0 1 {name=l351 lab=tc_a}
C {lab_pin.sym} 1520 1000 0 1 {name=l352 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=P87 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l353 lab=tc_y}
C {lab_pin.sym} 1780 1000 0 0 {name=l354 lab=ck}
C {lab_pin.sym} 1820 970 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 1820 1000 0 1 {name=l356 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=N88 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l357 lab=tc_y}
C {lab_pin.sym} 2080 1000 0 0 {name=l358 lab=tc_x}
C {lab_pin.sym} 2120 1030 0 1 {name=l359 lab=tc_b}
C {lab_pin.sym} 2120 1000 0 1 {name=l360 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=N89 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l361 lab=tc_b}
C {lab_pin.sym} 2380 1000 0 0 {name=l362 lab=ck}
C {lab_pin.sym} 2420 1030 0 1 {name=l363 lab=GND}
C {lab_pin.sym} 2420 1000 0 1 {name=l364 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1000 0 0 {name=P90 l=1.3e-7 w=2.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1030 0 1 {name=l365 lab=tc}
C {lab_pin.sym} 2680 1000 0 0 {name=l366 lab=tc_y}
C {lab_pin.sym} 2720 970 0 1 {name=l367 lab=VDD}
C {lab_pin.sym} 2720 1000 0 1 {name=l368 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 2740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=N91 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l369 lab=tc}
C {lab_pin.sym} 2980 1000 0 0 {name=l370 lab=tc_y}
C {lab_pin.sym} 3020 1030 0 1 {name=l371 lab=tc_c}
C {lab_pin.sym} 3020 1000 0 1 {name=l372 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=N92 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l373 lab=tc_c}
C {lab_pin.sym} 3280 1000 0 0 {name=l374 lab=ck}
C {lab_pin.sym} 3320 1030 0 1 {name=l375 lab=GND}
C {lab_pin.sym} 3320 1000 0 1 {name=l376 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 3340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=N93 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l377 lab=mc_x}
C {lab_pin.sym} 3580 1000 0 0 {name=l378 lab=c2}
C {lab_pin.sym} 3620 1030 0 1 {name=l379 lab=GND}
C {lab_pin.sym} 3620 1000 0 1 {name=l380 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 3640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1000 0 0 {name=N94 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 970 0 1 {name=l381 lab=mc_x}
C {lab_pin.sym} 3880 1000 0 0 {name=l382 lab=c1}
C {lab_pin.sym} 3920 1030 0 1 {name=l383 lab=mc_n17}
C {lab_pin.sym} 3920 1000 0 1 {name=l384 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 3940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1000 0 0 {name=N95 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l385 lab=mc_n17}
C {lab_pin.sym} 4180 1000 0 0 {name=l386 lab=c0}
C {lab_pin.sym} 4220 1030 0 1 {name=l387 lab=GND}
C {lab_pin.sym} 4220 1000 0 1 {name=l388 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 4240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1000 0 0 {name=N96 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 970 0 1 {name=l389 lab=mc_n17}
C {lab_pin.sym} 4480 1000 0 0 {name=l390 lab=snotthree}
C {lab_pin.sym} 4520 1030 0 1 {name=l391 lab=GND}
C {lab_pin.sym} 4520 1000 0 1 {name=l392 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 4540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1000 0 0 {name=N97 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 970 0 1 {name=l393 lab=mc_x}
C {lab_pin.sym} 4780 1000 0 0 {name=l394 lab=c0}
C {lab_pin.sym} 4820 1030 0 1 {name=l395 lab=mc_n18}
C {lab_pin.sym} 4820 1000 0 1 {name=l396 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 4840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1000 0 0 {name=N98 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 970 0 1 {name=l397 lab=mc_n18}
C {lab_pin.sym} 5080 1000 0 0 {name=l398 lab=sone}
C {lab_pin.sym} 5120 1030 0 1 {name=l399 lab=GND}
C {lab_pin.sym} 5120 1000 0 1 {name=l400 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 5140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1000 0 0 {name=N99 l=1.3e-7 w=8e-7 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 970 0 1 {name=l401 lab=mc_x}
C {lab_pin.sym} 5380 1000 0 0 {name=l402 lab=szero}
C {lab_pin.sym} 5420 1030 0 1 {name=l403 lab=GND}
C {lab_pin.sym} 5420 1000 0 1 {name=l404 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 5440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 1000 0 0 {name=P100 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 1030 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 5680 1000 0 0 {name=l406 lab=c2}
C {lab_pin.sym} 5720 970 0 1 {name=l407 lab=mc_p19}
C {lab_pin.sym} 5720 1000 0 1 {name=l408 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 5740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=P101 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l409 lab=mc_p19}
C {lab_pin.sym} -20 1250 0 0 {name=l410 lab=c1}
C {lab_pin.sym} 20 1220 0 1 {name=l411 lab=mc_p20}
C {lab_pin.sym} 20 1250 0 1 {name=l412 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=P102 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1280 0 1 {name=l413 lab=mc_p19}
C {lab_pin.sym} 280 1250 0 0 {name=l414 lab=c0}
C {lab_pin.sym} 320 1220 0 1 {name=l415 lab=mc_p21}
C {lab_pin.sym} 320 1250 0 1 {name=l416 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=P103 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1280 0 1 {name=l417 lab=mc_p21}
C {lab_pin.sym} 580 1250 0 0 {name=l418 lab=snotthree}
C {lab_pin.sym} 620 1220 0 1 {name=l419 lab=mc_p20}
C {lab_pin.sym} 620 1250 0 1 {name=l420 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=P104 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1280 0 1 {name=l421 lab=mc_p20}
C {lab_pin.sym} 880 1250 0 0 {name=l422 lab=c0}
C {lab_pin.sym} 920 1220 0 1 {name=l423 lab=mc_p22}
C {lab_pin.sym} 920 1250 0 1 {name=l424 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=P105 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 1 {name=l425 lab=mc_p20}
C {lab_pin.sym} 1180 1250 0 0 {name=l426 lab=sone}
C {lab_pin.sym} 1220 1220 0 1 {name=l427 lab=mc_p22}
C {lab_pin.sym} 1220 1250 0 1 {name=l428 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=P106 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1280 0 1 {name=l429 lab=mc_p22}
C {lab_pin.sym} 1480 1250 0 0 {name=l430 lab=szero}
C {lab_pin.sym} 1520 1220 0 1 {name=l431 lab=mc_a}
C {lab_pin.sym} 1520 1250 0 1 {name=l432 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=P107 l=1.3e-7 w=3e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 1 {name=l433 lab=mc_x}
C {lab_pin.sym} 1780 1250 0 0 {name=l434 lab=ck}
C {lab_pin.sym} 1820 1220 0 1 {name=l435 lab=mc_a}
C {lab_pin.sym} 1820 1250 0 1 {name=l436 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1250 0 0 {name=P108 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1280 0 1 {name=l437 lab=mc_y}
C {lab_pin.sym} 2080 1250 0 0 {name=l438 lab=ck}
C {lab_pin.sym} 2120 1220 0 1 {name=l439 lab=VDD}
C {lab_pin.sym} 2120 1250 0 1 {name=l440 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 2140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1250 0 0 {name=N109 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 1 {name=l441 lab=mc_y}
C {lab_pin.sym} 2380 1250 0 0 {name=l442 lab=mc_x}
C {lab_pin.sym} 2420 1280 0 1 {name=l443 lab=mc_b}
C {lab_pin.sym} 2420 1250 0 1 {name=l444 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 2440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1250 0 0 {name=N110 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1220 0 1 {name=l445 lab=mc_b}
C {lab_pin.sym} 2680 1250 0 0 {name=l446 lab=ck}
C {lab_pin.sym} 2720 1280 0 1 {name=l447 lab=GND}
C {lab_pin.sym} 2720 1250 0 1 {name=l448 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 2740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1250 0 0 {name=P111 l=1.3e-7 w=2.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1280 0 1 {name=l449 lab=mc}
C {lab_pin.sym} 2980 1250 0 0 {name=l450 lab=mc_y}
C {lab_pin.sym} 3020 1220 0 1 {name=l451 lab=VDD}
C {lab_pin.sym} 3020 1250 0 1 {name=l452 lab=VDD}
T {output flop, doubled because it drives the port and the MC path} 3040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1250 0 0 {name=N112 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1220 0 1 {name=l453 lab=mc}
C {lab_pin.sym} 3280 1250 0 0 {name=l454 lab=mc_y}
C {lab_pin.sym} 3320 1280 0 1 {name=l455 lab=mc_c}
C {lab_pin.sym} 3320 1250 0 1 {name=l456 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 3340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1250 0 0 {name=N113 l=1.3e-7 w=1.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1220 0 1 {name=l457 lab=mc_c}
C {lab_pin.sym} 3580 1250 0 0 {name=l458 lab=ck}
C {lab_pin.sym} 3620 1280 0 1 {name=l459 lab=GND}
C {lab_pin.sym} 3620 1250 0 1 {name=l460 lab=GND}
T {output flop, doubled because it drives the port and the MC path} 3640 1290 0 0 0.2 0.2 {}
