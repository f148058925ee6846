v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -240 0 0 {name=p0 lab=vctrl}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 -160 0 0 {name=p2 lab=isig}
C {opin.sym} -200 -120 0 0 {name=p3 lab=icc}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VCC}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN0 l=2e-6 w=4e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=GND}
T {ibias input, two units of 25 uA} 160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=MN1 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 130 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 480 100 0 1 {name=l8 lab=GND}
T {25 uA into the pmos reference} 420 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 0 {name=MPD l=1e-6 w=8e-6 ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 740 70 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 740 100 0 1 {name=l12 lab=VCC}
T {pmos reference, ten units of 2.5 uA} 680 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 100 0 0 {name=MPS l=1e-6 w=8e-6 ng=1 m=36 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 130 0 1 {name=l13 lab=isig}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1000 70 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1000 100 0 1 {name=l16 lab=VCC}
T {fixed signal-tail current, 90 uA} 940 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 100 0 0 {name=MPC l=1e-6 w=8e-6 ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=l17 lab=icc}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1260 70 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 1260 100 0 1 {name=l20 lab=VCC}
T {fixed cross-coupled current, 30 uA} 1200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPB l=1e-6 w=8e-6 ng=1 m=14 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l21 lab=vs}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1520 70 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=VCC}
T {35 uA shared by the follower and RV} 1460 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MPF l=1e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=nf}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=vs}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vs}
T {follower, wide so it stays near threshold and vs clears VCC} 160 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 300 0 0 {name=RV w=0.5e-6 l=146e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 270 0 0 {name=l29 lab=vs}
C {lab_pin.sym} 460 330 0 0 {name=l30 lab=GND}
T {75k sets the steering gain, 13 uA/V} 420 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MNF l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l31 lab=nf}
C {lab_pin.sym} 700 300 0 0 {name=l32 lab=nf}
C {lab_pin.sym} 740 330 0 1 {name=l33 lab=GND}
C {lab_pin.sym} 740 300 0 1 {name=l34 lab=GND}
T {follower current, falls as vctrl rises} 680 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 300 0 0 {name=MNF1 l=2e-6 w=2.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l35 lab=isig}
C {lab_pin.sym} 960 300 0 0 {name=l36 lab=nf}
C {lab_pin.sym} 1000 330 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 1000 300 0 1 {name=l38 lab=GND}
T {takes 1.1 times the follower current from isig, sets the fine range} 940 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 300 0 0 {name=MNF2 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l39 lab=pf}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=nf}
C {lab_pin.sym} 1260 330 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 1260 300 0 1 {name=l42 lab=GND}
T {copy for the icc side} 1200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MPF2 l=1e-6 w=8e-6 ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l43 lab=pf}
C {lab_pin.sym} 1480 300 0 0 {name=l44 lab=pf}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 1520 300 0 1 {name=l46 lab=VCC}
T {turns the copy around} 1460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 300 0 0 {name=MPF3 l=1e-6 w=8.8e-6 ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l47 lab=icc}
C {lab_pin.sym} 1740 300 0 0 {name=l48 lab=pf}
C {lab_pin.sym} 1780 270 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} 1780 300 0 1 {name=l50 lab=VCC}
T {adds 1.1 times the follower current to icc} 1720 345 0 0 0.2 0.2 {}
