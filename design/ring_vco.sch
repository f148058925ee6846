v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -920 0 0 {name=p0 lab=isig}
C {ipin.sym} -200 -880 0 0 {name=p1 lab=icc}
C {ipin.sym} -200 -840 0 0 {name=p2 lab=b0}
C {ipin.sym} -200 -800 0 0 {name=p3 lab=b1}
C {ipin.sym} -200 -760 0 0 {name=p4 lab=b2}
C {ipin.sym} -200 -720 0 0 {name=p5 lab=b3}
C {ipin.sym} -200 -680 0 0 {name=p6 lab=b4}
C {ipin.sym} -200 -640 0 0 {name=p7 lab=rl_p}
C {ipin.sym} -200 -600 0 0 {name=p8 lab=rl_n}
C {ipin.sym} -200 -560 0 0 {name=p9 lab=rs0}
C {ipin.sym} -200 -520 0 0 {name=p10 lab=rs1}
C {ipin.sym} -200 -480 0 0 {name=p11 lab=rs2}
C {ipin.sym} -200 -440 0 0 {name=p12 lab=rs3}
C {opin.sym} -200 -400 0 0 {name=p13 lab=ph0p}
C {opin.sym} -200 -360 0 0 {name=p14 lab=ph0n}
C {opin.sym} -200 -320 0 0 {name=p15 lab=ph1p}
C {opin.sym} -200 -280 0 0 {name=p16 lab=ph1n}
C {opin.sym} -200 -240 0 0 {name=p17 lab=ph2p}
C {opin.sym} -200 -200 0 0 {name=p18 lab=ph2n}
C {opin.sym} -200 -160 0 0 {name=p19 lab=ph3p}
C {opin.sym} -200 -120 0 0 {name=p20 lab=ph3n}
C {iopin.sym} -200 -80 0 0 {name=p21 lab=VCC}
C {iopin.sym} -200 -40 0 0 {name=p22 lab=GND}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RLP0 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l13 lab=VCC}
C {lab_pin.sym} 200 330 0 0 {name=l14 lab=ph0p}
T {310 ohm load, 0.3 V swing at 0.96 mA} 160 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 300 0 0 {name=RLN0 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 270 0 0 {name=l15 lab=VCC}
C {lab_pin.sym} 460 330 0 0 {name=l16 lab=ph0n}
T {310 ohm load, 0.3 V swing at 0.96 mA} 420 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 300 0 0 {name=QS0A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 270 0 1 {name=l17 lab=ph0n}
C {lab_pin.sym} 700 300 0 0 {name=l18 lab=ph3n}
C {lab_pin.sym} 740 330 0 1 {name=l19 lab=es0}
C {lab_pin.sym} 740 300 0 1 {name=l20 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 680 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 300 0 0 {name=QS0B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 270 0 1 {name=l21 lab=ph0p}
C {lab_pin.sym} 960 300 0 0 {name=l22 lab=ph3p}
C {lab_pin.sym} 1000 330 0 1 {name=l23 lab=es0}
C {lab_pin.sym} 1000 300 0 1 {name=l24 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 940 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 300 0 0 {name=QC0A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 270 0 1 {name=l25 lab=ph0n}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=ph0p}
C {lab_pin.sym} 1260 330 0 1 {name=l27 lab=ec0}
C {lab_pin.sym} 1260 300 0 1 {name=l28 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=QC0B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=ph0p}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=ph0n}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=ec0}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 300 0 0 {name=CWP0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 270 0 0 {name=l33 lab=ph0p}
C {lab_pin.sym} 1760 330 0 0 {name=l34 lab=GND}
T {estimated wire load} 1720 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 300 0 0 {name=CWN0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l35 lab=ph0n}
C {lab_pin.sym} 2020 330 0 0 {name=l36 lab=GND}
T {estimated wire load} 1980 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RLP1 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l37 lab=VCC}
C {lab_pin.sym} 200 530 0 0 {name=l38 lab=ph1p}
T {310 ohm load, 0.3 V swing at 0.96 mA} 160 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 500 0 0 {name=RLN1 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 470 0 0 {name=l39 lab=VCC}
C {lab_pin.sym} 460 530 0 0 {name=l40 lab=ph1n}
T {310 ohm load, 0.3 V swing at 0.96 mA} 420 545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 500 0 0 {name=QS1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 470 0 1 {name=l41 lab=ph1n}
C {lab_pin.sym} 700 500 0 0 {name=l42 lab=ph0p}
C {lab_pin.sym} 740 530 0 1 {name=l43 lab=es1}
C {lab_pin.sym} 740 500 0 1 {name=l44 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 680 545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 500 0 0 {name=QS1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 470 0 1 {name=l45 lab=ph1p}
C {lab_pin.sym} 960 500 0 0 {name=l46 lab=ph0n}
C {lab_pin.sym} 1000 530 0 1 {name=l47 lab=es1}
C {lab_pin.sym} 1000 500 0 1 {name=l48 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 500 0 0 {name=QC1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 470 0 1 {name=l49 lab=ph1n}
C {lab_pin.sym} 1220 500 0 0 {name=l50 lab=ph1p}
C {lab_pin.sym} 1260 530 0 1 {name=l51 lab=ec1}
C {lab_pin.sym} 1260 500 0 1 {name=l52 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 500 0 0 {name=QC1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 470 0 1 {name=l53 lab=ph1p}
C {lab_pin.sym} 1480 500 0 0 {name=l54 lab=ph1n}
C {lab_pin.sym} 1520 530 0 1 {name=l55 lab=ec1}
C {lab_pin.sym} 1520 500 0 1 {name=l56 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 500 0 0 {name=CWP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 470 0 0 {name=l57 lab=ph1p}
C {lab_pin.sym} 1760 530 0 0 {name=l58 lab=GND}
T {estimated wire load} 1720 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 500 0 0 {name=CWN1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l59 lab=ph1n}
C {lab_pin.sym} 2020 530 0 0 {name=l60 lab=GND}
T {estimated wire load} 1980 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RLP2 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l85 lab=VCC}
C {lab_pin.sym} 200 930 0 0 {name=l86 lab=ph2p}
T {310 ohm load, 0.3 V swing at 0.96 mA} 160 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 900 0 0 {name=RLN2 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 870 0 0 {name=l87 lab=VCC}
C {lab_pin.sym} 460 930 0 0 {name=l88 lab=ph2n}
T {310 ohm load, 0.3 V swing at 0.96 mA} 420 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 900 0 0 {name=QS2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 870 0 1 {name=l89 lab=ph2n}
C {lab_pin.sym} 700 900 0 0 {name=l90 lab=ph1p}
C {lab_pin.sym} 740 930 0 1 {name=l91 lab=es2}
C {lab_pin.sym} 740 900 0 1 {name=l92 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 680 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 900 0 0 {name=QS2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 870 0 1 {name=l93 lab=ph2p}
C {lab_pin.sym} 960 900 0 0 {name=l94 lab=ph1n}
C {lab_pin.sym} 1000 930 0 1 {name=l95 lab=es2}
C {lab_pin.sym} 1000 900 0 1 {name=l96 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 940 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 900 0 0 {name=QC2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 870 0 1 {name=l97 lab=ph2n}
C {lab_pin.sym} 1220 900 0 0 {name=l98 lab=ph2p}
C {lab_pin.sym} 1260 930 0 1 {name=l99 lab=ec2}
C {lab_pin.sym} 1260 900 0 1 {name=l100 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1200 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 900 0 0 {name=QC2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 870 0 1 {name=l101 lab=ph2p}
C {lab_pin.sym} 1480 900 0 0 {name=l102 lab=ph2n}
C {lab_pin.sym} 1520 930 0 1 {name=l103 lab=ec2}
C {lab_pin.sym} 1520 900 0 1 {name=l104 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1460 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 900 0 0 {name=CWP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 870 0 0 {name=l105 lab=ph2p}
C {lab_pin.sym} 1760 930 0 0 {name=l106 lab=GND}
T {estimated wire load} 1720 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 900 0 0 {name=CWN2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l107 lab=ph2n}
C {lab_pin.sym} 2020 930 0 0 {name=l108 lab=GND}
T {estimated wire load} 1980 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=RLP3 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l133 lab=VCC}
C {lab_pin.sym} 200 1330 0 0 {name=l134 lab=ph3p}
T {310 ohm load, 0.3 V swing at 0.96 mA} 160 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 1300 0 0 {name=RLN3 w=1e-6 l=0.93e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1270 0 0 {name=l135 lab=VCC}
C {lab_pin.sym} 460 1330 0 0 {name=l136 lab=ph3n}
T {310 ohm load, 0.3 V swing at 0.96 mA} 420 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1300 0 0 {name=QS3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1270 0 1 {name=l137 lab=ph3n}
C {lab_pin.sym} 700 1300 0 0 {name=l138 lab=ph2p}
C {lab_pin.sym} 740 1330 0 1 {name=l139 lab=es3}
C {lab_pin.sym} 740 1300 0 1 {name=l140 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 680 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 1300 0 0 {name=QS3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 1270 0 1 {name=l141 lab=ph3p}
C {lab_pin.sym} 960 1300 0 0 {name=l142 lab=ph2n}
C {lab_pin.sym} 1000 1330 0 1 {name=l143 lab=es3}
C {lab_pin.sym} 1000 1300 0 1 {name=l144 lab=GND}
T {signal pair, one emitter near peak fT at 0.7 mA} 940 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 1300 0 0 {name=QC3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 1270 0 1 {name=l145 lab=ph3n}
C {lab_pin.sym} 1220 1300 0 0 {name=l146 lab=ph3p}
C {lab_pin.sym} 1260 1330 0 1 {name=l147 lab=ec3}
C {lab_pin.sym} 1260 1300 0 1 {name=l148 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1200 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1300 0 0 {name=QC3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1270 0 1 {name=l149 lab=ph3p}
C {lab_pin.sym} 1480 1300 0 0 {name=l150 lab=ph3n}
C {lab_pin.sym} 1520 1330 0 1 {name=l151 lab=ec3}
C {lab_pin.sym} 1520 1300 0 1 {name=l152 lab=GND}
T {cross-coupled pair, same size as the signal pair} 1460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 1300 0 0 {name=CWP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 1270 0 0 {name=l153 lab=ph3p}
C {lab_pin.sym} 1760 1330 0 0 {name=l154 lab=GND}
T {estimated wire load} 1720 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 1300 0 0 {name=CWN3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l155 lab=ph3n}
C {lab_pin.sym} 2020 1330 0 0 {name=l156 lab=GND}
T {estimated wire load} 1980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3500 0 0 {name=CB0P0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3470 0 0 {name=l481 lab=ph0p}
C {lab_pin.sym} 200 3530 0 0 {name=l482 lab=x0p0}
T {band bit 0, 1 unit caps} 160 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3500 0 0 {name=MB0P0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3470 0 1 {name=l483 lab=x0p0}
C {lab_pin.sym} 440 3500 0 0 {name=l484 lab=b0}
C {lab_pin.sym} 480 3530 0 1 {name=l485 lab=GND}
C {lab_pin.sym} 480 3500 0 1 {name=l486 lab=GND}
T {band switch, width scaled with its cap} 420 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 3500 0 0 {name=CB0P1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 720 3470 0 0 {name=l487 lab=ph0p}
C {lab_pin.sym} 720 3530 0 0 {name=l488 lab=x0p1}
T {band bit 1, 2 unit caps} 680 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 3500 0 0 {name=MB0P1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 3470 0 1 {name=l489 lab=x0p1}
C {lab_pin.sym} 960 3500 0 0 {name=l490 lab=b1}
C {lab_pin.sym} 1000 3530 0 1 {name=l491 lab=GND}
C {lab_pin.sym} 1000 3500 0 1 {name=l492 lab=GND}
T {band switch, width scaled with its cap} 940 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 3500 0 0 {name=CB0P2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1240 3470 0 0 {name=l493 lab=ph0p}
C {lab_pin.sym} 1240 3530 0 0 {name=l494 lab=x0p2}
T {band bit 2, 4 unit caps} 1200 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3500 0 0 {name=MB0P2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3470 0 1 {name=l495 lab=x0p2}
C {lab_pin.sym} 1480 3500 0 0 {name=l496 lab=b2}
C {lab_pin.sym} 1520 3530 0 1 {name=l497 lab=GND}
C {lab_pin.sym} 1520 3500 0 1 {name=l498 lab=GND}
T {band switch, width scaled with its cap} 1460 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 3500 0 0 {name=CB0P3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1760 3470 0 0 {name=l499 lab=ph0p}
C {lab_pin.sym} 1760 3530 0 0 {name=l500 lab=x0p3}
T {band bit 3, 8 unit caps} 1720 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 3500 0 0 {name=MB0P3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 3470 0 1 {name=l501 lab=x0p3}
C {lab_pin.sym} 2000 3500 0 0 {name=l502 lab=b3}
C {lab_pin.sym} 2040 3530 0 1 {name=l503 lab=GND}
C {lab_pin.sym} 2040 3500 0 1 {name=l504 lab=GND}
T {band switch, width scaled with its cap} 1980 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 3500 0 0 {name=CB0P4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2280 3470 0 0 {name=l505 lab=ph0p}
C {lab_pin.sym} 2280 3530 0 0 {name=l506 lab=x0p4}
T {band bit 4, 16 unit caps} 2240 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 3500 0 0 {name=MB0P4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 3470 0 1 {name=l507 lab=x0p4}
C {lab_pin.sym} 2520 3500 0 0 {name=l508 lab=b4}
C {lab_pin.sym} 2560 3530 0 1 {name=l509 lab=GND}
C {lab_pin.sym} 2560 3500 0 1 {name=l510 lab=GND}
T {band switch, width scaled with its cap} 2500 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3500 0 0 {name=CF0P model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 3470 0 0 {name=l511 lab=ph0p}
C {lab_pin.sym} 2800 3530 0 0 {name=l512 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2760 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3060 3500 0 0 {name=CB0N0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 3470 0 0 {name=l513 lab=ph0n}
C {lab_pin.sym} 3060 3530 0 0 {name=l514 lab=x0n0}
T {band bit 0, 1 unit caps} 3020 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3700 0 0 {name=MB0N0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3670 0 1 {name=l515 lab=x0n0}
C {lab_pin.sym} 180 3700 0 0 {name=l516 lab=b0}
C {lab_pin.sym} 220 3730 0 1 {name=l517 lab=GND}
C {lab_pin.sym} 220 3700 0 1 {name=l518 lab=GND}
T {band switch, width scaled with its cap} 160 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 3700 0 0 {name=CB0N1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 460 3670 0 0 {name=l519 lab=ph0n}
C {lab_pin.sym} 460 3730 0 0 {name=l520 lab=x0n1}
T {band bit 1, 2 unit caps} 420 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3700 0 0 {name=MB0N1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3670 0 1 {name=l521 lab=x0n1}
C {lab_pin.sym} 700 3700 0 0 {name=l522 lab=b1}
C {lab_pin.sym} 740 3730 0 1 {name=l523 lab=GND}
C {lab_pin.sym} 740 3700 0 1 {name=l524 lab=GND}
T {band switch, width scaled with its cap} 680 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 3700 0 0 {name=CB0N2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 980 3670 0 0 {name=l525 lab=ph0n}
C {lab_pin.sym} 980 3730 0 0 {name=l526 lab=x0n2}
T {band bit 2, 4 unit caps} 940 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 3700 0 0 {name=MB0N2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3670 0 1 {name=l527 lab=x0n2}
C {lab_pin.sym} 1220 3700 0 0 {name=l528 lab=b2}
C {lab_pin.sym} 1260 3730 0 1 {name=l529 lab=GND}
C {lab_pin.sym} 1260 3700 0 1 {name=l530 lab=GND}
T {band switch, width scaled with its cap} 1200 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3700 0 0 {name=CB0N3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 3670 0 0 {name=l531 lab=ph0n}
C {lab_pin.sym} 1500 3730 0 0 {name=l532 lab=x0n3}
T {band bit 3, 8 unit caps} 1460 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 3700 0 0 {name=MB0N3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3670 0 1 {name=l533 lab=x0n3}
C {lab_pin.sym} 1740 3700 0 0 {name=l534 lab=b3}
C {lab_pin.sym} 1780 3730 0 1 {name=l535 lab=GND}
C {lab_pin.sym} 1780 3700 0 1 {name=l536 lab=GND}
T {band switch, width scaled with its cap} 1720 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 3700 0 0 {name=CB0N4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2020 3670 0 0 {name=l537 lab=ph0n}
C {lab_pin.sym} 2020 3730 0 0 {name=l538 lab=x0n4}
T {band bit 4, 16 unit caps} 1980 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 3700 0 0 {name=MB0N4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 3670 0 1 {name=l539 lab=x0n4}
C {lab_pin.sym} 2260 3700 0 0 {name=l540 lab=b4}
C {lab_pin.sym} 2300 3730 0 1 {name=l541 lab=GND}
C {lab_pin.sym} 2300 3700 0 1 {name=l542 lab=GND}
T {band switch, width scaled with its cap} 2240 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2540 3700 0 0 {name=CF0N model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 3670 0 0 {name=l543 lab=ph0n}
C {lab_pin.sym} 2540 3730 0 0 {name=l544 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2500 3745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3900 0 0 {name=CB1P0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3870 0 0 {name=l545 lab=ph1p}
C {lab_pin.sym} 200 3930 0 0 {name=l546 lab=x1p0}
T {band bit 0, 1 unit caps} 160 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 3900 0 0 {name=MB1P0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3870 0 1 {name=l547 lab=x1p0}
C {lab_pin.sym} 440 3900 0 0 {name=l548 lab=b0}
C {lab_pin.sym} 480 3930 0 1 {name=l549 lab=GND}
C {lab_pin.sym} 480 3900 0 1 {name=l550 lab=GND}
T {band switch, width scaled with its cap} 420 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 3900 0 0 {name=CB1P1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 720 3870 0 0 {name=l551 lab=ph1p}
C {lab_pin.sym} 720 3930 0 0 {name=l552 lab=x1p1}
T {band bit 1, 2 unit caps} 680 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 3900 0 0 {name=MB1P1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 3870 0 1 {name=l553 lab=x1p1}
C {lab_pin.sym} 960 3900 0 0 {name=l554 lab=b1}
C {lab_pin.sym} 1000 3930 0 1 {name=l555 lab=GND}
C {lab_pin.sym} 1000 3900 0 1 {name=l556 lab=GND}
T {band switch, width scaled with its cap} 940 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 3900 0 0 {name=CB1P2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1240 3870 0 0 {name=l557 lab=ph1p}
C {lab_pin.sym} 1240 3930 0 0 {name=l558 lab=x1p2}
T {band bit 2, 4 unit caps} 1200 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3900 0 0 {name=MB1P2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3870 0 1 {name=l559 lab=x1p2}
C {lab_pin.sym} 1480 3900 0 0 {name=l560 lab=b2}
C {lab_pin.sym} 1520 3930 0 1 {name=l561 lab=GND}
C {lab_pin.sym} 1520 3900 0 1 {name=l562 lab=GND}
T {band switch, width scaled with its cap} 1460 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 3900 0 0 {name=CB1P3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1760 3870 0 0 {name=l563 lab=ph1p}
C {lab_pin.sym} 1760 3930 0 0 {name=l564 lab=x1p3}
T {band bit 3, 8 unit caps} 1720 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 3900 0 0 {name=MB1P3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 3870 0 1 {name=l565 lab=x1p3}
C {lab_pin.sym} 2000 3900 0 0 {name=l566 lab=b3}
C {lab_pin.sym} 2040 3930 0 1 {name=l567 lab=GND}
C {lab_pin.sym} 2040 3900 0 1 {name=l568 lab=GND}
T {band switch, width scaled with its cap} 1980 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 3900 0 0 {name=CB1P4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2280 3870 0 0 {name=l569 lab=ph1p}
C {lab_pin.sym} 2280 3930 0 0 {name=l570 lab=x1p4}
T {band bit 4, 16 unit caps} 2240 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 3900 0 0 {name=MB1P4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 3870 0 1 {name=l571 lab=x1p4}
C {lab_pin.sym} 2520 3900 0 0 {name=l572 lab=b4}
C {lab_pin.sym} 2560 3930 0 1 {name=l573 lab=GND}
C {lab_pin.sym} 2560 3900 0 1 {name=l574 lab=GND}
T {band switch, width scaled with its cap} 2500 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3900 0 0 {name=CF1P model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 3870 0 0 {name=l575 lab=ph1p}
C {lab_pin.sym} 2800 3930 0 0 {name=l576 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2760 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3060 3900 0 0 {name=CB1N0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 3870 0 0 {name=l577 lab=ph1n}
C {lab_pin.sym} 3060 3930 0 0 {name=l578 lab=x1n0}
T {band bit 0, 1 unit caps} 3020 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4100 0 0 {name=MB1N0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4070 0 1 {name=l579 lab=x1n0}
C {lab_pin.sym} 180 4100 0 0 {name=l580 lab=b0}
C {lab_pin.sym} 220 4130 0 1 {name=l581 lab=GND}
C {lab_pin.sym} 220 4100 0 1 {name=l582 lab=GND}
T {band switch, width scaled with its cap} 160 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 4100 0 0 {name=CB1N1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 460 4070 0 0 {name=l583 lab=ph1n}
C {lab_pin.sym} 460 4130 0 0 {name=l584 lab=x1n1}
T {band bit 1, 2 unit caps} 420 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 4100 0 0 {name=MB1N1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4070 0 1 {name=l585 lab=x1n1}
C {lab_pin.sym} 700 4100 0 0 {name=l586 lab=b1}
C {lab_pin.sym} 740 4130 0 1 {name=l587 lab=GND}
C {lab_pin.sym} 740 4100 0 1 {name=l588 lab=GND}
T {band switch, width scaled with its cap} 680 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 4100 0 0 {name=CB1N2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 980 4070 0 0 {name=l589 lab=ph1n}
C {lab_pin.sym} 980 4130 0 0 {name=l590 lab=x1n2}
T {band bit 2, 4 unit caps} 940 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 4100 0 0 {name=MB1N2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4070 0 1 {name=l591 lab=x1n2}
C {lab_pin.sym} 1220 4100 0 0 {name=l592 lab=b2}
C {lab_pin.sym} 1260 4130 0 1 {name=l593 lab=GND}
C {lab_pin.sym} 1260 4100 0 1 {name=l594 lab=GND}
T {band switch, width scaled with its cap} 1200 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 4100 0 0 {name=CB1N3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 4070 0 0 {name=l595 lab=ph1n}
C {lab_pin.sym} 1500 4130 0 0 {name=l596 lab=x1n3}
T {band bit 3, 8 unit caps} 1460 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4100 0 0 {name=MB1N3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4070 0 1 {name=l597 lab=x1n3}
C {lab_pin.sym} 1740 4100 0 0 {name=l598 lab=b3}
C {lab_pin.sym} 1780 4130 0 1 {name=l599 lab=GND}
C {lab_pin.sym} 1780 4100 0 1 {name=l600 lab=GND}
T {band switch, width scaled with its cap} 1720 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 4100 0 0 {name=CB1N4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2020 4070 0 0 {name=l601 lab=ph1n}
C {lab_pin.sym} 2020 4130 0 0 {name=l602 lab=x1n4}
T {band bit 4, 16 unit caps} 1980 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 4100 0 0 {name=MB1N4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 4070 0 1 {name=l603 lab=x1n4}
C {lab_pin.sym} 2260 4100 0 0 {name=l604 lab=b4}
C {lab_pin.sym} 2300 4130 0 1 {name=l605 lab=GND}
C {lab_pin.sym} 2300 4100 0 1 {name=l606 lab=GND}
T {band switch, width scaled with its cap} 2240 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2540 4100 0 0 {name=CF1N model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 4070 0 0 {name=l607 lab=ph1n}
C {lab_pin.sym} 2540 4130 0 0 {name=l608 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2500 4145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4300 0 0 {name=CB2P0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4270 0 0 {name=l609 lab=ph2p}
C {lab_pin.sym} 200 4330 0 0 {name=l610 lab=x2p0}
T {band bit 0, 1 unit caps} 160 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 4300 0 0 {name=MB2P0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4270 0 1 {name=l611 lab=x2p0}
C {lab_pin.sym} 440 4300 0 0 {name=l612 lab=b0}
C {lab_pin.sym} 480 4330 0 1 {name=l613 lab=GND}
C {lab_pin.sym} 480 4300 0 1 {name=l614 lab=GND}
T {band switch, width scaled with its cap} 420 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 4300 0 0 {name=CB2P1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 720 4270 0 0 {name=l615 lab=ph2p}
C {lab_pin.sym} 720 4330 0 0 {name=l616 lab=x2p1}
T {band bit 1, 2 unit caps} 680 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 4300 0 0 {name=MB2P1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 4270 0 1 {name=l617 lab=x2p1}
C {lab_pin.sym} 960 4300 0 0 {name=l618 lab=b1}
C {lab_pin.sym} 1000 4330 0 1 {name=l619 lab=GND}
C {lab_pin.sym} 1000 4300 0 1 {name=l620 lab=GND}
T {band switch, width scaled with its cap} 940 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 4300 0 0 {name=CB2P2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1240 4270 0 0 {name=l621 lab=ph2p}
C {lab_pin.sym} 1240 4330 0 0 {name=l622 lab=x2p2}
T {band bit 2, 4 unit caps} 1200 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4300 0 0 {name=MB2P2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4270 0 1 {name=l623 lab=x2p2}
C {lab_pin.sym} 1480 4300 0 0 {name=l624 lab=b2}
C {lab_pin.sym} 1520 4330 0 1 {name=l625 lab=GND}
C {lab_pin.sym} 1520 4300 0 1 {name=l626 lab=GND}
T {band switch, width scaled with its cap} 1460 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 4300 0 0 {name=CB2P3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1760 4270 0 0 {name=l627 lab=ph2p}
C {lab_pin.sym} 1760 4330 0 0 {name=l628 lab=x2p3}
T {band bit 3, 8 unit caps} 1720 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 4300 0 0 {name=MB2P3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 4270 0 1 {name=l629 lab=x2p3}
C {lab_pin.sym} 2000 4300 0 0 {name=l630 lab=b3}
C {lab_pin.sym} 2040 4330 0 1 {name=l631 lab=GND}
C {lab_pin.sym} 2040 4300 0 1 {name=l632 lab=GND}
T {band switch, width scaled with its cap} 1980 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 4300 0 0 {name=CB2P4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2280 4270 0 0 {name=l633 lab=ph2p}
C {lab_pin.sym} 2280 4330 0 0 {name=l634 lab=x2p4}
T {band bit 4, 16 unit caps} 2240 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 4300 0 0 {name=MB2P4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 4270 0 1 {name=l635 lab=x2p4}
C {lab_pin.sym} 2520 4300 0 0 {name=l636 lab=b4}
C {lab_pin.sym} 2560 4330 0 1 {name=l637 lab=GND}
C {lab_pin.sym} 2560 4300 0 1 {name=l638 lab=GND}
T {band switch, width scaled with its cap} 2500 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 4300 0 0 {name=CF2P model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 4270 0 0 {name=l639 lab=ph2p}
C {lab_pin.sym} 2800 4330 0 0 {name=l640 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2760 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3060 4300 0 0 {name=CB2N0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 4270 0 0 {name=l641 lab=ph2n}
C {lab_pin.sym} 3060 4330 0 0 {name=l642 lab=x2n0}
T {band bit 0, 1 unit caps} 3020 4345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4500 0 0 {name=MB2N0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4470 0 1 {name=l643 lab=x2n0}
C {lab_pin.sym} 180 4500 0 0 {name=l644 lab=b0}
C {lab_pin.sym} 220 4530 0 1 {name=l645 lab=GND}
C {lab_pin.sym} 220 4500 0 1 {name=l646 lab=GND}
T {band switch, width scaled with its cap} 160 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 4500 0 0 {name=CB2N1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 460 4470 0 0 {name=l647 lab=ph2n}
C {lab_pin.sym} 460 4530 0 0 {name=l648 lab=x2n1}
T {band bit 1, 2 unit caps} 420 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 4500 0 0 {name=MB2N1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4470 0 1 {name=l649 lab=x2n1}
C {lab_pin.sym} 700 4500 0 0 {name=l650 lab=b1}
C {lab_pin.sym} 740 4530 0 1 {name=l651 lab=GND}
C {lab_pin.sym} 740 4500 0 1 {name=l652 lab=GND}
T {band switch, width scaled with its cap} 680 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 4500 0 0 {name=CB2N2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 980 4470 0 0 {name=l653 lab=ph2n}
C {lab_pin.sym} 980 4530 0 0 {name=l654 lab=x2n2}
T {band bit 2, 4 unit caps} 940 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 4500 0 0 {name=MB2N2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4470 0 1 {name=l655 lab=x2n2}
C {lab_pin.sym} 1220 4500 0 0 {name=l656 lab=b2}
C {lab_pin.sym} 1260 4530 0 1 {name=l657 lab=GND}
C {lab_pin.sym} 1260 4500 0 1 {name=l658 lab=GND}
T {band switch, width scaled with its cap} 1200 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 4500 0 0 {name=CB2N3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 4470 0 0 {name=l659 lab=ph2n}
C {lab_pin.sym} 1500 4530 0 0 {name=l660 lab=x2n3}
T {band bit 3, 8 unit caps} 1460 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4500 0 0 {name=MB2N3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4470 0 1 {name=l661 lab=x2n3}
C {lab_pin.sym} 1740 4500 0 0 {name=l662 lab=b3}
C {lab_pin.sym} 1780 4530 0 1 {name=l663 lab=GND}
C {lab_pin.sym} 1780 4500 0 1 {name=l664 lab=GND}
T {band switch, width scaled with its cap} 1720 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 4500 0 0 {name=CB2N4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2020 4470 0 0 {name=l665 lab=ph2n}
C {lab_pin.sym} 2020 4530 0 0 {name=l666 lab=x2n4}
T {band bit 4, 16 unit caps} 1980 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 4500 0 0 {name=MB2N4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 4470 0 1 {name=l667 lab=x2n4}
C {lab_pin.sym} 2260 4500 0 0 {name=l668 lab=b4}
C {lab_pin.sym} 2300 4530 0 1 {name=l669 lab=GND}
C {lab_pin.sym} 2300 4500 0 1 {name=l670 lab=GND}
T {band switch, width scaled with its cap} 2240 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2540 4500 0 0 {name=CF2N model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 4470 0 0 {name=l671 lab=ph2n}
C {lab_pin.sym} 2540 4530 0 0 {name=l672 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2500 4545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4700 0 0 {name=CB3P0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4670 0 0 {name=l673 lab=ph3p}
C {lab_pin.sym} 200 4730 0 0 {name=l674 lab=x3p0}
T {band bit 0, 1 unit caps} 160 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 4700 0 0 {name=MB3P0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4670 0 1 {name=l675 lab=x3p0}
C {lab_pin.sym} 440 4700 0 0 {name=l676 lab=b0}
C {lab_pin.sym} 480 4730 0 1 {name=l677 lab=GND}
C {lab_pin.sym} 480 4700 0 1 {name=l678 lab=GND}
T {band switch, width scaled with its cap} 420 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 4700 0 0 {name=CB3P1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 720 4670 0 0 {name=l679 lab=ph3p}
C {lab_pin.sym} 720 4730 0 0 {name=l680 lab=x3p1}
T {band bit 1, 2 unit caps} 680 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 4700 0 0 {name=MB3P1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 4670 0 1 {name=l681 lab=x3p1}
C {lab_pin.sym} 960 4700 0 0 {name=l682 lab=b1}
C {lab_pin.sym} 1000 4730 0 1 {name=l683 lab=GND}
C {lab_pin.sym} 1000 4700 0 1 {name=l684 lab=GND}
T {band switch, width scaled with its cap} 940 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 4700 0 0 {name=CB3P2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1240 4670 0 0 {name=l685 lab=ph3p}
C {lab_pin.sym} 1240 4730 0 0 {name=l686 lab=x3p2}
T {band bit 2, 4 unit caps} 1200 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4700 0 0 {name=MB3P2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4670 0 1 {name=l687 lab=x3p2}
C {lab_pin.sym} 1480 4700 0 0 {name=l688 lab=b2}
C {lab_pin.sym} 1520 4730 0 1 {name=l689 lab=GND}
C {lab_pin.sym} 1520 4700 0 1 {name=l690 lab=GND}
T {band switch, width scaled with its cap} 1460 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 4700 0 0 {name=CB3P3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1760 4670 0 0 {name=l691 lab=ph3p}
C {lab_pin.sym} 1760 4730 0 0 {name=l692 lab=x3p3}
T {band bit 3, 8 unit caps} 1720 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 4700 0 0 {name=MB3P3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 4670 0 1 {name=l693 lab=x3p3}
C {lab_pin.sym} 2000 4700 0 0 {name=l694 lab=b3}
C {lab_pin.sym} 2040 4730 0 1 {name=l695 lab=GND}
C {lab_pin.sym} 2040 4700 0 1 {name=l696 lab=GND}
T {band switch, width scaled with its cap} 1980 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 4700 0 0 {name=CB3P4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2280 4670 0 0 {name=l697 lab=ph3p}
C {lab_pin.sym} 2280 4730 0 0 {name=l698 lab=x3p4}
T {band bit 4, 16 unit caps} 2240 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 4700 0 0 {name=MB3P4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 4670 0 1 {name=l699 lab=x3p4}
C {lab_pin.sym} 2520 4700 0 0 {name=l700 lab=b4}
C {lab_pin.sym} 2560 4730 0 1 {name=l701 lab=GND}
C {lab_pin.sym} 2560 4700 0 1 {name=l702 lab=GND}
T {band switch, width scaled with its cap} 2500 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 4700 0 0 {name=CF3P model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 4670 0 0 {name=l703 lab=ph3p}
C {lab_pin.sym} 2800 4730 0 0 {name=l704 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2760 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3060 4700 0 0 {name=CB3N0 model=cap_cmim w=1.74e-6 l=1.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 4670 0 0 {name=l705 lab=ph3n}
C {lab_pin.sym} 3060 4730 0 0 {name=l706 lab=x3n0}
T {band bit 0, 1 unit caps} 3020 4745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 4900 0 0 {name=MB3N0 l=0.45e-6 w=0.82e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4870 0 1 {name=l707 lab=x3n0}
C {lab_pin.sym} 180 4900 0 0 {name=l708 lab=b0}
C {lab_pin.sym} 220 4930 0 1 {name=l709 lab=GND}
C {lab_pin.sym} 220 4900 0 1 {name=l710 lab=GND}
T {band switch, width scaled with its cap} 160 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 4900 0 0 {name=CB3N1 model=cap_cmim w=1.74e-6 l=1.74e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 460 4870 0 0 {name=l711 lab=ph3n}
C {lab_pin.sym} 460 4930 0 0 {name=l712 lab=x3n1}
T {band bit 1, 2 unit caps} 420 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 4900 0 0 {name=MB3N1 l=0.45e-6 w=0.82e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4870 0 1 {name=l713 lab=x3n1}
C {lab_pin.sym} 700 4900 0 0 {name=l714 lab=b1}
C {lab_pin.sym} 740 4930 0 1 {name=l715 lab=GND}
C {lab_pin.sym} 740 4900 0 1 {name=l716 lab=GND}
T {band switch, width scaled with its cap} 680 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 4900 0 0 {name=CB3N2 model=cap_cmim w=1.74e-6 l=1.74e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 980 4870 0 0 {name=l717 lab=ph3n}
C {lab_pin.sym} 980 4930 0 0 {name=l718 lab=x3n2}
T {band bit 2, 4 unit caps} 940 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 4900 0 0 {name=MB3N2 l=0.45e-6 w=0.82e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4870 0 1 {name=l719 lab=x3n2}
C {lab_pin.sym} 1220 4900 0 0 {name=l720 lab=b2}
C {lab_pin.sym} 1260 4930 0 1 {name=l721 lab=GND}
C {lab_pin.sym} 1260 4900 0 1 {name=l722 lab=GND}
T {band switch, width scaled with its cap} 1200 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 4900 0 0 {name=CB3N3 model=cap_cmim w=1.74e-6 l=1.74e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 4870 0 0 {name=l723 lab=ph3n}
C {lab_pin.sym} 1500 4930 0 0 {name=l724 lab=x3n3}
T {band bit 3, 8 unit caps} 1460 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4900 0 0 {name=MB3N3 l=0.45e-6 w=0.82e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4870 0 1 {name=l725 lab=x3n3}
C {lab_pin.sym} 1740 4900 0 0 {name=l726 lab=b3}
C {lab_pin.sym} 1780 4930 0 1 {name=l727 lab=GND}
C {lab_pin.sym} 1780 4900 0 1 {name=l728 lab=GND}
T {band switch, width scaled with its cap} 1720 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 4900 0 0 {name=CB3N4 model=cap_cmim w=1.74e-6 l=1.74e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2020 4870 0 0 {name=l729 lab=ph3n}
C {lab_pin.sym} 2020 4930 0 0 {name=l730 lab=x3n4}
T {band bit 4, 16 unit caps} 1980 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 4900 0 0 {name=MB3N4 l=0.45e-6 w=0.82e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 4870 0 1 {name=l731 lab=x3n4}
C {lab_pin.sym} 2260 4900 0 0 {name=l732 lab=b4}
C {lab_pin.sym} 2300 4930 0 1 {name=l733 lab=GND}
C {lab_pin.sym} 2300 4900 0 1 {name=l734 lab=GND}
T {band switch, width scaled with its cap} 2240 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2540 4900 0 0 {name=CF3N model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 4870 0 0 {name=l735 lab=ph3n}
C {lab_pin.sym} 2540 4930 0 0 {name=l736 lab=GND}
T {fixed load, sets the fastest band near 5 GHz} 2500 4945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 5230 0 0 {name=MRS l=0.5e-6 w=2e-6 ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5200 0 1 {name=l737 lab=isig}
C {lab_pin.sym} 180 5230 0 0 {name=l738 lab=isig}
C {lab_pin.sym} 220 5260 0 1 {name=l739 lab=GND}
C {lab_pin.sym} 220 5230 0 1 {name=l740 lab=GND}
T {isig diode, 7 units against 46 per tail} 160 5275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 5230 0 0 {name=MRC l=0.5e-6 w=1e-6 ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 5200 0 1 {name=l741 lab=icc}
C {lab_pin.sym} 440 5230 0 0 {name=l742 lab=icc}
C {lab_pin.sym} 480 5260 0 1 {name=l743 lab=GND}
C {lab_pin.sym} 480 5230 0 1 {name=l744 lab=GND}
T {icc diode, 7 narrow units against 48 per tail} 420 5275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 5430 0 0 {name=MTS1 l=0.5e-6 w=2e-6 ng=1 m=46 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5400 0 1 {name=l745 lab=es1}
C {lab_pin.sym} 180 5430 0 0 {name=l746 lab=isig}
C {lab_pin.sym} 220 5460 0 1 {name=l747 lab=GND}
C {lab_pin.sym} 220 5430 0 1 {name=l748 lab=GND}
T {46 units, 0.65 mA at mid VCTRL} 160 5475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 5430 0 0 {name=MTC1 l=0.5e-6 w=1e-6 ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 5400 0 1 {name=l749 lab=ec1}
C {lab_pin.sym} 440 5430 0 0 {name=l750 lab=icc}
C {lab_pin.sym} 480 5460 0 1 {name=l751 lab=GND}
C {lab_pin.sym} 480 5430 0 1 {name=l752 lab=GND}
T {48 narrow units, light tail node for the cross-coupled pair} 420 5475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 5430 0 0 {name=MTS2 l=0.5e-6 w=2e-6 ng=1 m=46 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 5400 0 1 {name=l753 lab=es2}
C {lab_pin.sym} 700 5430 0 0 {name=l754 lab=isig}
C {lab_pin.sym} 740 5460 0 1 {name=l755 lab=GND}
C {lab_pin.sym} 740 5430 0 1 {name=l756 lab=GND}
T {46 units, 0.65 mA at mid VCTRL} 680 5475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 5430 0 0 {name=MTC2 l=0.5e-6 w=1e-6 ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 5400 0 1 {name=l757 lab=ec2}
C {lab_pin.sym} 960 5430 0 0 {name=l758 lab=icc}
C {lab_pin.sym} 1000 5460 0 1 {name=l759 lab=GND}
C {lab_pin.sym} 1000 5430 0 1 {name=l760 lab=GND}
T {48 narrow units, light tail node for the cross-coupled pair} 940 5475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 5430 0 0 {name=MTS3 l=0.5e-6 w=2e-6 ng=1 m=46 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 5400 0 1 {name=l761 lab=es3}
C {lab_pin.sym} 1220 5430 0 0 {name=l762 lab=isig}
C {lab_pin.sym} 1260 5460 0 1 {name=l763 lab=GND}
C {lab_pin.sym} 1260 5430 0 1 {name=l764 lab=GND}
T {46 units, 0.65 mA at mid VCTRL} 1200 5475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5430 0 0 {name=MTC3 l=0.5e-6 w=1e-6 ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5400 0 1 {name=l765 lab=ec3}
C {lab_pin.sym} 1480 5430 0 0 {name=l766 lab=icc}
C {lab_pin.sym} 1520 5460 0 1 {name=l767 lab=GND}
C {lab_pin.sym} 1520 5430 0 1 {name=l768 lab=GND}
T {48 narrow units, light tail node for the cross-coupled pair} 1460 5475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 5630 0 0 {name=MTS0 l=0.5e-6 w=2e-6 ng=1 m=46 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5600 0 1 {name=l769 lab=es0}
C {lab_pin.sym} 180 5630 0 0 {name=l770 lab=isig}
C {lab_pin.sym} 220 5660 0 1 {name=l771 lab=GND}
C {lab_pin.sym} 220 5630 0 1 {name=l772 lab=GND}
T {46 units, same tail as the other stages} 160 5675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 6230 0 0 {name=MTC0 l=0.5e-6 w=1e-6 ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 6200 0 1 {name=l821 lab=ec0}
C {lab_pin.sym} 180 6230 0 0 {name=l822 lab=icc}
C {lab_pin.sym} 220 6260 0 1 {name=l823 lab=GND}
C {lab_pin.sym} 220 6230 0 1 {name=l824 lab=GND}
T {48 narrow units, same tail as the other stages} 160 6275 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 2300 0 0 {name=QKB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2270 0 1 {name=l901 lab=ph0p}
C {lab_pin.sym} 180 2300 0 0 {name=l902 lab=vcas}
C {lab_pin.sym} 220 2300 0 1 {name=l903 lab=GND}
T {idle twin of QKA, same collector load on ph0p} 160 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 2400 0 0 {name=QIC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 2400 0 0 {name=l904 lab=GND}
C {lab_pin.sym} 220 2430 0 1 {name=l905 lab=GND}
C {lab_pin.sym} 220 2400 0 1 {name=l906 lab=GND}
T {idle twin of QIA, held off} 160 2445 0 0 0.2 0.2 {}
N 220 2330 220 2350 {lab=}
N 220 2350 220 2370 {lab=}
C {lab_pin.sym} 220 2350 0 1 {name=l907 lab=rlcb}
C {sg13g2_pr/npn13G2.sym} 460 2300 0 0 {name=QKA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 2270 0 1 {name=l908 lab=ph0n}
C {lab_pin.sym} 440 2300 0 0 {name=l909 lab=vcas}
C {lab_pin.sym} 480 2300 0 1 {name=l910 lab=GND}
T {cascode, keeps QIA inside vce_max} 420 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 2400 0 0 {name=QIA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 2400 0 0 {name=l911 lab=rl_p}
C {lab_pin.sym} 480 2400 0 1 {name=l912 lab=GND}
T {injects into ph0n while rl_p is high} 420 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 2300 0 0 {name=QDX model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 2270 0 1 {name=l913 lab=VCC}
C {lab_pin.sym} 700 2300 0 0 {name=l914 lab=VCC}
C {lab_pin.sym} 740 2300 0 1 {name=l915 lab=GND}
T {dump diode, keeps QIB inside vce_max} 680 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 2400 0 0 {name=QIB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 2400 0 0 {name=l916 lab=rl_n}
C {lab_pin.sym} 740 2400 0 1 {name=l917 lab=GND}
T {carries the current between pulses} 680 2445 0 0 0.2 0.2 {}
N 480 2330 480 2350 {lab=}
N 480 2350 480 2370 {lab=}
C {lab_pin.sym} 480 2350 0 1 {name=l918 lab=rlc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2190 0 0 {name=MBA l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2160 0 1 {name=l919 lab=rlc}
C {lab_pin.sym} 1480 2190 0 0 {name=l920 lab=isig}
C {lab_pin.sym} 1520 2220 0 1 {name=l921 lab=GND}
C {lab_pin.sym} 1520 2190 0 1 {name=l922 lab=GND}
T {bleed, keeps QKA on between pulses} 1460 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2190 0 0 {name=MBB l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2160 0 1 {name=l923 lab=rlcb}
C {lab_pin.sym} 1740 2190 0 0 {name=l924 lab=isig}
C {lab_pin.sym} 1780 2220 0 1 {name=l925 lab=GND}
C {lab_pin.sym} 1780 2190 0 1 {name=l926 lab=GND}
T {bleed twin on the ph0p side} 1720 2235 0 0 0.2 0.2 {}
N 740 2330 740 2350 {lab=}
N 740 2350 740 2370 {lab=}
C {lab_pin.sym} 740 2350 0 1 {name=l927 lab=rlx}
N 480 2430 480 2460 {lab=}
N 740 2430 740 2460 {lab=}
N 480 2460 740 2460 {lab=}
C {lab_pin.sym} 480 2460 0 0 {name=l928 lab=erl}
C {sg13g2_pr/rppd.sym} 1000 2100 0 0 {name=RCB w=1e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2070 0 0 {name=l929 lab=VCC}
T {10 kohm, same material as the loads so the drop tracks the swing} 1020 2090 0 0 0.2 0.2 {}
N 1000 2130 1000 2145 {lab=}
N 1000 2145 1000 2160 {lab=}
C {lab_pin.sym} 1000 2145 0 1 {name=l930 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2190 0 0 {name=MUB l=0.5e-6 w=2e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2190 0 0 {name=l931 lab=isig}
C {lab_pin.sym} 1000 2220 0 1 {name=l932 lab=GND}
C {lab_pin.sym} 1000 2190 0 1 {name=l933 lab=GND}
T {2 tail units through RCB} 940 2235 0 0 0.2 0.2 {}
N 740 2460 1000 2460 {lab=}
N 1000 2460 1000 2530 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2560 0 0 {name=MQI0 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2560 0 0 {name=l934 lab=rs0}
C {lab_pin.sym} 1000 2560 0 1 {name=l935 lab=GND}
T {bit 0 switch, scaled with its unit} 940 2605 0 0 0.2 0.2 {}
N 1000 2590 1000 2630 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2660 0 0 {name=MUI0 l=0.5e-6 w=8e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2660 0 0 {name=l936 lab=isig}
C {lab_pin.sym} 1000 2690 0 1 {name=l937 lab=GND}
C {lab_pin.sym} 1000 2660 0 1 {name=l938 lab=GND}
T {34 uA unit, beta 0.20 at code 8} 940 2705 0 0 0.2 0.2 {}
N 1000 2460 1260 2460 {lab=}
N 1260 2460 1260 2530 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2560 0 0 {name=MQI1 l=0.45e-6 w=8e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2560 0 0 {name=l939 lab=rs1}
C {lab_pin.sym} 1260 2560 0 1 {name=l940 lab=GND}
T {strength bit 1 switch} 1200 2605 0 0 0.2 0.2 {}
N 1260 2590 1260 2630 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2660 0 0 {name=MUI1 l=0.5e-6 w=8e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2660 0 0 {name=l941 lab=isig}
C {lab_pin.sym} 1260 2690 0 1 {name=l942 lab=GND}
C {lab_pin.sym} 1260 2660 0 1 {name=l943 lab=GND}
T {2 units, tracks the tail} 1200 2705 0 0 0.2 0.2 {}
N 1260 2460 1520 2460 {lab=}
N 1520 2460 1520 2530 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2560 0 0 {name=MQI2 l=0.45e-6 w=8e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2560 0 0 {name=l944 lab=rs2}
C {lab_pin.sym} 1520 2560 0 1 {name=l945 lab=GND}
T {strength bit 2 switch} 1460 2605 0 0 0.2 0.2 {}
N 1520 2590 1520 2630 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2660 0 0 {name=MUI2 l=0.5e-6 w=8e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2660 0 0 {name=l946 lab=isig}
C {lab_pin.sym} 1520 2690 0 1 {name=l947 lab=GND}
C {lab_pin.sym} 1520 2660 0 1 {name=l948 lab=GND}
T {4 units, tracks the tail} 1460 2705 0 0 0.2 0.2 {}
N 1520 2460 1780 2460 {lab=}
N 1780 2460 1780 2530 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2560 0 0 {name=MQI3 l=0.45e-6 w=8e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2560 0 0 {name=l949 lab=rs3}
C {lab_pin.sym} 1780 2560 0 1 {name=l950 lab=GND}
T {strength bit 3 switch} 1720 2605 0 0 0.2 0.2 {}
N 1780 2590 1780 2630 {lab=}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2660 0 0 {name=MUI3 l=0.5e-6 w=8e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2660 0 0 {name=l951 lab=isig}
C {lab_pin.sym} 1780 2690 0 1 {name=l952 lab=GND}
C {lab_pin.sym} 1780 2660 0 1 {name=l953 lab=GND}
T {8 units, tracks the tail} 1720 2705 0 0 0.2 0.2 {}
