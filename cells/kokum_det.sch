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
C {sg13g2_pr/npn13G2.sym} -100 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {replica followers match Q1 and Q2} -100 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -120 300 0 0 {name=l20 lab=VTGT}
C {lab_pin.sym} -80 330 0 1 {name=l21 lab=VREP}
C {lab_pin.sym} -80 300 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l24 lab=VTGT}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=VREP}
C {lab_pin.sym} 220 300 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C2 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
T {same hold as C1} 530 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 270 0 0 {name=l27 lab=VREP}
C {lab_pin.sym} 500 330 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=VREP}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=RS}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M4 l=0.5u w=600u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
T {7.5x the detector sink: each replica device carries the peak current of Q1 or Q2, so VREP equals VDET at target (5.9x and 9.5x read 13 mV off either way)} 1100 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 270 0 1 {name=l33 lab=RS}
C {lab_pin.sym} 1080 300 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1120 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {wire to the comparator, estimated} -70 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 570 0 0 {name=l37 lab=VDET}
C {lab_pin.sym} -100 630 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l39 lab=VREP}
C {lab_pin.sym} 200 630 0 0 {name=l40 lab=VSS}
