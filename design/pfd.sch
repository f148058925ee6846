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
T {INPUT LEVEL SHIFTERS} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mrip l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=Mrin l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 30 220 90 {lab=ref_b}
N 180 0 160 0 {lab=ref}
N 180 120 160 120 {lab=ref}
N 160 0 160 120 {lab=ref}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=ref_b}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
N 220 0 240 0 {lab=VDD}
N 240 0 240 -30 {lab=VDD}
N 240 -30 220 -30 {lab=VDD}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 220 90 0 1 {name=l4 lab=ref_b}
C {lab_pin.sym} 220 150 0 1 {name=l5 lab=GND}
N 220 120 240 120 {lab=GND}
N 240 120 240 150 {lab=GND}
N 240 150 220 150 {lab=GND}
T {thin-oxide inverter for the second polarity} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=Mrlp1 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 120 0 0 {name=Mrln1 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 30 540 90 {lab=r_lb}
C {lab_pin.sym} 540 30 0 1 {name=l6 lab=r_lb}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=VCC}
N 540 0 560 0 {lab=VCC}
N 560 0 560 -30 {lab=VCC}
N 560 -30 540 -30 {lab=VCC}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=r_l}
C {lab_pin.sym} 540 90 0 1 {name=l9 lab=r_lb}
C {lab_pin.sym} 540 150 0 1 {name=l10 lab=GND}
N 540 120 560 120 {lab=GND}
N 560 120 560 150 {lab=GND}
N 560 150 540 150 {lab=GND}
C {lab_pin.sym} 500 120 0 0 {name=l11 lab=ref}
T {4 um pull-down against a 0.5 um latch pMOS, so ref alone flips the latch} 580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=Mrlp2 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=Mrln2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 30 860 90 {lab=r_l}
C {lab_pin.sym} 860 30 0 1 {name=l12 lab=r_l}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=VCC}
N 860 0 880 0 {lab=VCC}
N 880 0 880 -30 {lab=VCC}
N 880 -30 860 -30 {lab=VCC}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=r_lb}
C {lab_pin.sym} 860 90 0 1 {name=l15 lab=r_l}
C {lab_pin.sym} 860 150 0 1 {name=l16 lab=GND}
N 860 120 880 120 {lab=GND}
N 880 120 880 150 {lab=GND}
N 880 150 860 150 {lab=GND}
C {lab_pin.sym} 820 120 0 0 {name=l17 lab=ref_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=Mrhp l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 120 0 0 {name=Mrhn l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 30 1180 90 {lab=ref_h}
N 1140 0 1120 0 {lab=r_lb}
N 1140 120 1120 120 {lab=r_lb}
N 1120 0 1120 120 {lab=r_lb}
C {lab_pin.sym} 1180 30 0 1 {name=l18 lab=ref_h}
C {lab_pin.sym} 1180 -30 0 1 {name=l19 lab=VCC}
N 1180 0 1200 0 {lab=VCC}
N 1200 0 1200 -30 {lab=VCC}
N 1200 -30 1180 -30 {lab=VCC}
C {lab_pin.sym} 1120 0 0 0 {name=l20 lab=r_lb}
C {lab_pin.sym} 1180 90 0 1 {name=l21 lab=ref_h}
C {lab_pin.sym} 1180 150 0 1 {name=l22 lab=GND}
N 1180 120 1200 120 {lab=GND}
N 1200 120 1200 150 {lab=GND}
N 1200 150 1180 150 {lab=GND}
T {ref_h rises on the fast pull-down edge of r_lb} 1220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=Mfip l=0.13e-6 w=1.2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 120 0 0 {name=Mfin l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 30 1500 90 {lab=fb_b}
N 1460 0 1440 0 {lab=fb}
N 1460 120 1440 120 {lab=fb}
N 1440 0 1440 120 {lab=fb}
C {lab_pin.sym} 1500 30 0 1 {name=l23 lab=fb_b}
C {lab_pin.sym} 1500 -30 0 1 {name=l24 lab=VDD}
N 1500 0 1520 0 {lab=VDD}
N 1520 0 1520 -30 {lab=VDD}
N 1520 -30 1500 -30 {lab=VDD}
C {lab_pin.sym} 1440 0 0 0 {name=l25 lab=fb}
C {lab_pin.sym} 1500 90 0 1 {name=l26 lab=fb_b}
C {lab_pin.sym} 1500 150 0 1 {name=l27 lab=GND}
N 1500 120 1520 120 {lab=GND}
N 1520 120 1520 150 {lab=GND}
N 1520 150 1500 150 {lab=GND}
T {same as the ref side} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Mflp1 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=Mfln1 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 30 1820 90 {lab=f_lb}
C {lab_pin.sym} 1820 30 0 1 {name=l28 lab=f_lb}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 lab=VCC}
N 1820 0 1840 0 {lab=VCC}
N 1840 0 1840 -30 {lab=VCC}
N 1840 -30 1820 -30 {lab=VCC}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=f_l}
C {lab_pin.sym} 1820 90 0 1 {name=l31 lab=f_lb}
C {lab_pin.sym} 1820 150 0 1 {name=l32 lab=GND}
N 1820 120 1840 120 {lab=GND}
N 1840 120 1840 150 {lab=GND}
N 1840 150 1820 150 {lab=GND}
C {lab_pin.sym} 1780 120 0 0 {name=l33 lab=fb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 0 0 0 {name=Mflp2 l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 120 0 0 {name=Mfln2 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 30 2140 90 {lab=f_l}
C {lab_pin.sym} 2140 30 0 1 {name=l34 lab=f_l}
C {lab_pin.sym} 2140 -30 0 1 {name=l35 lab=VCC}
N 2140 0 2160 0 {lab=VCC}
N 2160 0 2160 -30 {lab=VCC}
N 2160 -30 2140 -30 {lab=VCC}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=f_lb}
C {lab_pin.sym} 2140 90 0 1 {name=l37 lab=f_l}
C {lab_pin.sym} 2140 150 0 1 {name=l38 lab=GND}
N 2140 120 2160 120 {lab=GND}
N 2160 120 2160 150 {lab=GND}
N 2160 150 2140 150 {lab=GND}
C {lab_pin.sym} 2100 120 0 0 {name=l39 lab=fb_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 0 0 0 {name=Mfhp l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 120 0 0 {name=Mfhn l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2460 30 2460 90 {lab=fb_h}
N 2420 0 2400 0 {lab=f_lb}
N 2420 120 2400 120 {lab=f_lb}
N 2400 0 2400 120 {lab=f_lb}
C {lab_pin.sym} 2460 30 0 1 {name=l40 lab=fb_h}
C {lab_pin.sym} 2460 -30 0 1 {name=l41 lab=VCC}
N 2460 0 2480 0 {lab=VCC}
N 2480 0 2480 -30 {lab=VCC}
N 2480 -30 2460 -30 {lab=VCC}
C {lab_pin.sym} 2400 0 0 0 {name=l42 lab=f_lb}
C {lab_pin.sym} 2460 90 0 1 {name=l43 lab=fb_h}
C {lab_pin.sym} 2460 150 0 1 {name=l44 lab=GND}
N 2460 120 2480 120 {lab=GND}
N 2480 120 2480 150 {lab=GND}
N 2480 150 2460 150 {lab=GND}
T {UP AND DN FLOPS ON VCC} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 560 0 0 {name=MPu1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 680 0 0 {name=MPu2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNu1 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 590 220 650 {lab=u_a}
N 220 710 220 770 {lab=u_x}
C {lab_pin.sym} 220 590 0 1 {name=l45 lab=u_a}
C {lab_pin.sym} 220 530 0 1 {name=l46 lab=VCC}
N 220 560 240 560 {lab=VCC}
N 240 560 240 530 {lab=VCC}
N 240 530 220 530 {lab=VCC}
C {lab_pin.sym} 180 560 0 0 {name=l47 lab=rst}
C {lab_pin.sym} 220 710 0 1 {name=l48 lab=u_x}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=u_a}
C {lab_pin.sym} 220 680 0 1 {name=l50 lab=VCC}
C {lab_pin.sym} 180 680 0 0 {name=l51 lab=ref_h}
C {lab_pin.sym} 220 770 0 1 {name=l52 lab=u_x}
C {lab_pin.sym} 220 830 0 1 {name=l53 lab=GND}
N 220 800 240 800 {lab=GND}
N 240 800 240 830 {lab=GND}
N 240 830 220 830 {lab=GND}
C {lab_pin.sym} 180 800 0 0 {name=l54 lab=rst}
T {rst holds the armed node low} 260 500 0 0 0.2 0.2 {}
T {Muypb and Muypc: u_y returns high while ref is low only once up is off, so up holds from its edge until rst} 420 1100 0 0 0.2 0.2 {}
T {Muynk: weak keeper, holds u_y low while up is set and yields to Muypa on rst} 620 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 560 0 0 {name=Muypa l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 680 0 0 {name=Muypb l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=Muypc l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 920 0 0 {name=Muyna l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=Muynb l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 920 0 0 {name=Muynk l=0.9e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 710 540 770 {lab=uy_p}
N 540 830 540 890 {lab=u_y}
N 540 950 540 1010 {lab=uy_x}
N 540 890 700 890 {lab=u_y}
C {lab_pin.sym} 540 590 0 1 {name=l301 lab=u_y}
C {lab_pin.sym} 540 530 0 1 {name=l302 lab=VCC}
N 540 560 560 560 {lab=VCC}
N 560 560 560 530 {lab=VCC}
N 560 530 540 530 {lab=VCC}
C {lab_pin.sym} 500 560 0 0 {name=l303 lab=u_x}
C {lab_pin.sym} 540 710 0 1 {name=l304 lab=uy_p}
C {lab_pin.sym} 540 650 0 1 {name=l305 lab=VCC}
N 540 680 560 680 {lab=VCC}
N 560 680 560 650 {lab=VCC}
N 560 650 540 650 {lab=VCC}
C {lab_pin.sym} 500 680 0 0 {name=l306 lab=ref_h}
C {lab_pin.sym} 540 770 0 1 {name=l307 lab=uy_p}
C {lab_pin.sym} 540 830 0 1 {name=l308 lab=u_y}
C {lab_pin.sym} 540 800 0 1 {name=l309 lab=VCC}
C {lab_pin.sym} 500 800 0 0 {name=l310 lab=up}
C {lab_pin.sym} 540 950 0 1 {name=l311 lab=uy_x}
C {lab_pin.sym} 500 920 0 0 {name=l312 lab=u_x}
C {lab_pin.sym} 540 920 0 1 {name=l313 lab=GND}
C {lab_pin.sym} 540 1010 0 1 {name=l314 lab=uy_x}
C {lab_pin.sym} 540 1070 0 1 {name=l315 lab=GND}
N 540 1040 560 1040 {lab=GND}
N 560 1040 560 1070 {lab=GND}
N 560 1070 540 1070 {lab=GND}
C {lab_pin.sym} 500 1040 0 0 {name=l316 lab=ref_h}
C {lab_pin.sym} 700 950 0 1 {name=l317 lab=GND}
N 700 920 720 920 {lab=GND}
N 720 920 720 950 {lab=GND}
N 720 950 700 950 {lab=GND}
C {lab_pin.sym} 660 920 0 0 {name=l318 lab=up}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 560 0 0 {name=Muop l=0.45e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 680 0 0 {name=Muon1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=Muon2 l=0.45e-6 w=3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 590 860 650 {lab=up}
N 820 560 800 560 {lab=u_y}
N 820 680 800 680 {lab=u_y}
N 800 560 800 680 {lab=u_y}
C {lab_pin.sym} 860 590 0 1 {name=l68 lab=up}
C {lab_pin.sym} 860 530 0 1 {name=l69 lab=VCC}
N 860 560 880 560 {lab=VCC}
N 880 560 880 530 {lab=VCC}
N 880 530 860 530 {lab=VCC}
C {lab_pin.sym} 800 560 0 0 {name=l70 lab=u_y}
C {lab_pin.sym} 860 650 0 1 {name=l71 lab=up}
C {lab_pin.sym} 860 710 0 1 {name=l72 lab=GND}
N 860 680 880 680 {lab=GND}
N 880 680 880 710 {lab=GND}
N 880 710 860 710 {lab=GND}
C {lab_pin.sym} 860 770 0 1 {name=l73 lab=up}
C {lab_pin.sym} 860 830 0 1 {name=l74 lab=GND}
N 860 800 880 800 {lab=GND}
N 880 800 880 830 {lab=GND}
N 880 830 860 830 {lab=GND}
C {lab_pin.sym} 820 800 0 0 {name=l75 lab=rst}
T {Muon2 overrides the 3 um pull-up while the flop resets, so up falls one gate after rst and its rise has no series device} 900 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 560 0 0 {name=MPd1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 680 0 0 {name=MPd2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 800 0 0 {name=MNd1 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 590 1180 650 {lab=d_a}
N 1180 710 1180 770 {lab=d_x}
C {lab_pin.sym} 1180 590 0 1 {name=l76 lab=d_a}
C {lab_pin.sym} 1180 530 0 1 {name=l77 lab=VCC}
N 1180 560 1200 560 {lab=VCC}
N 1200 560 1200 530 {lab=VCC}
N 1200 530 1180 530 {lab=VCC}
C {lab_pin.sym} 1140 560 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 1180 710 0 1 {name=l79 lab=d_x}
C {lab_pin.sym} 1180 650 0 1 {name=l80 lab=d_a}
C {lab_pin.sym} 1180 680 0 1 {name=l81 lab=VCC}
C {lab_pin.sym} 1140 680 0 0 {name=l82 lab=fb_h}
C {lab_pin.sym} 1180 770 0 1 {name=l83 lab=d_x}
C {lab_pin.sym} 1180 830 0 1 {name=l84 lab=GND}
N 1180 800 1200 800 {lab=GND}
N 1200 800 1200 830 {lab=GND}
N 1200 830 1180 830 {lab=GND}
C {lab_pin.sym} 1140 800 0 0 {name=l85 lab=rst}
T {same as the up side} 1220 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 560 0 0 {name=Mdypa l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 680 0 0 {name=Mdypb l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 800 0 0 {name=Mdypc l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 920 0 0 {name=Mdyna l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1040 0 0 {name=Mdynb l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 920 0 0 {name=Mdynk l=0.9e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1500 710 1500 770 {lab=dy_p}
N 1500 830 1500 890 {lab=d_y}
N 1500 950 1500 1010 {lab=dy_x}
N 1500 890 1660 890 {lab=d_y}
C {lab_pin.sym} 1500 590 0 1 {name=l319 lab=d_y}
C {lab_pin.sym} 1500 530 0 1 {name=l320 lab=VCC}
N 1500 560 1520 560 {lab=VCC}
N 1520 560 1520 530 {lab=VCC}
N 1520 530 1500 530 {lab=VCC}
C {lab_pin.sym} 1460 560 0 0 {name=l321 lab=d_x}
C {lab_pin.sym} 1500 710 0 1 {name=l322 lab=dy_p}
C {lab_pin.sym} 1500 650 0 1 {name=l323 lab=VCC}
N 1500 680 1520 680 {lab=VCC}
N 1520 680 1520 650 {lab=VCC}
N 1520 650 1500 650 {lab=VCC}
C {lab_pin.sym} 1460 680 0 0 {name=l324 lab=fb_h}
C {lab_pin.sym} 1500 770 0 1 {name=l325 lab=dy_p}
C {lab_pin.sym} 1500 830 0 1 {name=l326 lab=d_y}
C {lab_pin.sym} 1500 800 0 1 {name=l327 lab=VCC}
C {lab_pin.sym} 1460 800 0 0 {name=l328 lab=dn}
C {lab_pin.sym} 1500 950 0 1 {name=l329 lab=dy_x}
C {lab_pin.sym} 1460 920 0 0 {name=l330 lab=d_x}
C {lab_pin.sym} 1500 920 0 1 {name=l331 lab=GND}
C {lab_pin.sym} 1500 1010 0 1 {name=l332 lab=dy_x}
C {lab_pin.sym} 1500 1070 0 1 {name=l333 lab=GND}
N 1500 1040 1520 1040 {lab=GND}
N 1520 1040 1520 1070 {lab=GND}
N 1520 1070 1500 1070 {lab=GND}
C {lab_pin.sym} 1460 1040 0 0 {name=l334 lab=fb_h}
C {lab_pin.sym} 1660 950 0 1 {name=l335 lab=GND}
N 1660 920 1680 920 {lab=GND}
N 1680 920 1680 950 {lab=GND}
N 1680 950 1660 950 {lab=GND}
C {lab_pin.sym} 1620 920 0 0 {name=l336 lab=dn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 560 0 0 {name=Mdop l=0.45e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 680 0 0 {name=Mdon1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=Mdon2 l=0.45e-6 w=3e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 590 1820 650 {lab=dn}
N 1780 560 1760 560 {lab=d_y}
N 1780 680 1760 680 {lab=d_y}
N 1760 560 1760 680 {lab=d_y}
C {lab_pin.sym} 1820 590 0 1 {name=l99 lab=dn}
C {lab_pin.sym} 1820 530 0 1 {name=l100 lab=VCC}
N 1820 560 1840 560 {lab=VCC}
N 1840 560 1840 530 {lab=VCC}
N 1840 530 1820 530 {lab=VCC}
C {lab_pin.sym} 1760 560 0 0 {name=l101 lab=d_y}
C {lab_pin.sym} 1820 650 0 1 {name=l102 lab=dn}
C {lab_pin.sym} 1820 710 0 1 {name=l103 lab=GND}
N 1820 680 1840 680 {lab=GND}
N 1840 680 1840 710 {lab=GND}
N 1840 710 1820 710 {lab=GND}
C {lab_pin.sym} 1820 770 0 1 {name=l104 lab=dn}
C {lab_pin.sym} 1820 830 0 1 {name=l105 lab=GND}
N 1820 800 1840 800 {lab=GND}
N 1840 800 1840 830 {lab=GND}
N 1840 830 1820 830 {lab=GND}
C {lab_pin.sym} 1780 800 0 0 {name=l106 lab=rst}
T {RESET} 0 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1360 0 0 {name=Murp l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1480 0 0 {name=Murn l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1390 220 1450 {lab=upr}
N 180 1360 160 1360 {lab=u_y}
N 180 1480 160 1480 {lab=u_y}
N 160 1360 160 1480 {lab=u_y}
C {lab_pin.sym} 220 1390 0 1 {name=l107 lab=upr}
C {lab_pin.sym} 220 1330 0 1 {name=l108 lab=VCC}
N 220 1360 240 1360 {lab=VCC}
N 240 1360 240 1330 {lab=VCC}
N 240 1330 220 1330 {lab=VCC}
C {lab_pin.sym} 160 1360 0 0 {name=l109 lab=u_y}
C {lab_pin.sym} 220 1450 0 1 {name=l110 lab=upr}
C {lab_pin.sym} 220 1510 0 1 {name=l111 lab=GND}
N 220 1480 240 1480 {lab=GND}
N 240 1480 240 1510 {lab=GND}
N 240 1510 220 1510 {lab=GND}
T {light copy of up that feeds only the reset} 260 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1360 0 0 {name=Mdrp l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1480 0 0 {name=Mdrn l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1390 540 1450 {lab=dnr}
N 500 1360 480 1360 {lab=d_y}
N 500 1480 480 1480 {lab=d_y}
N 480 1360 480 1480 {lab=d_y}
C {lab_pin.sym} 540 1390 0 1 {name=l112 lab=dnr}
C {lab_pin.sym} 540 1330 0 1 {name=l113 lab=VCC}
N 540 1360 560 1360 {lab=VCC}
N 560 1360 560 1330 {lab=VCC}
N 560 1330 540 1330 {lab=VCC}
C {lab_pin.sym} 480 1360 0 0 {name=l114 lab=d_y}
C {lab_pin.sym} 540 1450 0 1 {name=l115 lab=dnr}
C {lab_pin.sym} 540 1510 0 1 {name=l116 lab=GND}
N 540 1480 560 1480 {lab=GND}
N 560 1480 560 1510 {lab=GND}
N 560 1510 540 1510 {lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1360 0 0 {name=Mrsp1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1480 0 0 {name=Mrsp2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=Mrsn1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1720 0 0 {name=Mrsn2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 1510 860 1570 {lab=rst_a}
N 860 1630 860 1690 {lab=rs_a}
C {lab_pin.sym} 860 1390 0 1 {name=l117 lab=rst_a}
C {lab_pin.sym} 860 1330 0 1 {name=l118 lab=VCC}
N 860 1360 880 1360 {lab=VCC}
N 880 1360 880 1330 {lab=VCC}
N 880 1330 860 1330 {lab=VCC}
C {lab_pin.sym} 820 1360 0 0 {name=l119 lab=upr}
C {lab_pin.sym} 860 1510 0 1 {name=l120 lab=rst_a}
C {lab_pin.sym} 860 1450 0 1 {name=l121 lab=VCC}
N 860 1480 880 1480 {lab=VCC}
N 880 1480 880 1450 {lab=VCC}
N 880 1450 860 1450 {lab=VCC}
C {lab_pin.sym} 820 1480 0 0 {name=l122 lab=dnr}
C {lab_pin.sym} 860 1570 0 1 {name=l123 lab=rst_a}
C {lab_pin.sym} 860 1630 0 1 {name=l124 lab=rs_a}
C {lab_pin.sym} 860 1600 0 1 {name=l125 lab=GND}
C {lab_pin.sym} 820 1600 0 0 {name=l126 lab=upr}
C {lab_pin.sym} 860 1690 0 1 {name=l127 lab=rs_a}
C {lab_pin.sym} 860 1750 0 1 {name=l128 lab=GND}
N 860 1720 880 1720 {lab=GND}
N 880 1720 880 1750 {lab=GND}
N 880 1750 860 1750 {lab=GND}
C {lab_pin.sym} 820 1720 0 0 {name=l129 lab=dnr}
T {two stacks in opposite order, so up and dn see the same delay} 900 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1360 0 0 {name=Mrsn3 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1480 0 0 {name=Mrsn4 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 1390 1180 1450 {lab=rs_b}
C {lab_pin.sym} 1180 1330 0 1 {name=l130 lab=rst_a}
C {lab_pin.sym} 1180 1390 0 1 {name=l131 lab=rs_b}
C {lab_pin.sym} 1180 1360 0 1 {name=l132 lab=GND}
C {lab_pin.sym} 1140 1360 0 0 {name=l133 lab=dnr}
C {lab_pin.sym} 1180 1450 0 1 {name=l134 lab=rs_b}
C {lab_pin.sym} 1180 1510 0 1 {name=l135 lab=GND}
N 1180 1480 1200 1480 {lab=GND}
N 1200 1480 1200 1510 {lab=GND}
N 1200 1510 1180 1510 {lab=GND}
C {lab_pin.sym} 1140 1480 0 0 {name=l136 lab=upr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1360 0 0 {name=Mrdp l=0.45e-6 w=3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1480 0 0 {name=Mrdn l=0.45e-6 w=1.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1500 1390 1500 1450 {lab=rst}
N 1460 1360 1440 1360 {lab=rst_a}
N 1460 1480 1440 1480 {lab=rst_a}
N 1440 1360 1440 1480 {lab=rst_a}
C {lab_pin.sym} 1500 1390 0 1 {name=l137 lab=rst}
C {lab_pin.sym} 1500 1330 0 1 {name=l138 lab=VCC}
N 1500 1360 1520 1360 {lab=VCC}
N 1520 1360 1520 1330 {lab=VCC}
N 1520 1330 1500 1330 {lab=VCC}
C {lab_pin.sym} 1440 1360 0 0 {name=l139 lab=rst_a}
C {lab_pin.sym} 1500 1450 0 1 {name=l140 lab=rst}
C {lab_pin.sym} 1500 1510 0 1 {name=l141 lab=GND}
N 1500 1480 1520 1480 {lab=GND}
N 1520 1480 1520 1510 {lab=GND}
N 1520 1510 1500 1510 {lab=GND}
T {LOCK WINDOW FLAG} 0 2000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2160 0 0 {name=Mfd1p l=0.45e-6 w=2.4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2280 0 0 {name=Mfd1n l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 2190 220 2250 {lab=fb_db}
N 180 2160 160 2160 {lab=fb_h}
N 180 2280 160 2280 {lab=fb_h}
N 160 2160 160 2280 {lab=fb_h}
C {lab_pin.sym} 220 2190 0 1 {name=l142 lab=fb_db}
C {lab_pin.sym} 220 2130 0 1 {name=l143 lab=VCC}
N 220 2160 240 2160 {lab=VCC}
N 240 2160 240 2130 {lab=VCC}
N 240 2130 220 2130 {lab=VCC}
C {lab_pin.sym} 160 2160 0 0 {name=l144 lab=fb_h}
C {lab_pin.sym} 220 2250 0 1 {name=l145 lab=fb_db}
C {lab_pin.sym} 220 2310 0 1 {name=l146 lab=GND}
N 220 2280 240 2280 {lab=GND}
N 240 2280 240 2310 {lab=GND}
N 240 2310 220 2310 {lab=GND}
T {two inverters delay the flag clock, which puts the window between 100 and 125 ps at typical} 260 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2160 0 0 {name=Mfd2p l=0.45e-6 w=2.4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2280 0 0 {name=Mfd2n l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 2190 540 2250 {lab=fb_d}
N 500 2160 480 2160 {lab=fb_db}
N 500 2280 480 2280 {lab=fb_db}
N 480 2160 480 2280 {lab=fb_db}
C {lab_pin.sym} 540 2190 0 1 {name=l147 lab=fb_d}
C {lab_pin.sym} 540 2130 0 1 {name=l148 lab=VCC}
N 540 2160 560 2160 {lab=VCC}
N 560 2160 560 2130 {lab=VCC}
N 560 2130 540 2130 {lab=VCC}
C {lab_pin.sym} 480 2160 0 0 {name=l149 lab=fb_db}
C {lab_pin.sym} 540 2250 0 1 {name=l150 lab=fb_d}
C {lab_pin.sym} 540 2310 0 1 {name=l151 lab=GND}
N 540 2280 560 2280 {lab=GND}
N 560 2280 560 2310 {lab=GND}
N 560 2310 540 2310 {lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2160 0 0 {name=MPfa1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2280 0 0 {name=MPfa2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2400 0 0 {name=MNfa1 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 2190 860 2250 {lab=fa_s1}
N 860 2310 860 2370 {lab=fa_x}
C {lab_pin.sym} 860 2190 0 1 {name=l152 lab=fa_s1}
C {lab_pin.sym} 860 2130 0 1 {name=l153 lab=VCC}
N 860 2160 880 2160 {lab=VCC}
N 880 2160 880 2130 {lab=VCC}
N 880 2130 860 2130 {lab=VCC}
C {lab_pin.sym} 820 2160 0 0 {name=l154 lab=u_y}
C {lab_pin.sym} 860 2310 0 1 {name=l155 lab=fa_x}
C {lab_pin.sym} 860 2250 0 1 {name=l156 lab=fa_s1}
C {lab_pin.sym} 860 2280 0 1 {name=l157 lab=VCC}
C {lab_pin.sym} 820 2280 0 0 {name=l158 lab=fb_d}
C {lab_pin.sym} 860 2370 0 1 {name=l159 lab=fa_x}
C {lab_pin.sym} 860 2430 0 1 {name=l160 lab=GND}
N 860 2400 880 2400 {lab=GND}
N 880 2400 880 2430 {lab=GND}
N 880 2430 860 2430 {lab=GND}
C {lab_pin.sym} 820 2400 0 0 {name=l161 lab=u_y}
T {samples u_y on the delayed fb edge} 900 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 2160 0 0 {name=MPfa3 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 2280 0 0 {name=MNfa2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 2400 0 0 {name=MNfa3 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 2190 1180 2250 {lab=fa_y}
N 1180 2310 1180 2370 {lab=fa_s2}
C {lab_pin.sym} 1180 2190 0 1 {name=l162 lab=fa_y}
C {lab_pin.sym} 1180 2130 0 1 {name=l163 lab=VCC}
N 1180 2160 1200 2160 {lab=VCC}
N 1200 2160 1200 2130 {lab=VCC}
N 1200 2130 1180 2130 {lab=VCC}
C {lab_pin.sym} 1140 2160 0 0 {name=l164 lab=fb_d}
C {lab_pin.sym} 1180 2250 0 1 {name=l165 lab=fa_y}
C {lab_pin.sym} 1180 2310 0 1 {name=l166 lab=fa_s2}
C {lab_pin.sym} 1180 2280 0 1 {name=l167 lab=GND}
C {lab_pin.sym} 1140 2280 0 0 {name=l168 lab=fa_x}
C {lab_pin.sym} 1180 2370 0 1 {name=l169 lab=fa_s2}
C {lab_pin.sym} 1180 2430 0 1 {name=l170 lab=GND}
N 1180 2400 1200 2400 {lab=GND}
N 1200 2400 1200 2430 {lab=GND}
N 1200 2430 1180 2430 {lab=GND}
C {lab_pin.sym} 1140 2400 0 0 {name=l171 lab=fb_d}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2160 0 0 {name=MPfa4 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2280 0 0 {name=MNfa4 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2400 0 0 {name=MNfa5 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1500 2190 1500 2250 {lab=qa}
N 1500 2310 1500 2370 {lab=fa_s3}
C {lab_pin.sym} 1500 2190 0 1 {name=l172 lab=qa}
C {lab_pin.sym} 1500 2130 0 1 {name=l173 lab=VCC}
N 1500 2160 1520 2160 {lab=VCC}
N 1520 2160 1520 2130 {lab=VCC}
N 1520 2130 1500 2130 {lab=VCC}
C {lab_pin.sym} 1460 2160 0 0 {name=l174 lab=fa_y}
C {lab_pin.sym} 1500 2250 0 1 {name=l175 lab=qa}
C {lab_pin.sym} 1500 2310 0 1 {name=l176 lab=fa_s3}
C {lab_pin.sym} 1500 2280 0 1 {name=l177 lab=GND}
C {lab_pin.sym} 1460 2280 0 0 {name=l178 lab=fb_d}
C {lab_pin.sym} 1500 2370 0 1 {name=l179 lab=fa_s3}
C {lab_pin.sym} 1500 2430 0 1 {name=l180 lab=GND}
N 1500 2400 1520 2400 {lab=GND}
N 1520 2400 1520 2430 {lab=GND}
N 1520 2430 1500 2430 {lab=GND}
C {lab_pin.sym} 1460 2400 0 0 {name=l181 lab=fa_y}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2160 0 0 {name=Mrd1p l=0.45e-6 w=2.4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2280 0 0 {name=Mrd1n l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 2190 1820 2250 {lab=ref_db}
N 1780 2160 1760 2160 {lab=ref_h}
N 1780 2280 1760 2280 {lab=ref_h}
N 1760 2160 1760 2280 {lab=ref_h}
C {lab_pin.sym} 1820 2190 0 1 {name=l182 lab=ref_db}
C {lab_pin.sym} 1820 2130 0 1 {name=l183 lab=VCC}
N 1820 2160 1840 2160 {lab=VCC}
N 1840 2160 1840 2130 {lab=VCC}
N 1840 2130 1820 2130 {lab=VCC}
C {lab_pin.sym} 1760 2160 0 0 {name=l184 lab=ref_h}
C {lab_pin.sym} 1820 2250 0 1 {name=l185 lab=ref_db}
C {lab_pin.sym} 1820 2310 0 1 {name=l186 lab=GND}
N 1820 2280 1840 2280 {lab=GND}
N 1840 2280 1840 2310 {lab=GND}
N 1840 2310 1820 2310 {lab=GND}
T {same delay on the ref side} 1860 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 2160 0 0 {name=Mrd2p l=0.45e-6 w=2.4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 2280 0 0 {name=Mrd2n l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 2190 2140 2250 {lab=ref_d}
N 2100 2160 2080 2160 {lab=ref_db}
N 2100 2280 2080 2280 {lab=ref_db}
N 2080 2160 2080 2280 {lab=ref_db}
C {lab_pin.sym} 2140 2190 0 1 {name=l187 lab=ref_d}
C {lab_pin.sym} 2140 2130 0 1 {name=l188 lab=VCC}
N 2140 2160 2160 2160 {lab=VCC}
N 2160 2160 2160 2130 {lab=VCC}
N 2160 2130 2140 2130 {lab=VCC}
C {lab_pin.sym} 2080 2160 0 0 {name=l189 lab=ref_db}
C {lab_pin.sym} 2140 2250 0 1 {name=l190 lab=ref_d}
C {lab_pin.sym} 2140 2310 0 1 {name=l191 lab=GND}
N 2140 2280 2160 2280 {lab=GND}
N 2160 2280 2160 2310 {lab=GND}
N 2160 2310 2140 2310 {lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2160 0 0 {name=MPfr1 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2280 0 0 {name=MPfr2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 2400 0 0 {name=MNfr1 l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2460 2190 2460 2250 {lab=fr_s1}
N 2460 2310 2460 2370 {lab=fr_x}
C {lab_pin.sym} 2460 2190 0 1 {name=l192 lab=fr_s1}
C {lab_pin.sym} 2460 2130 0 1 {name=l193 lab=VCC}
N 2460 2160 2480 2160 {lab=VCC}
N 2480 2160 2480 2130 {lab=VCC}
N 2480 2130 2460 2130 {lab=VCC}
C {lab_pin.sym} 2420 2160 0 0 {name=l194 lab=d_y}
C {lab_pin.sym} 2460 2310 0 1 {name=l195 lab=fr_x}
C {lab_pin.sym} 2460 2250 0 1 {name=l196 lab=fr_s1}
C {lab_pin.sym} 2460 2280 0 1 {name=l197 lab=VCC}
C {lab_pin.sym} 2420 2280 0 0 {name=l198 lab=ref_d}
C {lab_pin.sym} 2460 2370 0 1 {name=l199 lab=fr_x}
C {lab_pin.sym} 2460 2430 0 1 {name=l200 lab=GND}
N 2460 2400 2480 2400 {lab=GND}
N 2480 2400 2480 2430 {lab=GND}
N 2480 2430 2460 2430 {lab=GND}
C {lab_pin.sym} 2420 2400 0 0 {name=l201 lab=d_y}
T {samples d_y on the delayed ref edge} 2500 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 2160 0 0 {name=MPfr3 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 2280 0 0 {name=MNfr2 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 2400 0 0 {name=MNfr3 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2780 2190 2780 2250 {lab=fr_y}
N 2780 2310 2780 2370 {lab=fr_s2}
C {lab_pin.sym} 2780 2190 0 1 {name=l202 lab=fr_y}
C {lab_pin.sym} 2780 2130 0 1 {name=l203 lab=VCC}
N 2780 2160 2800 2160 {lab=VCC}
N 2800 2160 2800 2130 {lab=VCC}
N 2800 2130 2780 2130 {lab=VCC}
C {lab_pin.sym} 2740 2160 0 0 {name=l204 lab=ref_d}
C {lab_pin.sym} 2780 2250 0 1 {name=l205 lab=fr_y}
C {lab_pin.sym} 2780 2310 0 1 {name=l206 lab=fr_s2}
C {lab_pin.sym} 2780 2280 0 1 {name=l207 lab=GND}
C {lab_pin.sym} 2740 2280 0 0 {name=l208 lab=fr_x}
C {lab_pin.sym} 2780 2370 0 1 {name=l209 lab=fr_s2}
C {lab_pin.sym} 2780 2430 0 1 {name=l210 lab=GND}
N 2780 2400 2800 2400 {lab=GND}
N 2800 2400 2800 2430 {lab=GND}
N 2800 2430 2780 2430 {lab=GND}
C {lab_pin.sym} 2740 2400 0 0 {name=l211 lab=ref_d}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 2160 0 0 {name=MPfr4 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 2280 0 0 {name=MNfr4 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 2400 0 0 {name=MNfr5 l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3100 2190 3100 2250 {lab=qr}
N 3100 2310 3100 2370 {lab=fr_s3}
C {lab_pin.sym} 3100 2190 0 1 {name=l212 lab=qr}
C {lab_pin.sym} 3100 2130 0 1 {name=l213 lab=VCC}
N 3100 2160 3120 2160 {lab=VCC}
N 3120 2160 3120 2130 {lab=VCC}
N 3120 2130 3100 2130 {lab=VCC}
C {lab_pin.sym} 3060 2160 0 0 {name=l214 lab=fr_y}
C {lab_pin.sym} 3100 2250 0 1 {name=l215 lab=qr}
C {lab_pin.sym} 3100 2310 0 1 {name=l216 lab=fr_s3}
C {lab_pin.sym} 3100 2280 0 1 {name=l217 lab=GND}
C {lab_pin.sym} 3060 2280 0 0 {name=l218 lab=ref_d}
C {lab_pin.sym} 3100 2370 0 1 {name=l219 lab=fr_s3}
C {lab_pin.sym} 3100 2430 0 1 {name=l220 lab=GND}
N 3100 2400 3120 2400 {lab=GND}
N 3120 2400 3120 2430 {lab=GND}
N 3120 2430 3100 2430 {lab=GND}
C {lab_pin.sym} 3060 2400 0 0 {name=l221 lab=fr_y}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 2160 0 0 {name=Mpepa l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 2280 0 0 {name=Mpepb l=0.45e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 2400 0 0 {name=Mpena l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 2520 0 0 {name=Mpenb l=0.45e-6 w=0.6e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3420 2190 3420 2250 {lab=pe_s}
N 3420 2310 3420 2370 {lab=pe_h}
C {lab_pin.sym} 3420 2190 0 1 {name=l222 lab=pe_s}
C {lab_pin.sym} 3420 2130 0 1 {name=l223 lab=VCC}
N 3420 2160 3440 2160 {lab=VCC}
N 3440 2160 3440 2130 {lab=VCC}
N 3440 2130 3420 2130 {lab=VCC}
C {lab_pin.sym} 3380 2160 0 0 {name=l224 lab=qa}
C {lab_pin.sym} 3420 2310 0 1 {name=l225 lab=pe_h}
C {lab_pin.sym} 3420 2250 0 1 {name=l226 lab=pe_s}
C {lab_pin.sym} 3420 2280 0 1 {name=l227 lab=VCC}
C {lab_pin.sym} 3380 2280 0 0 {name=l228 lab=qr}
C {lab_pin.sym} 3420 2370 0 1 {name=l229 lab=pe_h}
C {lab_pin.sym} 3420 2430 0 1 {name=l230 lab=GND}
N 3420 2400 3440 2400 {lab=GND}
N 3440 2400 3440 2430 {lab=GND}
N 3440 2430 3420 2430 {lab=GND}
C {lab_pin.sym} 3380 2400 0 0 {name=l231 lab=qa}
C {lab_pin.sym} 3420 2490 0 1 {name=l232 lab=pe_h}
C {lab_pin.sym} 3420 2550 0 1 {name=l233 lab=GND}
N 3420 2520 3440 2520 {lab=GND}
N 3440 2520 3440 2550 {lab=GND}
N 3440 2550 3420 2550 {lab=GND}
C {lab_pin.sym} 3380 2520 0 0 {name=l234 lab=qr}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 2160 0 0 {name=Mpeop l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 2280 0 0 {name=Mpeon l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3740 2190 3740 2250 {lab=pe_big}
N 3700 2160 3680 2160 {lab=pe_h}
N 3700 2280 3680 2280 {lab=pe_h}
N 3680 2160 3680 2280 {lab=pe_h}
C {lab_pin.sym} 3740 2190 0 1 {name=l235 lab=pe_big}
C {lab_pin.sym} 3740 2130 0 1 {name=l236 lab=VDD}
N 3740 2160 3760 2160 {lab=VDD}
N 3760 2160 3760 2130 {lab=VDD}
N 3760 2130 3740 2130 {lab=VDD}
C {lab_pin.sym} 3680 2160 0 0 {name=l237 lab=pe_h}
C {lab_pin.sym} 3740 2250 0 1 {name=l238 lab=pe_big}
C {lab_pin.sym} 3740 2310 0 1 {name=l239 lab=GND}
N 3740 2280 3760 2280 {lab=GND}
N 3760 2280 3760 2310 {lab=GND}
N 3760 2310 3740 2310 {lab=GND}
T {thick-oxide inverter on VDD brings the flag back to the logic} 3780 2100 0 0 0.2 0.2 {}
