v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -920 0 0 {name=p0 lab=in0}
C {ipin.sym} -200 -880 0 0 {name=p1 lab=in1}
C {ipin.sym} -200 -840 0 0 {name=p2 lab=in2}
C {ipin.sym} -200 -800 0 0 {name=p3 lab=in3}
C {ipin.sym} -200 -760 0 0 {name=p4 lab=in4}
C {ipin.sym} -200 -720 0 0 {name=p5 lab=in5}
C {ipin.sym} -200 -680 0 0 {name=p6 lab=in6}
C {ipin.sym} -200 -640 0 0 {name=p7 lab=in7}
C {ipin.sym} -200 -600 0 0 {name=p8 lab=in8}
C {ipin.sym} -200 -560 0 0 {name=p9 lab=in9}
C {opin.sym} -200 -520 0 0 {name=p10 lab=out0}
C {opin.sym} -200 -480 0 0 {name=p11 lab=out1}
C {opin.sym} -200 -440 0 0 {name=p12 lab=out2}
C {opin.sym} -200 -400 0 0 {name=p13 lab=out3}
C {opin.sym} -200 -360 0 0 {name=p14 lab=out4}
C {opin.sym} -200 -320 0 0 {name=p15 lab=out5}
C {opin.sym} -200 -280 0 0 {name=p16 lab=out6}
C {opin.sym} -200 -240 0 0 {name=p17 lab=out7}
C {opin.sym} -200 -200 0 0 {name=p18 lab=out8}
C {opin.sym} -200 -160 0 0 {name=p19 lab=out9}
C {iopin.sym} -200 -120 0 0 {name=p20 lab=VCC}
C {iopin.sym} -200 -80 0 0 {name=p21 lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p22 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 0 {name=MNA0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=a0}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=in0}
C {lab_pin.sym} 740 130 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=GND}
T {pull-down, strong against the pmos} 680 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 100 0 0 {name=MNB0 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=out0}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1000 130 0 1 {name=l15 lab=in0}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 100 0 0 {name=MPA0 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=l17 lab=a0}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=out0}
C {lab_pin.sym} 1260 70 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=VCC}
T {weak latch pmos} 1200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPB0 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l21 lab=out0}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=a0}
C {lab_pin.sym} 1520 70 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=VCC}
T {latch pmos that also drives the output} 1460 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MNA1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l41 lab=a1}
C {lab_pin.sym} 700 300 0 0 {name=l42 lab=in1}
C {lab_pin.sym} 740 330 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 740 300 0 1 {name=l44 lab=GND}
T {pull-down, strong against the pmos} 680 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 300 0 0 {name=MNB1 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l45 lab=out1}
C {lab_pin.sym} 960 300 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1000 330 0 1 {name=l47 lab=in1}
C {lab_pin.sym} 1000 300 0 1 {name=l48 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 300 0 0 {name=MPA1 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l49 lab=a1}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=out1}
C {lab_pin.sym} 1260 270 0 1 {name=l51 lab=VCC}
C {lab_pin.sym} 1260 300 0 1 {name=l52 lab=VCC}
T {weak latch pmos} 1200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MPB1 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l53 lab=out1}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=a1}
C {lab_pin.sym} 1520 270 0 1 {name=l55 lab=VCC}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=VCC}
T {latch pmos that also drives the output} 1460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 500 0 0 {name=MNA2 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l73 lab=a2}
C {lab_pin.sym} 700 500 0 0 {name=l74 lab=in2}
C {lab_pin.sym} 740 530 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 740 500 0 1 {name=l76 lab=GND}
T {pull-down, strong against the pmos} 680 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 500 0 0 {name=MNB2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l77 lab=out2}
C {lab_pin.sym} 960 500 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1000 530 0 1 {name=l79 lab=in2}
C {lab_pin.sym} 1000 500 0 1 {name=l80 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 500 0 0 {name=MPA2 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 530 0 1 {name=l81 lab=a2}
C {lab_pin.sym} 1220 500 0 0 {name=l82 lab=out2}
C {lab_pin.sym} 1260 470 0 1 {name=l83 lab=VCC}
C {lab_pin.sym} 1260 500 0 1 {name=l84 lab=VCC}
T {weak latch pmos} 1200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MPB2 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l85 lab=out2}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=a2}
C {lab_pin.sym} 1520 470 0 1 {name=l87 lab=VCC}
C {lab_pin.sym} 1520 500 0 1 {name=l88 lab=VCC}
T {latch pmos that also drives the output} 1460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 700 0 0 {name=MNA3 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l105 lab=a3}
C {lab_pin.sym} 700 700 0 0 {name=l106 lab=in3}
C {lab_pin.sym} 740 730 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 740 700 0 1 {name=l108 lab=GND}
T {pull-down, strong against the pmos} 680 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 700 0 0 {name=MNB3 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l109 lab=out3}
C {lab_pin.sym} 960 700 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1000 730 0 1 {name=l111 lab=in3}
C {lab_pin.sym} 1000 700 0 1 {name=l112 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 700 0 0 {name=MPA3 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 1 {name=l113 lab=a3}
C {lab_pin.sym} 1220 700 0 0 {name=l114 lab=out3}
C {lab_pin.sym} 1260 670 0 1 {name=l115 lab=VCC}
C {lab_pin.sym} 1260 700 0 1 {name=l116 lab=VCC}
T {weak latch pmos} 1200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 700 0 0 {name=MPB3 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l117 lab=out3}
C {lab_pin.sym} 1480 700 0 0 {name=l118 lab=a3}
C {lab_pin.sym} 1520 670 0 1 {name=l119 lab=VCC}
C {lab_pin.sym} 1520 700 0 1 {name=l120 lab=VCC}
T {latch pmos that also drives the output} 1460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=MNA4 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l137 lab=a4}
C {lab_pin.sym} 700 900 0 0 {name=l138 lab=in4}
C {lab_pin.sym} 740 930 0 1 {name=l139 lab=GND}
C {lab_pin.sym} 740 900 0 1 {name=l140 lab=GND}
T {pull-down, strong against the pmos} 680 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 900 0 0 {name=MNB4 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l141 lab=out4}
C {lab_pin.sym} 960 900 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1000 930 0 1 {name=l143 lab=in4}
C {lab_pin.sym} 1000 900 0 1 {name=l144 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 900 0 0 {name=MPA4 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l145 lab=a4}
C {lab_pin.sym} 1220 900 0 0 {name=l146 lab=out4}
C {lab_pin.sym} 1260 870 0 1 {name=l147 lab=VCC}
C {lab_pin.sym} 1260 900 0 1 {name=l148 lab=VCC}
T {weak latch pmos} 1200 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MPB4 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l149 lab=out4}
C {lab_pin.sym} 1480 900 0 0 {name=l150 lab=a4}
C {lab_pin.sym} 1520 870 0 1 {name=l151 lab=VCC}
C {lab_pin.sym} 1520 900 0 1 {name=l152 lab=VCC}
T {latch pmos that also drives the output} 1460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=MNA5 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l169 lab=a5}
C {lab_pin.sym} 700 1100 0 0 {name=l170 lab=in5}
C {lab_pin.sym} 740 1130 0 1 {name=l171 lab=GND}
C {lab_pin.sym} 740 1100 0 1 {name=l172 lab=GND}
T {pull-down, strong against the pmos} 680 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1100 0 0 {name=MNB5 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l173 lab=out5}
C {lab_pin.sym} 960 1100 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 1000 1130 0 1 {name=l175 lab=in5}
C {lab_pin.sym} 1000 1100 0 1 {name=l176 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1100 0 0 {name=MPA5 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1130 0 1 {name=l177 lab=a5}
C {lab_pin.sym} 1220 1100 0 0 {name=l178 lab=out5}
C {lab_pin.sym} 1260 1070 0 1 {name=l179 lab=VCC}
C {lab_pin.sym} 1260 1100 0 1 {name=l180 lab=VCC}
T {weak latch pmos} 1200 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=MPB5 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l181 lab=out5}
C {lab_pin.sym} 1480 1100 0 0 {name=l182 lab=a5}
C {lab_pin.sym} 1520 1070 0 1 {name=l183 lab=VCC}
C {lab_pin.sym} 1520 1100 0 1 {name=l184 lab=VCC}
T {latch pmos that also drives the output} 1460 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1300 0 0 {name=MNA6 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l201 lab=a6}
C {lab_pin.sym} 700 1300 0 0 {name=l202 lab=in6}
C {lab_pin.sym} 740 1330 0 1 {name=l203 lab=GND}
C {lab_pin.sym} 740 1300 0 1 {name=l204 lab=GND}
T {pull-down, strong against the pmos} 680 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1300 0 0 {name=MNB6 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l205 lab=out6}
C {lab_pin.sym} 960 1300 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 1000 1330 0 1 {name=l207 lab=in6}
C {lab_pin.sym} 1000 1300 0 1 {name=l208 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1300 0 0 {name=MPA6 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1330 0 1 {name=l209 lab=a6}
C {lab_pin.sym} 1220 1300 0 0 {name=l210 lab=out6}
C {lab_pin.sym} 1260 1270 0 1 {name=l211 lab=VCC}
C {lab_pin.sym} 1260 1300 0 1 {name=l212 lab=VCC}
T {weak latch pmos} 1200 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=MPB6 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l213 lab=out6}
C {lab_pin.sym} 1480 1300 0 0 {name=l214 lab=a6}
C {lab_pin.sym} 1520 1270 0 1 {name=l215 lab=VCC}
C {lab_pin.sym} 1520 1300 0 1 {name=l216 lab=VCC}
T {latch pmos that also drives the output} 1460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1500 0 0 {name=MNA7 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l233 lab=a7}
C {lab_pin.sym} 700 1500 0 0 {name=l234 lab=in7}
C {lab_pin.sym} 740 1530 0 1 {name=l235 lab=GND}
C {lab_pin.sym} 740 1500 0 1 {name=l236 lab=GND}
T {pull-down, strong against the pmos} 680 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1500 0 0 {name=MNB7 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l237 lab=out7}
C {lab_pin.sym} 960 1500 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 1000 1530 0 1 {name=l239 lab=in7}
C {lab_pin.sym} 1000 1500 0 1 {name=l240 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1500 0 0 {name=MPA7 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l241 lab=a7}
C {lab_pin.sym} 1220 1500 0 0 {name=l242 lab=out7}
C {lab_pin.sym} 1260 1470 0 1 {name=l243 lab=VCC}
C {lab_pin.sym} 1260 1500 0 1 {name=l244 lab=VCC}
T {weak latch pmos} 1200 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1500 0 0 {name=MPB7 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l245 lab=out7}
C {lab_pin.sym} 1480 1500 0 0 {name=l246 lab=a7}
C {lab_pin.sym} 1520 1470 0 1 {name=l247 lab=VCC}
C {lab_pin.sym} 1520 1500 0 1 {name=l248 lab=VCC}
T {latch pmos that also drives the output} 1460 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1700 0 0 {name=MNA8 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l265 lab=a8}
C {lab_pin.sym} 700 1700 0 0 {name=l266 lab=in8}
C {lab_pin.sym} 740 1730 0 1 {name=l267 lab=GND}
C {lab_pin.sym} 740 1700 0 1 {name=l268 lab=GND}
T {pull-down, strong against the pmos} 680 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1700 0 0 {name=MNB8 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 1 {name=l269 lab=out8}
C {lab_pin.sym} 960 1700 0 0 {name=l270 lab=VDD}
C {lab_pin.sym} 1000 1730 0 1 {name=l271 lab=in8}
C {lab_pin.sym} 1000 1700 0 1 {name=l272 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1700 0 0 {name=MPA8 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1730 0 1 {name=l273 lab=a8}
C {lab_pin.sym} 1220 1700 0 0 {name=l274 lab=out8}
C {lab_pin.sym} 1260 1670 0 1 {name=l275 lab=VCC}
C {lab_pin.sym} 1260 1700 0 1 {name=l276 lab=VCC}
T {weak latch pmos} 1200 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1700 0 0 {name=MPB8 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 1 {name=l277 lab=out8}
C {lab_pin.sym} 1480 1700 0 0 {name=l278 lab=a8}
C {lab_pin.sym} 1520 1670 0 1 {name=l279 lab=VCC}
C {lab_pin.sym} 1520 1700 0 1 {name=l280 lab=VCC}
T {latch pmos that also drives the output} 1460 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1900 0 0 {name=MNA9 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1870 0 1 {name=l297 lab=a9}
C {lab_pin.sym} 700 1900 0 0 {name=l298 lab=in9}
C {lab_pin.sym} 740 1930 0 1 {name=l299 lab=GND}
C {lab_pin.sym} 740 1900 0 1 {name=l300 lab=GND}
T {pull-down, strong against the pmos} 680 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1900 0 0 {name=MNB9 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1870 0 1 {name=l301 lab=out9}
C {lab_pin.sym} 960 1900 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 1000 1930 0 1 {name=l303 lab=in9}
C {lab_pin.sym} 1000 1900 0 1 {name=l304 lab=GND}
T {gate on VDD, source on the input, 4 um flips the output pmos at slow} 940 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1900 0 0 {name=MPA9 l=1e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1930 0 1 {name=l305 lab=a9}
C {lab_pin.sym} 1220 1900 0 0 {name=l306 lab=out9}
C {lab_pin.sym} 1260 1870 0 1 {name=l307 lab=VCC}
C {lab_pin.sym} 1260 1900 0 1 {name=l308 lab=VCC}
T {weak latch pmos} 1200 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1900 0 0 {name=MPB9 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1930 0 1 {name=l309 lab=out9}
C {lab_pin.sym} 1480 1900 0 0 {name=l310 lab=a9}
C {lab_pin.sym} 1520 1870 0 1 {name=l311 lab=VCC}
C {lab_pin.sym} 1520 1900 0 1 {name=l312 lab=VCC}
T {latch pmos that also drives the output} 1460 1945 0 0 0.2 0.2 {}
