v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kokum_dac: tail current DAC, 12 fixed units and 4 binary bits of 226 uA} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -660 0 1 {name=p1 lab=E}
C {ipin.sym} -400 -630 0 0 {name=p2 lab=IREF}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -570 0 0 {name=p4 lab=T3}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=T2}
C {ipin.sym} -400 -510 0 0 {name=p6 lab=T1}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=T0}
C {iopin.sym} -400 -450 0 1 {name=p8 lab=NBIAS}
C {iopin.sym} -400 -420 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 -390 0 1 {name=p10 lab=VSS}
T {Reference and NBIAS driver} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MRC l=0.5u w=17.7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=NREF}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {cascode diode, biases MN1C} 40 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MREF l=0.5u w=17.7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=NREF}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=NREF}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
T {reference diode, 2.69 uA/um, the density of MD} 40 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -150 0 0 {name=RF w=0.5e-6 l=20e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l9 lab=NREF}
C {lab_pin.sym} 300 -120 0 0 {name=l10 lab=NBIAS}
T {about 55 kOhm: holds NBIAS while EN is low, decouples the reference from the driver} 320 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN1C l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l11 lab=PG}
C {lab_pin.sym} 620 -270 0 1 {name=l12 lab=NS}
C {lab_pin.sym} 580 -300 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 620 -300 0 1 {name=l14 lab=VSS}
T {holds MN1 at the reference drain voltage} 640 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MN1 l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l15 lab=NS}
C {lab_pin.sym} 620 -120 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 580 -150 0 0 {name=l17 lab=NREF}
C {lab_pin.sym} 620 -150 0 1 {name=l18 lab=VSS}
T {8x reference, 400 uA keeps PG fast} 640 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP1 l=0.2u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=PQ}
C {lab_pin.sym} 920 -330 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 920 -300 0 1 {name=l22 lab=VDD}
T {short L keeps PG fast after EN} 940 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=SP1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -120 0 1 {name=l23 lab=PG}
C {lab_pin.sym} 920 -180 0 1 {name=l24 lab=PQ}
C {lab_pin.sym} 880 -150 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l26 lab=VDD}
T {copy of SP, so MP1 and MP2 see equal drain voltages} 940 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP2 l=0.2u w=280u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 lab=PD}
C {lab_pin.sym} 1220 -330 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 1220 -300 0 1 {name=l30 lab=VDD}
T {10x MP1, 4 mA into MD} 1240 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=SP l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 1220 -180 0 1 {name=l32 lab=PD}
C {lab_pin.sym} 1180 -150 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 1220 -150 0 1 {name=l34 lab=VDD}
T {EN gate of the driver current, n-well on VDD like its copy SP1} 1240 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MD l=0.5u w=1600u ng=320 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 1520 -270 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1480 -300 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 1520 -300 0 1 {name=l38 lab=VSS}
T {80x reference at 4 mA: NBIAS at the reference density, about 30 Ohm} 1540 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=SN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 1820 -270 0 1 {name=l40 lab=NBIAS}
C {lab_pin.sym} 1780 -300 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 1820 -300 0 1 {name=l42 lab=VSS}
T {closes MD as a diode while EN is high} 1840 -265 0 0 0.2 0.2 {}
T {MD drives NBIAS from about 30 Ohm while EN is high, so a step of the mirror drains settles in about a nanosecond.} 0 -400 0 0 0.2 0.2 {}
T {While EN is low, SP and SN open and MREF holds NBIAS through RF at the same density.} 0 -380 0 0 0.2 0.2 {}
T {Mirror units: one unit is 80 um against the 17.7 um reference, 226 uA, which centres band code 31 at slow and band code 0 at fast between their range ends on the extraction} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MF l=0.5u w=960u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l43 lab=XF}
C {lab_pin.sym} 20 230 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l45 lab=NBIAS}
C {lab_pin.sym} 20 200 0 1 {name=l46 lab=VSS}
T {12 fixed units, 2.4 mA} 40 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.5u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l47 lab=X3}
C {lab_pin.sym} 320 230 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l49 lab=NBIAS}
C {lab_pin.sym} 320 200 0 1 {name=l50 lab=VSS}
T {bit 3, 8 units} 340 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l51 lab=X2}
C {lab_pin.sym} 620 230 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l53 lab=NBIAS}
C {lab_pin.sym} 620 200 0 1 {name=l54 lab=VSS}
T {bit 2, 4 units} 640 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M1 l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l55 lab=X1}
C {lab_pin.sym} 920 230 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l57 lab=NBIAS}
C {lab_pin.sym} 920 200 0 1 {name=l58 lab=VSS}
T {bit 1, 2 units} 940 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M0 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l59 lab=X0}
C {lab_pin.sym} 1220 230 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l61 lab=NBIAS}
C {lab_pin.sym} 1220 200 0 1 {name=l62 lab=VSS}
T {bit 0, 1 unit} 1240 235 0 0 0.2 0.2 {}
T {Each bit is steered between E and DUM, so its mirror drain never falls to VSS when a bit changes.} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=SF l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l63 lab=E}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=XF}
C {lab_pin.sym} -20 450 0 0 {name=l65 lab=ENF}
C {lab_pin.sym} 20 450 0 1 {name=l66 lab=VSS}
T {series switch, about 20 mV at full current} 40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=S3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l67 lab=E}
C {lab_pin.sym} 320 480 0 1 {name=l68 lab=X3}
C {lab_pin.sym} 280 450 0 0 {name=l69 lab=GE3}
C {lab_pin.sym} 320 450 0 1 {name=l70 lab=VSS}
T {scaled with its bit for equal drop} 340 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=S2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l71 lab=E}
C {lab_pin.sym} 620 480 0 1 {name=l72 lab=X2}
C {lab_pin.sym} 580 450 0 0 {name=l73 lab=GE2}
C {lab_pin.sym} 620 450 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=S1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l75 lab=E}
C {lab_pin.sym} 920 480 0 1 {name=l76 lab=X1}
C {lab_pin.sym} 880 450 0 0 {name=l77 lab=GE1}
C {lab_pin.sym} 920 450 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=S0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l79 lab=E}
C {lab_pin.sym} 1220 480 0 1 {name=l80 lab=X0}
C {lab_pin.sym} 1180 450 0 0 {name=l81 lab=GE0}
C {lab_pin.sym} 1220 450 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=SD3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l83 lab=DUM}
C {lab_pin.sym} 320 630 0 1 {name=l84 lab=X3}
C {lab_pin.sym} 280 600 0 0 {name=l85 lab=GD3}
C {lab_pin.sym} 320 600 0 1 {name=l86 lab=VSS}
T {matches its E switch} 340 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=SD2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l87 lab=DUM}
C {lab_pin.sym} 620 630 0 1 {name=l88 lab=X2}
C {lab_pin.sym} 580 600 0 0 {name=l89 lab=GD2}
C {lab_pin.sym} 620 600 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=SD1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l91 lab=DUM}
C {lab_pin.sym} 920 630 0 1 {name=l92 lab=X1}
C {lab_pin.sym} 880 600 0 0 {name=l93 lab=GD1}
C {lab_pin.sym} 920 600 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=SD0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l95 lab=DUM}
C {lab_pin.sym} 1220 630 0 1 {name=l96 lab=X0}
C {lab_pin.sym} 1180 600 0 0 {name=l97 lab=GD0}
C {lab_pin.sym} 1220 600 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 450 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 420 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1580 450 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1620 480 0 1 {name=l101 lab=DUM}
C {lab_pin.sym} 1620 450 0 1 {name=l102 lab=VSS}
T {DUM about one Vbe below VDD, near E; Nx 2 keeps the drop small at 3 mA} 1640 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MB l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l103 lab=DUM}
C {lab_pin.sym} 1620 630 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l105 lab=NBIAS}
C {lab_pin.sym} 1620 600 0 1 {name=l106 lab=VSS}
T {50 uA bleed: QD never idles at zero current} 1640 635 0 0 0.2 0.2 {}
T {EN buffers} 0 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=PE1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l107 lab=ENB}
C {lab_pin.sym} 20 820 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} -20 850 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 20 850 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=NE1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l111 lab=ENB}
C {lab_pin.sym} 20 980 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} -20 950 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 20 950 0 1 {name=l114 lab=VSS}
T {sized for SP and the series GD pull-ups, so the tail starts no later after EN than with 1 um bit drivers} 40 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 850 0 0 {name=PE2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 880 0 1 {name=l115 lab=ENF}
C {lab_pin.sym} 320 820 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 280 850 0 0 {name=l117 lab=ENB}
C {lab_pin.sym} 320 850 0 1 {name=l118 lab=VDD}
T {drives the fixed switch gate} 340 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=NE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 920 0 1 {name=l119 lab=ENF}
C {lab_pin.sym} 320 980 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 280 950 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 320 950 0 1 {name=l122 lab=VSS}
T {Bit gates: GEk = EN and Tk (NAND and inverter), GDk = EN and not Tk (NOR of ENB and Tk)} 0 1080 0 0 0.2 0.2 {}
T {Gate drivers scale with their switch: strong pull-ups and weak pull-downs, so the switch that closes leads the one that opens and a mirror drain never falls towards VSS during a code change} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=PA3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1180 0 1 {name=l123 lab=N3}
C {lab_pin.sym} 20 1120 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} -20 1150 0 0 {name=l125 lab=T3}
C {lab_pin.sym} 20 1150 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=PB3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l127 lab=N3}
C {lab_pin.sym} 20 1220 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l129 lab=EN}
C {lab_pin.sym} 20 1250 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=NA3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l131 lab=N3}
C {lab_pin.sym} 20 1380 0 1 {name=l132 lab=A3}
C {lab_pin.sym} -20 1350 0 0 {name=l133 lab=T3}
C {lab_pin.sym} 20 1350 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=NB3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l135 lab=A3}
C {lab_pin.sym} 20 1480 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} -20 1450 0 0 {name=l137 lab=EN}
C {lab_pin.sym} 20 1450 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=PD3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1180 0 1 {name=l139 lab=GE3}
C {lab_pin.sym} 220 1120 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 180 1150 0 0 {name=l141 lab=N3}
C {lab_pin.sym} 220 1150 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1250 0 0 {name=ND3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l143 lab=GE3}
C {lab_pin.sym} 220 1280 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 180 1250 0 0 {name=l145 lab=N3}
C {lab_pin.sym} 220 1250 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1150 0 0 {name=PC3 l=0.13u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1180 0 1 {name=l147 lab=C3}
C {lab_pin.sym} 420 1120 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 380 1150 0 0 {name=l149 lab=T3}
C {lab_pin.sym} 420 1150 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1250 0 0 {name=PF3 l=0.13u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1280 0 1 {name=l151 lab=GD3}
C {lab_pin.sym} 420 1220 0 1 {name=l152 lab=C3}
C {lab_pin.sym} 380 1250 0 0 {name=l153 lab=ENB}
C {lab_pin.sym} 420 1250 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=NC3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l155 lab=GD3}
C {lab_pin.sym} 420 1380 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 380 1350 0 0 {name=l157 lab=T3}
C {lab_pin.sym} 420 1350 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1450 0 0 {name=NF3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l159 lab=GD3}
C {lab_pin.sym} 420 1480 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 380 1450 0 0 {name=l161 lab=ENB}
C {lab_pin.sym} 420 1450 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1150 0 0 {name=PA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1180 0 1 {name=l163 lab=N2}
C {lab_pin.sym} 620 1120 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 580 1150 0 0 {name=l165 lab=T2}
C {lab_pin.sym} 620 1150 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=PB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1280 0 1 {name=l167 lab=N2}
C {lab_pin.sym} 620 1220 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 580 1250 0 0 {name=l169 lab=EN}
C {lab_pin.sym} 620 1250 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=NA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l171 lab=N2}
C {lab_pin.sym} 620 1380 0 1 {name=l172 lab=A2}
C {lab_pin.sym} 580 1350 0 0 {name=l173 lab=T2}
C {lab_pin.sym} 620 1350 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=NB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l175 lab=A2}
C {lab_pin.sym} 620 1480 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 580 1450 0 0 {name=l177 lab=EN}
C {lab_pin.sym} 620 1450 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=PD2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1180 0 1 {name=l179 lab=GE2}
C {lab_pin.sym} 820 1120 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 780 1150 0 0 {name=l181 lab=N2}
C {lab_pin.sym} 820 1150 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=ND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l183 lab=GE2}
C {lab_pin.sym} 820 1280 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 780 1250 0 0 {name=l185 lab=N2}
C {lab_pin.sym} 820 1250 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1150 0 0 {name=PC2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1180 0 1 {name=l187 lab=C2}
C {lab_pin.sym} 1020 1120 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 980 1150 0 0 {name=l189 lab=T2}
C {lab_pin.sym} 1020 1150 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=PF2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1280 0 1 {name=l191 lab=GD2}
C {lab_pin.sym} 1020 1220 0 1 {name=l192 lab=C2}
C {lab_pin.sym} 980 1250 0 0 {name=l193 lab=ENB}
C {lab_pin.sym} 1020 1250 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1350 0 0 {name=NC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 1 {name=l195 lab=GD2}
C {lab_pin.sym} 1020 1380 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 980 1350 0 0 {name=l197 lab=T2}
C {lab_pin.sym} 1020 1350 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1450 0 0 {name=NF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 1 {name=l199 lab=GD2}
C {lab_pin.sym} 1020 1480 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 980 1450 0 0 {name=l201 lab=ENB}
C {lab_pin.sym} 1020 1450 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1150 0 0 {name=PA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1180 0 1 {name=l203 lab=N1}
C {lab_pin.sym} 1220 1120 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 1180 1150 0 0 {name=l205 lab=T1}
C {lab_pin.sym} 1220 1150 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=PB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 1 {name=l207 lab=N1}
C {lab_pin.sym} 1220 1220 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1180 1250 0 0 {name=l209 lab=EN}
C {lab_pin.sym} 1220 1250 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=NA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l211 lab=N1}
C {lab_pin.sym} 1220 1380 0 1 {name=l212 lab=A1}
C {lab_pin.sym} 1180 1350 0 0 {name=l213 lab=T1}
C {lab_pin.sym} 1220 1350 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1450 0 0 {name=NB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 1 {name=l215 lab=A1}
C {lab_pin.sym} 1220 1480 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1180 1450 0 0 {name=l217 lab=EN}
C {lab_pin.sym} 1220 1450 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1150 0 0 {name=PD1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1180 0 1 {name=l219 lab=GE1}
C {lab_pin.sym} 1420 1120 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 1380 1150 0 0 {name=l221 lab=N1}
C {lab_pin.sym} 1420 1150 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=ND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 1 {name=l223 lab=GE1}
C {lab_pin.sym} 1420 1280 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 1380 1250 0 0 {name=l225 lab=N1}
C {lab_pin.sym} 1420 1250 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1150 0 0 {name=PC1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1180 0 1 {name=l227 lab=C1}
C {lab_pin.sym} 1620 1120 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 1580 1150 0 0 {name=l229 lab=T1}
C {lab_pin.sym} 1620 1150 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=PF1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1280 0 1 {name=l231 lab=GD1}
C {lab_pin.sym} 1620 1220 0 1 {name=l232 lab=C1}
C {lab_pin.sym} 1580 1250 0 0 {name=l233 lab=ENB}
C {lab_pin.sym} 1620 1250 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=NC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 1 {name=l235 lab=GD1}
C {lab_pin.sym} 1620 1380 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1580 1350 0 0 {name=l237 lab=T1}
C {lab_pin.sym} 1620 1350 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1450 0 0 {name=NF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1420 0 1 {name=l239 lab=GD1}
C {lab_pin.sym} 1620 1480 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 1580 1450 0 0 {name=l241 lab=ENB}
C {lab_pin.sym} 1620 1450 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1150 0 0 {name=PA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1180 0 1 {name=l243 lab=N0}
C {lab_pin.sym} 1820 1120 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 1780 1150 0 0 {name=l245 lab=T0}
C {lab_pin.sym} 1820 1150 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=PB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 1 {name=l247 lab=N0}
C {lab_pin.sym} 1820 1220 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 1780 1250 0 0 {name=l249 lab=EN}
C {lab_pin.sym} 1820 1250 0 1 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1350 0 0 {name=NA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 1 {name=l251 lab=N0}
C {lab_pin.sym} 1820 1380 0 1 {name=l252 lab=A0}
C {lab_pin.sym} 1780 1350 0 0 {name=l253 lab=T0}
C {lab_pin.sym} 1820 1350 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1450 0 0 {name=NB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 1 {name=l255 lab=A0}
C {lab_pin.sym} 1820 1480 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 1780 1450 0 0 {name=l257 lab=EN}
C {lab_pin.sym} 1820 1450 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1150 0 0 {name=PD0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1180 0 1 {name=l259 lab=GE0}
C {lab_pin.sym} 2020 1120 0 1 {name=l260 lab=VDD}
C {lab_pin.sym} 1980 1150 0 0 {name=l261 lab=N0}
C {lab_pin.sym} 2020 1150 0 1 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1250 0 0 {name=ND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 1 {name=l263 lab=GE0}
C {lab_pin.sym} 2020 1280 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 1980 1250 0 0 {name=l265 lab=N0}
C {lab_pin.sym} 2020 1250 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1150 0 0 {name=PC0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1180 0 1 {name=l267 lab=C0}
C {lab_pin.sym} 2220 1120 0 1 {name=l268 lab=VDD}
C {lab_pin.sym} 2180 1150 0 0 {name=l269 lab=T0}
C {lab_pin.sym} 2220 1150 0 1 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1250 0 0 {name=PF0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1280 0 1 {name=l271 lab=GD0}
C {lab_pin.sym} 2220 1220 0 1 {name=l272 lab=C0}
C {lab_pin.sym} 2180 1250 0 0 {name=l273 lab=ENB}
C {lab_pin.sym} 2220 1250 0 1 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1350 0 0 {name=NC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1320 0 1 {name=l275 lab=GD0}
C {lab_pin.sym} 2220 1380 0 1 {name=l276 lab=VSS}
C {lab_pin.sym} 2180 1350 0 0 {name=l277 lab=T0}
C {lab_pin.sym} 2220 1350 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1450 0 0 {name=NF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1420 0 1 {name=l279 lab=GD0}
C {lab_pin.sym} 2220 1480 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 2180 1450 0 0 {name=l281 lab=ENB}
C {lab_pin.sym} 2220 1450 0 1 {name=l282 lab=VSS}
