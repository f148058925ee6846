v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p0 lab=clk_p}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=clk_n}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=mc_p}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=mc_n}
C {ipin.sym} -400 -720 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -700 0 0 {name=p5 lab=out_p}
C {opin.sym} -400 -680 0 0 {name=p6 lab=out_n}
C {iopin.sym} -400 -660 0 0 {name=p7 lab=VCC}
C {iopin.sym} -400 -640 0 0 {name=p8 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mref l=5e-7 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=GND}
T {diode for the 50 uA bias, same size as one tail copy} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mv l=5e-7 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=GND}
T {50 uA for the NOR reference level} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rv w=5e-7 l=5.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=vref}
T {50 uA x 3 kOhm = half the latch swing, tracks the loads} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cv model=cap_cmim w=1e-5 l=1e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=VCC}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=vref}
T {holds vref against kickback from the NOR pairs} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qkp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk_p}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=ckp}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=GND}
T {clock follower, moves the clock to the lower level} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Qkn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=clk_n}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=ckn}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=GND}
T {matches Qkp} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mkp l=5e-7 w=4e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 lab=ckp}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1820 30 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 1820 0 0 1 {name=l32 lab=GND}
T {100 uA follower sink, two copies of the diode} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mkn l=5e-7 w=4e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l33 lab=ckn}
C {lab_pin.sym} 2080 0 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 2120 0 0 1 {name=l36 lab=GND}
T {matches Mkp} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=Ckp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 2400 30 0 0 {name=l38 lab=GND}
T {estimated wire to six clock pairs} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=Ckn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l39 lab=ckn}
C {lab_pin.sym} 2700 30 0 0 {name=l40 lab=GND}
T {estimated wire to six clock pairs} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=Cmc model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l41 lab=mc_p}
C {lab_pin.sym} 3000 30 0 0 {name=l42 lab=GND}
T {dummy load, mc_p drives no base, matches the mc_n side} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 0 0 0 {name=Qm1d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 -30 0 1 {name=l43 lab=m1p}
C {lab_pin.sym} 3280 0 0 0 {name=l44 lab=out_n}
C {lab_pin.sym} 3320 30 0 1 {name=l45 lab=m1_et}
C {lab_pin.sym} 3320 0 0 1 {name=l46 lab=GND}
T {merged NOR input} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Qm1d2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 220 0 1 {name=l47 lab=m1p}
C {lab_pin.sym} -20 250 0 0 {name=l48 lab=q3p}
C {lab_pin.sym} 20 280 0 1 {name=l49 lab=m1_et}
C {lab_pin.sym} 20 250 0 1 {name=l50 lab=GND}
T {merged NOR input} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Qm1r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 220 0 1 {name=l51 lab=m1n}
C {lab_pin.sym} 280 250 0 0 {name=l52 lab=vref}
C {lab_pin.sym} 320 280 0 1 {name=l53 lab=m1_et}
C {lab_pin.sym} 320 250 0 1 {name=l54 lab=GND}
T {reference side at mid swing} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Qm1h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 220 0 1 {name=l55 lab=m1n}
C {lab_pin.sym} 580 250 0 0 {name=l56 lab=m1p}
C {lab_pin.sym} 620 280 0 1 {name=l57 lab=m1_eh}
C {lab_pin.sym} 620 250 0 1 {name=l58 lab=GND}
T {hold pair} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 250 0 0 {name=Qm1h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 220 0 1 {name=l59 lab=m1p}
C {lab_pin.sym} 880 250 0 0 {name=l60 lab=m1n}
C {lab_pin.sym} 920 280 0 1 {name=l61 lab=m1_eh}
C {lab_pin.sym} 920 250 0 1 {name=l62 lab=GND}
T {hold pair} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Qm1ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 220 0 1 {name=l63 lab=m1_et}
C {lab_pin.sym} 1180 250 0 0 {name=l64 lab=ckn}
C {lab_pin.sym} 1220 280 0 1 {name=l65 lab=m1_t}
C {lab_pin.sym} 1220 250 0 1 {name=l66 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 250 0 0 {name=Qm1ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 220 0 1 {name=l67 lab=m1_eh}
C {lab_pin.sym} 1480 250 0 0 {name=l68 lab=ckp}
C {lab_pin.sym} 1520 280 0 1 {name=l69 lab=m1_t}
C {lab_pin.sym} 1520 250 0 1 {name=l70 lab=GND}
T {clock pair} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 250 0 0 {name=Mm1s l=5e-7 w=4e-6 ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l71 lab=m1_t}
C {lab_pin.sym} 1780 250 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 1820 280 0 1 {name=l73 lab=GND}
C {lab_pin.sym} 1820 250 0 1 {name=l74 lab=GND}
T {250 uA tail, five copies of the bias diode, wide to stay saturated at 0.6 V} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=Rm1p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l75 lab=VCC}
C {lab_pin.sym} 2100 280 0 0 {name=l76 lab=m1p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=Rm1n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 220 0 0 {name=l77 lab=VCC}
C {lab_pin.sym} 2400 280 0 0 {name=l78 lab=m1n}
T {matches the other load} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 250 0 0 {name=Cm1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 220 0 0 {name=l79 lab=m1p}
C {lab_pin.sym} 2700 280 0 0 {name=l80 lab=GND}
T {estimated wire} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=Cm1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 220 0 0 {name=l81 lab=m1n}
C {lab_pin.sym} 3000 280 0 0 {name=l82 lab=GND}
T {estimated wire} 3040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 250 0 0 {name=Qs1d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 220 0 1 {name=l83 lab=q1n}
C {lab_pin.sym} 3280 250 0 0 {name=l84 lab=m1p}
C {lab_pin.sym} 3320 280 0 1 {name=l85 lab=s1_et}
C {lab_pin.sym} 3320 250 0 1 {name=l86 lab=GND}
T {track pair} 3340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Qs1r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=l87 lab=q1p}
C {lab_pin.sym} -20 500 0 0 {name=l88 lab=m1n}
C {lab_pin.sym} 20 530 0 1 {name=l89 lab=s1_et}
C {lab_pin.sym} 20 500 0 1 {name=l90 lab=GND}
T {track pair} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Qs1h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 1 {name=l91 lab=q1n}
C {lab_pin.sym} 280 500 0 0 {name=l92 lab=q1p}
C {lab_pin.sym} 320 530 0 1 {name=l93 lab=s1_eh}
C {lab_pin.sym} 320 500 0 1 {name=l94 lab=GND}
T {hold pair} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Qs1h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 1 {name=l95 lab=q1p}
C {lab_pin.sym} 580 500 0 0 {name=l96 lab=q1n}
C {lab_pin.sym} 620 530 0 1 {name=l97 lab=s1_eh}
C {lab_pin.sym} 620 500 0 1 {name=l98 lab=GND}
T {hold pair} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 500 0 0 {name=Qs1ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 470 0 1 {name=l99 lab=s1_et}
C {lab_pin.sym} 880 500 0 0 {name=l100 lab=ckp}
C {lab_pin.sym} 920 530 0 1 {name=l101 lab=s1_t}
C {lab_pin.sym} 920 500 0 1 {name=l102 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 500 0 0 {name=Qs1ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 470 0 1 {name=l103 lab=s1_eh}
C {lab_pin.sym} 1180 500 0 0 {name=l104 lab=ckn}
C {lab_pin.sym} 1220 530 0 1 {name=l105 lab=s1_t}
C {lab_pin.sym} 1220 500 0 1 {name=l106 lab=GND}
T {clock pair} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=Ms1s l=5e-7 w=4e-6 ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l107 lab=s1_t}
C {lab_pin.sym} 1480 500 0 0 {name=l108 lab=ibias}
C {lab_pin.sym} 1520 530 0 1 {name=l109 lab=GND}
C {lab_pin.sym} 1520 500 0 1 {name=l110 lab=GND}
T {250 uA tail, five copies of the bias diode, wide to stay saturated at 0.6 V} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=Rs1p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l111 lab=VCC}
C {lab_pin.sym} 1800 530 0 0 {name=l112 lab=q1p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=Rs1n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l113 lab=VCC}
C {lab_pin.sym} 2100 530 0 0 {name=l114 lab=q1n}
T {matches the other load} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 500 0 0 {name=Cs1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l115 lab=q1p}
C {lab_pin.sym} 2400 530 0 0 {name=l116 lab=GND}
T {estimated wire} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 500 0 0 {name=Cs1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 470 0 0 {name=l117 lab=q1n}
C {lab_pin.sym} 2700 530 0 0 {name=l118 lab=GND}
T {estimated wire} 2740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 500 0 0 {name=Qm2d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 470 0 1 {name=l119 lab=m2n}
C {lab_pin.sym} 2980 500 0 0 {name=l120 lab=q1p}
C {lab_pin.sym} 3020 530 0 1 {name=l121 lab=m2_et}
C {lab_pin.sym} 3020 500 0 1 {name=l122 lab=GND}
T {track pair} 3040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 500 0 0 {name=Qm2r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 470 0 1 {name=l123 lab=m2p}
C {lab_pin.sym} 3280 500 0 0 {name=l124 lab=q1n}
C {lab_pin.sym} 3320 530 0 1 {name=l125 lab=m2_et}
C {lab_pin.sym} 3320 500 0 1 {name=l126 lab=GND}
T {track pair} 3340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 750 0 0 {name=Qm2h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 720 0 1 {name=l127 lab=m2n}
C {lab_pin.sym} -20 750 0 0 {name=l128 lab=m2p}
C {lab_pin.sym} 20 780 0 1 {name=l129 lab=m2_eh}
C {lab_pin.sym} 20 750 0 1 {name=l130 lab=GND}
T {hold pair} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 750 0 0 {name=Qm2h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 720 0 1 {name=l131 lab=m2p}
C {lab_pin.sym} 280 750 0 0 {name=l132 lab=m2n}
C {lab_pin.sym} 320 780 0 1 {name=l133 lab=m2_eh}
C {lab_pin.sym} 320 750 0 1 {name=l134 lab=GND}
T {hold pair} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 750 0 0 {name=Qm2ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 720 0 1 {name=l135 lab=m2_et}
C {lab_pin.sym} 580 750 0 0 {name=l136 lab=ckn}
C {lab_pin.sym} 620 780 0 1 {name=l137 lab=m2_t}
C {lab_pin.sym} 620 750 0 1 {name=l138 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 750 0 0 {name=Qm2ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 720 0 1 {name=l139 lab=m2_eh}
C {lab_pin.sym} 880 750 0 0 {name=l140 lab=ckp}
C {lab_pin.sym} 920 780 0 1 {name=l141 lab=m2_t}
C {lab_pin.sym} 920 750 0 1 {name=l142 lab=GND}
T {clock pair} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=Mm2s l=5e-7 w=4e-6 ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l143 lab=m2_t}
C {lab_pin.sym} 1180 750 0 0 {name=l144 lab=ibias}
C {lab_pin.sym} 1220 780 0 1 {name=l145 lab=GND}
C {lab_pin.sym} 1220 750 0 1 {name=l146 lab=GND}
T {250 uA tail, five copies of the bias diode, wide to stay saturated at 0.6 V} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=Rm2p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 720 0 0 {name=l147 lab=VCC}
C {lab_pin.sym} 1500 780 0 0 {name=l148 lab=m2p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 750 0 0 {name=Rm2n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 720 0 0 {name=l149 lab=VCC}
C {lab_pin.sym} 1800 780 0 0 {name=l150 lab=m2n}
T {matches the other load} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 750 0 0 {name=Cm2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 720 0 0 {name=l151 lab=m2p}
C {lab_pin.sym} 2100 780 0 0 {name=l152 lab=GND}
T {estimated wire} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 750 0 0 {name=Cm2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 720 0 0 {name=l153 lab=m2n}
C {lab_pin.sym} 2400 780 0 0 {name=l154 lab=GND}
T {estimated wire} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 750 0 0 {name=Qs2d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 720 0 1 {name=l155 lab=out_p}
C {lab_pin.sym} 2680 750 0 0 {name=l156 lab=m2p}
C {lab_pin.sym} 2720 780 0 1 {name=l157 lab=s2_et}
C {lab_pin.sym} 2720 750 0 1 {name=l158 lab=GND}
T {track pair, drives the output ports} 2740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 750 0 0 {name=Qs2r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 720 0 1 {name=l159 lab=out_n}
C {lab_pin.sym} 2980 750 0 0 {name=l160 lab=m2n}
C {lab_pin.sym} 3020 780 0 1 {name=l161 lab=s2_et}
C {lab_pin.sym} 3020 750 0 1 {name=l162 lab=GND}
T {track pair} 3040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 750 0 0 {name=Qs2h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 720 0 1 {name=l163 lab=out_p}
C {lab_pin.sym} 3280 750 0 0 {name=l164 lab=out_n}
C {lab_pin.sym} 3320 780 0 1 {name=l165 lab=s2_eh}
C {lab_pin.sym} 3320 750 0 1 {name=l166 lab=GND}
T {hold pair} 3340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Qs2h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l167 lab=out_n}
C {lab_pin.sym} -20 1000 0 0 {name=l168 lab=out_p}
C {lab_pin.sym} 20 1030 0 1 {name=l169 lab=s2_eh}
C {lab_pin.sym} 20 1000 0 1 {name=l170 lab=GND}
T {hold pair} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1000 0 0 {name=Qs2ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 970 0 1 {name=l171 lab=s2_et}
C {lab_pin.sym} 280 1000 0 0 {name=l172 lab=ckp}
C {lab_pin.sym} 320 1030 0 1 {name=l173 lab=s2_t}
C {lab_pin.sym} 320 1000 0 1 {name=l174 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=Qs2ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 970 0 1 {name=l175 lab=s2_eh}
C {lab_pin.sym} 580 1000 0 0 {name=l176 lab=ckn}
C {lab_pin.sym} 620 1030 0 1 {name=l177 lab=s2_t}
C {lab_pin.sym} 620 1000 0 1 {name=l178 lab=GND}
T {clock pair} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=Ms2s l=5e-7 w=4e-6 ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l179 lab=s2_t}
C {lab_pin.sym} 880 1000 0 0 {name=l180 lab=ibias}
C {lab_pin.sym} 920 1030 0 1 {name=l181 lab=GND}
C {lab_pin.sym} 920 1000 0 1 {name=l182 lab=GND}
T {250 uA tail, five copies of the bias diode, wide to stay saturated at 0.6 V} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=Rs2p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l183 lab=VCC}
C {lab_pin.sym} 1200 1030 0 0 {name=l184 lab=out_n}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=Rs2n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l185 lab=VCC}
C {lab_pin.sym} 1500 1030 0 0 {name=l186 lab=out_p}
T {matches the other load} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=Cs2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l187 lab=out_n}
C {lab_pin.sym} 1800 1030 0 0 {name=l188 lab=GND}
T {estimated wire} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=Cs2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l189 lab=out_p}
C {lab_pin.sym} 2100 1030 0 0 {name=l190 lab=GND}
T {estimated wire} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1000 0 0 {name=Qm3d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 970 0 1 {name=l191 lab=m3p}
C {lab_pin.sym} 2380 1000 0 0 {name=l192 lab=out_p}
C {lab_pin.sym} 2420 1030 0 1 {name=l193 lab=m3_et}
C {lab_pin.sym} 2420 1000 0 1 {name=l194 lab=GND}
T {merged NOR input} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 1000 0 0 {name=Qm3d2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 970 0 1 {name=l195 lab=m3p}
C {lab_pin.sym} 2680 1000 0 0 {name=l196 lab=mc_n}
C {lab_pin.sym} 2720 1030 0 1 {name=l197 lab=m3_et}
C {lab_pin.sym} 2720 1000 0 1 {name=l198 lab=GND}
T {merged NOR input} 2740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1000 0 0 {name=Qm3r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 970 0 1 {name=l199 lab=m3n}
C {lab_pin.sym} 2980 1000 0 0 {name=l200 lab=vref}
C {lab_pin.sym} 3020 1030 0 1 {name=l201 lab=m3_et}
C {lab_pin.sym} 3020 1000 0 1 {name=l202 lab=GND}
T {reference side at mid swing} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1000 0 0 {name=Qm3h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 970 0 1 {name=l203 lab=m3n}
C {lab_pin.sym} 3280 1000 0 0 {name=l204 lab=m3p}
C {lab_pin.sym} 3320 1030 0 1 {name=l205 lab=m3_eh}
C {lab_pin.sym} 3320 1000 0 1 {name=l206 lab=GND}
T {hold pair} 3340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1250 0 0 {name=Qm3h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1220 0 1 {name=l207 lab=m3p}
C {lab_pin.sym} -20 1250 0 0 {name=l208 lab=m3n}
C {lab_pin.sym} 20 1280 0 1 {name=l209 lab=m3_eh}
C {lab_pin.sym} 20 1250 0 1 {name=l210 lab=GND}
T {hold pair} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1250 0 0 {name=Qm3ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1220 0 1 {name=l211 lab=m3_et}
C {lab_pin.sym} 280 1250 0 0 {name=l212 lab=ckn}
C {lab_pin.sym} 320 1280 0 1 {name=l213 lab=m3_t}
C {lab_pin.sym} 320 1250 0 1 {name=l214 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1250 0 0 {name=Qm3ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1220 0 1 {name=l215 lab=m3_eh}
C {lab_pin.sym} 580 1250 0 0 {name=l216 lab=ckp}
C {lab_pin.sym} 620 1280 0 1 {name=l217 lab=m3_t}
C {lab_pin.sym} 620 1250 0 1 {name=l218 lab=GND}
T {clock pair} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=Mm3s l=5e-7 w=4e-6 ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l219 lab=m3_t}
C {lab_pin.sym} 880 1250 0 0 {name=l220 lab=ibias}
C {lab_pin.sym} 920 1280 0 1 {name=l221 lab=GND}
C {lab_pin.sym} 920 1250 0 1 {name=l222 lab=GND}
T {250 uA tail, five copies of the bias diode, wide to stay saturated at 0.6 V} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1250 0 0 {name=Rm3p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1220 0 0 {name=l223 lab=VCC}
C {lab_pin.sym} 1200 1280 0 0 {name=l224 lab=m3p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1250 0 0 {name=Rm3n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1220 0 0 {name=l225 lab=VCC}
C {lab_pin.sym} 1500 1280 0 0 {name=l226 lab=m3n}
T {matches the other load} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1250 0 0 {name=Cm3p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l227 lab=m3p}
C {lab_pin.sym} 1800 1280 0 0 {name=l228 lab=GND}
T {estimated wire} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1250 0 0 {name=Cm3n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l229 lab=m3n}
C {lab_pin.sym} 2100 1280 0 0 {name=l230 lab=GND}
T {estimated wire} 2140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1250 0 0 {name=Qs3d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1220 0 1 {name=l231 lab=q3n}
C {lab_pin.sym} 2380 1250 0 0 {name=l232 lab=m3p}
C {lab_pin.sym} 2420 1280 0 1 {name=l233 lab=s3_et}
C {lab_pin.sym} 2420 1250 0 1 {name=l234 lab=GND}
T {track pair} 2440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 1250 0 0 {name=Qs3r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 1220 0 1 {name=l235 lab=q3p}
C {lab_pin.sym} 2680 1250 0 0 {name=l236 lab=m3n}
C {lab_pin.sym} 2720 1280 0 1 {name=l237 lab=s3_et}
C {lab_pin.sym} 2720 1250 0 1 {name=l238 lab=GND}
T {track pair} 2740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1250 0 0 {name=Qs3h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1220 0 1 {name=l239 lab=q3n}
C {lab_pin.sym} 2980 1250 0 0 {name=l240 lab=q3p}
C {lab_pin.sym} 3020 1280 0 1 {name=l241 lab=s3_eh}
C {lab_pin.sym} 3020 1250 0 1 {name=l242 lab=GND}
T {hold pair} 3040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1250 0 0 {name=Qs3h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 1220 0 1 {name=l243 lab=q3p}
C {lab_pin.sym} 3280 1250 0 0 {name=l244 lab=q3n}
C {lab_pin.sym} 3320 1280 0 1 {name=l245 lab=s3_eh}
C {lab_pin.sym} 3320 1250 0 1 {name=l246 lab=GND}
T {hold pair} 3340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Qs3ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 1 {name=l247 lab=s3_et}
C {lab_pin.sym} -20 1500 0 0 {name=l248 lab=ckp}
C {lab_pin.sym} 20 1530 0 1 {name=l249 lab=s3_t}
C {lab_pin.sym} 20 1500 0 1 {name=l250 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=Qs3ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1470 0 1 {name=l251 lab=s3_eh}
C {lab_pin.sym} 280 1500 0 0 {name=l252 lab=ckn}
C {lab_pin.sym} 320 1530 0 1 {name=l253 lab=s3_t}
C {lab_pin.sym} 320 1500 0 1 {name=l254 lab=GND}
T {clock pair} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=Ms3s l=5e-7 w=4e-6 ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l255 lab=s3_t}
C {lab_pin.sym} 580 1500 0 0 {name=l256 lab=ibias}
C {lab_pin.sym} 620 1530 0 1 {name=l257 lab=GND}
C {lab_pin.sym} 620 1500 0 1 {name=l258 lab=GND}
T {250 uA tail, five copies of the bias diode, wide to stay saturated at 0.6 V} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=Rs3p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 0 {name=l259 lab=VCC}
C {lab_pin.sym} 900 1530 0 0 {name=l260 lab=q3p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=Rs3n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l261 lab=VCC}
C {lab_pin.sym} 1200 1530 0 0 {name=l262 lab=q3n}
T {matches the other load} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1500 0 0 {name=Cs3p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l263 lab=q3p}
C {lab_pin.sym} 1500 1530 0 0 {name=l264 lab=GND}
T {estimated wire} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=Cs3n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l265 lab=q3n}
C {lab_pin.sym} 1800 1530 0 0 {name=l266 lab=GND}
T {estimated wire} 1840 1540 0 0 0.2 0.2 {}
