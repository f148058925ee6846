v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -580 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=c1}
C {iopin.sym} -200 -540 0 0 {name=p3 lab=GND}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=2e-6 l=92.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=c1}
T {12 kOhm zero resistor, 2 um wide for matching and current noise} 230 36 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1 model=cap_cmim w=70e-6 l=71.3e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 460 30 0 0 {name=l4 lab=GND}
T {60 pF integrating capacitor in eight 70 um squares} 490 36 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=GND}
T {1.5 pF ripple capacitor} 750 36 0 0 0.2 0.2 {}
