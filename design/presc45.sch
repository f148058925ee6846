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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vbr}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=GND}
T {diode for the 50 uA bias} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rref w=5e-7 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=vbr}
C {lab_pin.sym} 300 30 0 0 {name=l14 lab=GND}
T {0.1 V degeneration sets the mirror ratio with the tails} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qv model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vref}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=vvr}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=GND}
T {50 uA for the NOR reference level} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rvr w=5e-7 l=3.62e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=vvr}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=GND}
T {as the reference} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rv w=5e-7 l=5.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=VCC}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=vref}
T {50 uA x 3 kOhm = half the latch swing, tracks the loads} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cv model=cap_cmim w=1e-5 l=1e-5 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l23 lab=VCC}
C {lab_pin.sym} 1500 30 0 0 {name=l24 lab=vref}
T {holds vref against kickback from the NOR pairs} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qkp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=clk_p}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=ckp}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=GND}
T {clock follower, moves the clock to the lower level} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Qkn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=VCC}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=clk_n}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=ckn}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=GND}
T {matches Qkp} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rkp w=5e-7 l=2.44e-5 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l33 lab=ckp}
C {lab_pin.sym} 2400 30 0 0 {name=l34 lab=GND}
T {resistor sink, 120 uA, keeps the follower sink free of the HBT Vce limit} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=Rkn w=5e-7 l=2.44e-5 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l35 lab=ckn}
C {lab_pin.sym} 2700 30 0 0 {name=l36 lab=GND}
T {matches Rkp} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=Ckp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 3000 30 0 0 {name=l38 lab=GND}
T {estimated wire to six clock pairs} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=Ckn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l39 lab=ckn}
C {lab_pin.sym} 3300 30 0 0 {name=l40 lab=GND}
T {estimated wire to six clock pairs} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=Cmc model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l41 lab=mc_p}
C {lab_pin.sym} 0 280 0 0 {name=l42 lab=GND}
T {dummy load, mc_p drives no base, matches the mc_n side} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Qop model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 220 0 1 {name=l43 lab=out_n}
C {lab_pin.sym} 280 250 0 0 {name=l44 lab=q2n}
C {lab_pin.sym} 320 280 0 1 {name=l45 lab=out_e}
C {lab_pin.sym} 320 250 0 1 {name=l46 lab=GND}
T {output buffer isolates the latch from the converter and retimer} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Qon model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 220 0 1 {name=l47 lab=out_p}
C {lab_pin.sym} 580 250 0 0 {name=l48 lab=q2p}
C {lab_pin.sym} 620 280 0 1 {name=l49 lab=out_e}
C {lab_pin.sym} 620 250 0 1 {name=l50 lab=GND}
T {out_p is the inverse of q2, rises at the sampling edge} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 250 0 0 {name=Qos model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 920 220 0 1 {name=l51 lab=out_e}
C {lab_pin.sym} 880 250 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 920 280 0 1 {name=l53 lab=out_r}
C {lab_pin.sym} 920 250 0 1 {name=l54 lab=GND}
T {200 uA output tail} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=Ros w=1e-6 l=1.66e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l55 lab=out_r}
C {lab_pin.sym} 1200 280 0 0 {name=l56 lab=GND}
T {0.1 V degeneration} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=Rop w=5e-7 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l57 lab=VCC}
C {lab_pin.sym} 1500 280 0 0 {name=l58 lab=out_p}
T {200 uA x 1.5 kOhm = 0.3 V swing} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=Ron w=5e-7 l=2.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l59 lab=VCC}
C {lab_pin.sym} 1800 280 0 0 {name=l60 lab=out_n}
T {matches Rop} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 250 0 0 {name=Qm1d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 220 0 1 {name=l61 lab=m1p}
C {lab_pin.sym} 2080 250 0 0 {name=l62 lab=q2p}
C {lab_pin.sym} 2120 280 0 1 {name=l63 lab=m1_et}
C {lab_pin.sym} 2120 250 0 1 {name=l64 lab=GND}
T {merged NOR input} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 250 0 0 {name=Qm1d2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 220 0 1 {name=l65 lab=m1p}
C {lab_pin.sym} 2380 250 0 0 {name=l66 lab=q3p}
C {lab_pin.sym} 2420 280 0 1 {name=l67 lab=m1_et}
C {lab_pin.sym} 2420 250 0 1 {name=l68 lab=GND}
T {merged NOR input} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 250 0 0 {name=Qm1r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 220 0 1 {name=l69 lab=m1n}
C {lab_pin.sym} 2680 250 0 0 {name=l70 lab=vref}
C {lab_pin.sym} 2720 280 0 1 {name=l71 lab=m1_et}
C {lab_pin.sym} 2720 250 0 1 {name=l72 lab=GND}
T {reference side at mid swing} 2740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 250 0 0 {name=Qm1h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 220 0 1 {name=l73 lab=m1n}
C {lab_pin.sym} 2980 250 0 0 {name=l74 lab=m1p}
C {lab_pin.sym} 3020 280 0 1 {name=l75 lab=m1_eh}
C {lab_pin.sym} 3020 250 0 1 {name=l76 lab=GND}
T {hold pair} 3040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 250 0 0 {name=Qm1h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 220 0 1 {name=l77 lab=m1p}
C {lab_pin.sym} 3280 250 0 0 {name=l78 lab=m1n}
C {lab_pin.sym} 3320 280 0 1 {name=l79 lab=m1_eh}
C {lab_pin.sym} 3320 250 0 1 {name=l80 lab=GND}
T {hold pair} 3340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Qm1ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=l81 lab=m1_et}
C {lab_pin.sym} -20 500 0 0 {name=l82 lab=ckn}
C {lab_pin.sym} 20 530 0 1 {name=l83 lab=m1_t}
C {lab_pin.sym} 20 500 0 1 {name=l84 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Qm1ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 1 {name=l85 lab=m1_eh}
C {lab_pin.sym} 280 500 0 0 {name=l86 lab=ckp}
C {lab_pin.sym} 320 530 0 1 {name=l87 lab=m1_t}
C {lab_pin.sym} 320 500 0 1 {name=l88 lab=GND}
T {clock pair} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Qm1s model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 470 0 1 {name=l89 lab=m1_t}
C {lab_pin.sym} 580 500 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 620 530 0 1 {name=l91 lab=m1_r}
C {lab_pin.sym} 620 500 0 1 {name=l92 lab=GND}
T {250 uA tail, five times the reference at equal density} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=Rm1s w=1e-6 l=1.28e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l93 lab=m1_r}
C {lab_pin.sym} 900 530 0 0 {name=l94 lab=GND}
T {0.1 V degeneration, as the reference} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=Rm1p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l95 lab=VCC}
C {lab_pin.sym} 1200 530 0 0 {name=l96 lab=m1p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Rm1n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l97 lab=VCC}
C {lab_pin.sym} 1500 530 0 0 {name=l98 lab=m1n}
T {matches the other load} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=Cm1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l99 lab=m1p}
C {lab_pin.sym} 1800 530 0 0 {name=l100 lab=GND}
T {estimated wire} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 500 0 0 {name=Cm1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l101 lab=m1n}
C {lab_pin.sym} 2100 530 0 0 {name=l102 lab=GND}
T {estimated wire} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 500 0 0 {name=Qs1d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 470 0 1 {name=l103 lab=q1n}
C {lab_pin.sym} 2380 500 0 0 {name=l104 lab=m1p}
C {lab_pin.sym} 2420 530 0 1 {name=l105 lab=s1_et}
C {lab_pin.sym} 2420 500 0 1 {name=l106 lab=GND}
T {track pair} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 500 0 0 {name=Qs1r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 470 0 1 {name=l107 lab=q1p}
C {lab_pin.sym} 2680 500 0 0 {name=l108 lab=m1n}
C {lab_pin.sym} 2720 530 0 1 {name=l109 lab=s1_et}
C {lab_pin.sym} 2720 500 0 1 {name=l110 lab=GND}
T {track pair} 2740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 500 0 0 {name=Qs1h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 470 0 1 {name=l111 lab=q1n}
C {lab_pin.sym} 2980 500 0 0 {name=l112 lab=q1p}
C {lab_pin.sym} 3020 530 0 1 {name=l113 lab=s1_eh}
C {lab_pin.sym} 3020 500 0 1 {name=l114 lab=GND}
T {hold pair} 3040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 500 0 0 {name=Qs1h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 470 0 1 {name=l115 lab=q1p}
C {lab_pin.sym} 3280 500 0 0 {name=l116 lab=q1n}
C {lab_pin.sym} 3320 530 0 1 {name=l117 lab=s1_eh}
C {lab_pin.sym} 3320 500 0 1 {name=l118 lab=GND}
T {hold pair} 3340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 750 0 0 {name=Qs1ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 720 0 1 {name=l119 lab=s1_et}
C {lab_pin.sym} -20 750 0 0 {name=l120 lab=ckp}
C {lab_pin.sym} 20 780 0 1 {name=l121 lab=s1_t}
C {lab_pin.sym} 20 750 0 1 {name=l122 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 750 0 0 {name=Qs1ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 720 0 1 {name=l123 lab=s1_eh}
C {lab_pin.sym} 280 750 0 0 {name=l124 lab=ckn}
C {lab_pin.sym} 320 780 0 1 {name=l125 lab=s1_t}
C {lab_pin.sym} 320 750 0 1 {name=l126 lab=GND}
T {clock pair} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 750 0 0 {name=Qs1s model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 720 0 1 {name=l127 lab=s1_t}
C {lab_pin.sym} 580 750 0 0 {name=l128 lab=ibias}
C {lab_pin.sym} 620 780 0 1 {name=l129 lab=s1_r}
C {lab_pin.sym} 620 750 0 1 {name=l130 lab=GND}
T {250 uA tail, five times the reference at equal density} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=Rs1s w=1e-6 l=1.28e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 0 {name=l131 lab=s1_r}
C {lab_pin.sym} 900 780 0 0 {name=l132 lab=GND}
T {0.1 V degeneration, as the reference} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=Rs1p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l133 lab=VCC}
C {lab_pin.sym} 1200 780 0 0 {name=l134 lab=q1p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=Rs1n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 720 0 0 {name=l135 lab=VCC}
C {lab_pin.sym} 1500 780 0 0 {name=l136 lab=q1n}
T {matches the other load} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 750 0 0 {name=Cs1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l137 lab=q1p}
C {lab_pin.sym} 1800 780 0 0 {name=l138 lab=GND}
T {estimated wire} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 750 0 0 {name=Cs1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 720 0 0 {name=l139 lab=q1n}
C {lab_pin.sym} 2100 780 0 0 {name=l140 lab=GND}
T {estimated wire} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 750 0 0 {name=Qm2d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 720 0 1 {name=l141 lab=m2n}
C {lab_pin.sym} 2380 750 0 0 {name=l142 lab=q1p}
C {lab_pin.sym} 2420 780 0 1 {name=l143 lab=m2_et}
C {lab_pin.sym} 2420 750 0 1 {name=l144 lab=GND}
T {track pair} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 750 0 0 {name=Qm2r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 720 0 1 {name=l145 lab=m2p}
C {lab_pin.sym} 2680 750 0 0 {name=l146 lab=q1n}
C {lab_pin.sym} 2720 780 0 1 {name=l147 lab=m2_et}
C {lab_pin.sym} 2720 750 0 1 {name=l148 lab=GND}
T {track pair} 2740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 750 0 0 {name=Qm2h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 720 0 1 {name=l149 lab=m2n}
C {lab_pin.sym} 2980 750 0 0 {name=l150 lab=m2p}
C {lab_pin.sym} 3020 780 0 1 {name=l151 lab=m2_eh}
C {lab_pin.sym} 3020 750 0 1 {name=l152 lab=GND}
T {hold pair} 3040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 750 0 0 {name=Qm2h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 720 0 1 {name=l153 lab=m2p}
C {lab_pin.sym} 3280 750 0 0 {name=l154 lab=m2n}
C {lab_pin.sym} 3320 780 0 1 {name=l155 lab=m2_eh}
C {lab_pin.sym} 3320 750 0 1 {name=l156 lab=GND}
T {hold pair} 3340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Qm2ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l157 lab=m2_et}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=ckn}
C {lab_pin.sym} 20 1030 0 1 {name=l159 lab=m2_t}
C {lab_pin.sym} 20 1000 0 1 {name=l160 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1000 0 0 {name=Qm2ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 970 0 1 {name=l161 lab=m2_eh}
C {lab_pin.sym} 280 1000 0 0 {name=l162 lab=ckp}
C {lab_pin.sym} 320 1030 0 1 {name=l163 lab=m2_t}
C {lab_pin.sym} 320 1000 0 1 {name=l164 lab=GND}
T {clock pair} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=Qm2s model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 970 0 1 {name=l165 lab=m2_t}
C {lab_pin.sym} 580 1000 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 620 1030 0 1 {name=l167 lab=m2_r}
C {lab_pin.sym} 620 1000 0 1 {name=l168 lab=GND}
T {250 uA tail, five times the reference at equal density} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=Rm2s w=1e-6 l=1.28e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l169 lab=m2_r}
C {lab_pin.sym} 900 1030 0 0 {name=l170 lab=GND}
T {0.1 V degeneration, as the reference} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=Rm2p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l171 lab=VCC}
C {lab_pin.sym} 1200 1030 0 0 {name=l172 lab=m2p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=Rm2n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l173 lab=VCC}
C {lab_pin.sym} 1500 1030 0 0 {name=l174 lab=m2n}
T {matches the other load} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=Cm2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l175 lab=m2p}
C {lab_pin.sym} 1800 1030 0 0 {name=l176 lab=GND}
T {estimated wire} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=Cm2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l177 lab=m2n}
C {lab_pin.sym} 2100 1030 0 0 {name=l178 lab=GND}
T {estimated wire} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1000 0 0 {name=Qs2d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 970 0 1 {name=l179 lab=q2n}
C {lab_pin.sym} 2380 1000 0 0 {name=l180 lab=m2p}
C {lab_pin.sym} 2420 1030 0 1 {name=l181 lab=s2_et}
C {lab_pin.sym} 2420 1000 0 1 {name=l182 lab=GND}
T {track pair} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 1000 0 0 {name=Qs2r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 970 0 1 {name=l183 lab=q2p}
C {lab_pin.sym} 2680 1000 0 0 {name=l184 lab=m2n}
C {lab_pin.sym} 2720 1030 0 1 {name=l185 lab=s2_et}
C {lab_pin.sym} 2720 1000 0 1 {name=l186 lab=GND}
T {track pair} 2740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1000 0 0 {name=Qs2h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 970 0 1 {name=l187 lab=q2n}
C {lab_pin.sym} 2980 1000 0 0 {name=l188 lab=q2p}
C {lab_pin.sym} 3020 1030 0 1 {name=l189 lab=s2_eh}
C {lab_pin.sym} 3020 1000 0 1 {name=l190 lab=GND}
T {hold pair} 3040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1000 0 0 {name=Qs2h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 970 0 1 {name=l191 lab=q2p}
C {lab_pin.sym} 3280 1000 0 0 {name=l192 lab=q2n}
C {lab_pin.sym} 3320 1030 0 1 {name=l193 lab=s2_eh}
C {lab_pin.sym} 3320 1000 0 1 {name=l194 lab=GND}
T {hold pair} 3340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1250 0 0 {name=Qs2ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1220 0 1 {name=l195 lab=s2_et}
C {lab_pin.sym} -20 1250 0 0 {name=l196 lab=ckp}
C {lab_pin.sym} 20 1280 0 1 {name=l197 lab=s2_t}
C {lab_pin.sym} 20 1250 0 1 {name=l198 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1250 0 0 {name=Qs2ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1220 0 1 {name=l199 lab=s2_eh}
C {lab_pin.sym} 280 1250 0 0 {name=l200 lab=ckn}
C {lab_pin.sym} 320 1280 0 1 {name=l201 lab=s2_t}
C {lab_pin.sym} 320 1250 0 1 {name=l202 lab=GND}
T {clock pair} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1250 0 0 {name=Qs2s model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 1220 0 1 {name=l203 lab=s2_t}
C {lab_pin.sym} 580 1250 0 0 {name=l204 lab=ibias}
C {lab_pin.sym} 620 1280 0 1 {name=l205 lab=s2_r}
C {lab_pin.sym} 620 1250 0 1 {name=l206 lab=GND}
T {250 uA tail, five times the reference at equal density} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1250 0 0 {name=Rs2s w=1e-6 l=1.28e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1220 0 0 {name=l207 lab=s2_r}
C {lab_pin.sym} 900 1280 0 0 {name=l208 lab=GND}
T {0.1 V degeneration, as the reference} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1250 0 0 {name=Rs2p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1220 0 0 {name=l209 lab=VCC}
C {lab_pin.sym} 1200 1280 0 0 {name=l210 lab=q2p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1250 0 0 {name=Rs2n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1220 0 0 {name=l211 lab=VCC}
C {lab_pin.sym} 1500 1280 0 0 {name=l212 lab=q2n}
T {matches the other load} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1250 0 0 {name=Cs2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l213 lab=q2p}
C {lab_pin.sym} 1800 1280 0 0 {name=l214 lab=GND}
T {estimated wire} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1250 0 0 {name=Cs2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l215 lab=q2n}
C {lab_pin.sym} 2100 1280 0 0 {name=l216 lab=GND}
T {estimated wire} 2140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1250 0 0 {name=Qm3d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1220 0 1 {name=l217 lab=m3p}
C {lab_pin.sym} 2380 1250 0 0 {name=l218 lab=q2n}
C {lab_pin.sym} 2420 1280 0 1 {name=l219 lab=m3_et}
C {lab_pin.sym} 2420 1250 0 1 {name=l220 lab=GND}
T {merged NOR input} 2440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 1250 0 0 {name=Qm3d2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 1220 0 1 {name=l221 lab=m3p}
C {lab_pin.sym} 2680 1250 0 0 {name=l222 lab=mc_n}
C {lab_pin.sym} 2720 1280 0 1 {name=l223 lab=m3_et}
C {lab_pin.sym} 2720 1250 0 1 {name=l224 lab=GND}
T {merged NOR input} 2740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1250 0 0 {name=Qm3r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1220 0 1 {name=l225 lab=m3n}
C {lab_pin.sym} 2980 1250 0 0 {name=l226 lab=vref}
C {lab_pin.sym} 3020 1280 0 1 {name=l227 lab=m3_et}
C {lab_pin.sym} 3020 1250 0 1 {name=l228 lab=GND}
T {reference side at mid swing} 3040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1250 0 0 {name=Qm3h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 1220 0 1 {name=l229 lab=m3n}
C {lab_pin.sym} 3280 1250 0 0 {name=l230 lab=m3p}
C {lab_pin.sym} 3320 1280 0 1 {name=l231 lab=m3_eh}
C {lab_pin.sym} 3320 1250 0 1 {name=l232 lab=GND}
T {hold pair} 3340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Qm3h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 1 {name=l233 lab=m3p}
C {lab_pin.sym} -20 1500 0 0 {name=l234 lab=m3n}
C {lab_pin.sym} 20 1530 0 1 {name=l235 lab=m3_eh}
C {lab_pin.sym} 20 1500 0 1 {name=l236 lab=GND}
T {hold pair} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=Qm3ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1470 0 1 {name=l237 lab=m3_et}
C {lab_pin.sym} 280 1500 0 0 {name=l238 lab=ckn}
C {lab_pin.sym} 320 1530 0 1 {name=l239 lab=m3_t}
C {lab_pin.sym} 320 1500 0 1 {name=l240 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Qm3ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1470 0 1 {name=l241 lab=m3_eh}
C {lab_pin.sym} 580 1500 0 0 {name=l242 lab=ckp}
C {lab_pin.sym} 620 1530 0 1 {name=l243 lab=m3_t}
C {lab_pin.sym} 620 1500 0 1 {name=l244 lab=GND}
T {clock pair} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=Qm3s model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 920 1470 0 1 {name=l245 lab=m3_t}
C {lab_pin.sym} 880 1500 0 0 {name=l246 lab=ibias}
C {lab_pin.sym} 920 1530 0 1 {name=l247 lab=m3_r}
C {lab_pin.sym} 920 1500 0 1 {name=l248 lab=GND}
T {250 uA tail, five times the reference at equal density} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=Rm3s w=1e-6 l=1.28e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l249 lab=m3_r}
C {lab_pin.sym} 1200 1530 0 0 {name=l250 lab=GND}
T {0.1 V degeneration, as the reference} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=Rm3p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l251 lab=VCC}
C {lab_pin.sym} 1500 1530 0 0 {name=l252 lab=m3p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=Rm3n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l253 lab=VCC}
C {lab_pin.sym} 1800 1530 0 0 {name=l254 lab=m3n}
T {matches the other load} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1500 0 0 {name=Cm3p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l255 lab=m3p}
C {lab_pin.sym} 2100 1530 0 0 {name=l256 lab=GND}
T {estimated wire} 2140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=Cm3n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l257 lab=m3n}
C {lab_pin.sym} 2400 1530 0 0 {name=l258 lab=GND}
T {estimated wire} 2440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 1500 0 0 {name=Qs3d1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 1470 0 1 {name=l259 lab=q3n}
C {lab_pin.sym} 2680 1500 0 0 {name=l260 lab=m3p}
C {lab_pin.sym} 2720 1530 0 1 {name=l261 lab=s3_et}
C {lab_pin.sym} 2720 1500 0 1 {name=l262 lab=GND}
T {track pair} 2740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1500 0 0 {name=Qs3r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1470 0 1 {name=l263 lab=q3p}
C {lab_pin.sym} 2980 1500 0 0 {name=l264 lab=m3n}
C {lab_pin.sym} 3020 1530 0 1 {name=l265 lab=s3_et}
C {lab_pin.sym} 3020 1500 0 1 {name=l266 lab=GND}
T {track pair} 3040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 1500 0 0 {name=Qs3h1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 1470 0 1 {name=l267 lab=q3n}
C {lab_pin.sym} 3280 1500 0 0 {name=l268 lab=q3p}
C {lab_pin.sym} 3320 1530 0 1 {name=l269 lab=s3_eh}
C {lab_pin.sym} 3320 1500 0 1 {name=l270 lab=GND}
T {hold pair} 3340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1750 0 0 {name=Qs3h2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1720 0 1 {name=l271 lab=q3p}
C {lab_pin.sym} -20 1750 0 0 {name=l272 lab=q3n}
C {lab_pin.sym} 20 1780 0 1 {name=l273 lab=s3_eh}
C {lab_pin.sym} 20 1750 0 1 {name=l274 lab=GND}
T {hold pair} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1750 0 0 {name=Qs3ct model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1720 0 1 {name=l275 lab=s3_et}
C {lab_pin.sym} 280 1750 0 0 {name=l276 lab=ckp}
C {lab_pin.sym} 320 1780 0 1 {name=l277 lab=s3_t}
C {lab_pin.sym} 320 1750 0 1 {name=l278 lab=GND}
T {clock pair, 250 uA near peak speed for one emitter} 340 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1750 0 0 {name=Qs3ch model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1720 0 1 {name=l279 lab=s3_eh}
C {lab_pin.sym} 580 1750 0 0 {name=l280 lab=ckn}
C {lab_pin.sym} 620 1780 0 1 {name=l281 lab=s3_t}
C {lab_pin.sym} 620 1750 0 1 {name=l282 lab=GND}
T {clock pair} 640 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1750 0 0 {name=Qs3s model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 920 1720 0 1 {name=l283 lab=s3_t}
C {lab_pin.sym} 880 1750 0 0 {name=l284 lab=ibias}
C {lab_pin.sym} 920 1780 0 1 {name=l285 lab=s3_r}
C {lab_pin.sym} 920 1750 0 1 {name=l286 lab=GND}
T {250 uA tail, five times the reference at equal density} 940 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1750 0 0 {name=Rs3s w=1e-6 l=1.28e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l287 lab=s3_r}
C {lab_pin.sym} 1200 1780 0 0 {name=l288 lab=GND}
T {0.1 V degeneration, as the reference} 1240 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1750 0 0 {name=Rs3p w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1720 0 0 {name=l289 lab=VCC}
C {lab_pin.sym} 1500 1780 0 0 {name=l290 lab=q3p}
T {250 uA x 1.2 kOhm = 0.3 V swing} 1540 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1750 0 0 {name=Rs3n w=5e-7 l=2.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1720 0 0 {name=l291 lab=VCC}
C {lab_pin.sym} 1800 1780 0 0 {name=l292 lab=q3n}
T {matches the other load} 1840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1750 0 0 {name=Cs3p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1720 0 0 {name=l293 lab=q3p}
C {lab_pin.sym} 2100 1780 0 0 {name=l294 lab=GND}
T {estimated wire} 2140 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1750 0 0 {name=Cs3n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1720 0 0 {name=l295 lab=q3n}
C {lab_pin.sym} 2400 1780 0 0 {name=l296 lab=GND}
T {estimated wire} 2440 1790 0 0 0.2 0.2 {}
