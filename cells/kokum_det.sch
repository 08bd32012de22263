v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kokum_det: peak detector and quiet replica} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 1 {name=p1 lab=TP}
C {iopin.sym} -400 -310 0 1 {name=p2 lab=TN}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=VTGT}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -190 0 1 {name=p6 lab=VDET}
C {opin.sym} -400 -160 0 1 {name=p7 lab=VREP}
C {iopin.sym} -400 -130 0 1 {name=p8 lab=VDD}
C {iopin.sym} -400 -100 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx 1: least tank load, about 4 fF} -100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=TP}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=VDET}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=TN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VDET}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {0.5 pF hold: over 15x the comparator input} 530 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDET}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN switch in the drain, so the mirror source stays at VSS} 800 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDET}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=DS}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 200 uA sink: the 0.5 pF hold falls 0.4 V/ns, so it follows a step down of the tail within the 0.5 ns before a strobe} 1100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l15 lab=DS}
C {lab_pin.sym} 1080 0 0 0 {name=l16 lab=NBIAS}
C {lab_pin.sym} 1120 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=C2 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {same hold as C1} 530 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 670 0 0 {name=l27 lab=VREP}
C {lab_pin.sym} 500 730 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M3 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l29 lab=VREP}
C {lab_pin.sym} 780 700 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 820 730 0 1 {name=l31 lab=RS}
C {lab_pin.sym} 820 700 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=M4 l=0.5u w=600u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 mA, 7.5x the detector sink, shared by the 16 followers. R1 is centred for this current} 1100 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 670 0 1 {name=l33 lab=RS}
C {lab_pin.sym} 1080 700 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1120 730 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 1000 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {wire to the comparator, estimated} -70 940 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 970 0 0 {name=l37 lab=VDET}
C {lab_pin.sym} -100 1030 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l39 lab=VREP}
C {lab_pin.sym} 200 1030 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -100 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -120 300 0 0 {name=l42 lab=VTGT}
C {lab_pin.sym} -80 330 0 1 {name=l43 lab=RE}
C {lab_pin.sym} -80 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 60 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 40 300 0 0 {name=l46 lab=VTGT}
C {lab_pin.sym} 80 330 0 1 {name=l47 lab=RE}
C {lab_pin.sym} 80 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 220 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 200 300 0 0 {name=l50 lab=VTGT}
C {lab_pin.sym} 240 330 0 1 {name=l51 lab=RE}
C {lab_pin.sym} 240 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 380 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 270 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 360 300 0 0 {name=l54 lab=VTGT}
C {lab_pin.sym} 400 330 0 1 {name=l55 lab=RE}
C {lab_pin.sym} 400 300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 540 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 520 300 0 0 {name=l58 lab=VTGT}
C {lab_pin.sym} 560 330 0 1 {name=l59 lab=RE}
C {lab_pin.sym} 560 300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 270 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l62 lab=VTGT}
C {lab_pin.sym} 720 330 0 1 {name=l63 lab=RE}
C {lab_pin.sym} 720 300 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 270 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 840 300 0 0 {name=l66 lab=VTGT}
C {lab_pin.sym} 880 330 0 1 {name=l67 lab=RE}
C {lab_pin.sym} 880 300 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1020 300 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 270 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1000 300 0 0 {name=l70 lab=VTGT}
C {lab_pin.sym} 1040 330 0 1 {name=l71 lab=RE}
C {lab_pin.sym} 1040 300 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -100 480 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 450 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -120 480 0 0 {name=l74 lab=VTGT}
C {lab_pin.sym} -80 510 0 1 {name=l75 lab=RE}
C {lab_pin.sym} -80 480 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 60 480 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 450 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 40 480 0 0 {name=l78 lab=VTGT}
C {lab_pin.sym} 80 510 0 1 {name=l79 lab=RE}
C {lab_pin.sym} 80 480 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 220 480 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 450 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 200 480 0 0 {name=l82 lab=VTGT}
C {lab_pin.sym} 240 510 0 1 {name=l83 lab=RE}
C {lab_pin.sym} 240 480 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 380 480 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 450 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 360 480 0 0 {name=l86 lab=VTGT}
C {lab_pin.sym} 400 510 0 1 {name=l87 lab=RE}
C {lab_pin.sym} 400 480 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 540 480 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 450 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 520 480 0 0 {name=l90 lab=VTGT}
C {lab_pin.sym} 560 510 0 1 {name=l91 lab=RE}
C {lab_pin.sym} 560 480 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 480 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 450 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 680 480 0 0 {name=l94 lab=VTGT}
C {lab_pin.sym} 720 510 0 1 {name=l95 lab=RE}
C {lab_pin.sym} 720 480 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 860 480 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 450 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 840 480 0 0 {name=l98 lab=VTGT}
C {lab_pin.sym} 880 510 0 1 {name=l99 lab=RE}
C {lab_pin.sym} 880 480 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1020 480 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 450 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1000 480 0 0 {name=l102 lab=VTGT}
C {lab_pin.sym} 1040 510 0 1 {name=l103 lab=RE}
C {lab_pin.sym} 1040 480 0 1 {name=l104 lab=VSS}
T {16 separate Nx 1 followers: the kit draws the area spread once per instance, so it averages over the 16, and at 94 uA each the replica follows the detector over temperature} -100 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 300 0 0 {name=R1 w=20e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 50 Ohm, which lowers VREP by the 80 mV of Vbe that the sparse followers save, so VREP equals VDET at target. 20 um wide for a small spread of its own} 1330 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 270 0 0 {name=l105 lab=RE}
C {lab_pin.sym} 1300 330 0 0 {name=l106 lab=VREP}
