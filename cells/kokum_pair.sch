v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kokum_pair: class-C cross-coupled pair} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 1 {name=p1 lab=TP}
C {iopin.sym} -400 -310 0 1 {name=p2 lab=TN}
C {iopin.sym} -400 -280 0 1 {name=p3 lab=E}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=VB}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
T {Nx 6: class-C peaks of 5 to 10 mA, density for fT at the 60 GHz band} -100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=TP}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=BP}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=E}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=TN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=BN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=E}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=C1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
T {96 fF: against about 45 fF of base with Miller, so two thirds of the swing reach the base, which holds the start-up current low at slow and 85 C} -80 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -230 0 0 {name=l9 lab=TN}
C {lab_pin.sym} -100 -170 0 0 {name=l10 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l11 lab=TP}
C {lab_pin.sym} 200 -170 0 0 {name=l12 lab=BN}
C {sg13g2_pr/rhigh.sym} -100 200 0 0 {name=R1 w=0.5e-6 l=2.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {about 5.9 kOhm: base bias, small drop at the mean base current} -80 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 170 0 0 {name=l13 lab=BP}
C {lab_pin.sym} -100 230 0 0 {name=l14 lab=VB}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=R2 w=0.5e-6 l=2.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l15 lab=BN}
C {lab_pin.sym} 200 230 0 0 {name=l16 lab=VB}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
T {0.6 pF tail: holds E through the cycle for class C} 520 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l17 lab=E}
C {lab_pin.sym} 500 30 0 0 {name=l18 lab=VSS}
