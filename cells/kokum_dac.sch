v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kokum_dac: tail current DAC, 12 fixed units and 4 binary bits of 200 uA} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -460 0 1 {name=p1 lab=E}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=IREF}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -370 0 0 {name=p4 lab=T3}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=T2}
C {ipin.sym} -400 -310 0 0 {name=p6 lab=T1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=T0}
C {iopin.sym} -400 -250 0 1 {name=p8 lab=NBIAS}
C {iopin.sym} -400 -220 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 -190 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}
T {reference diode at IREF, the mirror unit of 50 uA} 40 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MF l=0.5u w=960u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=DF}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 220 0 0 1 {name=l18 lab=VSS}
T {12 fixed units, 2.4 mA} 240 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=D3}
C {lab_pin.sym} 420 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=NBIAS}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=VSS}
T {bit 3, 8 units} 440 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=D2}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=NBIAS}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=VSS}
T {bit 2, 4 units} 640 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l27 lab=D1}
C {lab_pin.sym} 820 30 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=NBIAS}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=VSS}
T {bit 1, 2 units} 840 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M0 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 lab=D0}
C {lab_pin.sym} 1020 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=NBIAS}
C {lab_pin.sym} 1020 0 0 1 {name=l34 lab=VSS}
T {bit 0, 1 unit} 1040 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=SF l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l35 lab=E}
C {lab_pin.sym} 220 -170 0 1 {name=l36 lab=DF}
C {lab_pin.sym} 180 -200 0 0 {name=l37 lab=GF}
C {lab_pin.sym} 220 -200 0 1 {name=l38 lab=VSS}
T {series switch, about 20 mV at full current} 240 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=S3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l39 lab=E}
C {lab_pin.sym} 420 -170 0 1 {name=l40 lab=D3}
C {lab_pin.sym} 380 -200 0 0 {name=l41 lab=G3}
C {lab_pin.sym} 420 -200 0 1 {name=l42 lab=VSS}
T {scaled with its bit for equal drop} 440 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=S2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=E}
C {lab_pin.sym} 620 -170 0 1 {name=l44 lab=D2}
C {lab_pin.sym} 580 -200 0 0 {name=l45 lab=G2}
C {lab_pin.sym} 620 -200 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=S1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l47 lab=E}
C {lab_pin.sym} 820 -170 0 1 {name=l48 lab=D1}
C {lab_pin.sym} 780 -200 0 0 {name=l49 lab=G1}
C {lab_pin.sym} 820 -200 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=S0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l51 lab=E}
C {lab_pin.sym} 1020 -170 0 1 {name=l52 lab=D0}
C {lab_pin.sym} 980 -200 0 0 {name=l53 lab=G0}
C {lab_pin.sym} 1020 -200 0 1 {name=l54 lab=VSS}
T {The mirror gates stay on NBIAS through a disable so that the tail starts within picoseconds of EN.} 0 -300 0 0 0.2 0.2 {}
T {EN and the bits switch the series devices instead of the large gate capacitance.} 0 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=PE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l55 lab=ENB}
C {lab_pin.sym} 20 270 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 20 300 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l59 lab=ENB}
C {lab_pin.sym} 20 430 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 20 400 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=PE2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l63 lab=GF}
C {lab_pin.sym} 220 270 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 220 300 0 1 {name=l66 lab=VDD}
T {drives the fixed switch gate} 240 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=NE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l67 lab=GF}
C {lab_pin.sym} 220 430 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 220 400 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=PA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=N3}
C {lab_pin.sym} 420 570 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l73 lab=T3}
C {lab_pin.sym} 420 600 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=PB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l75 lab=N3}
C {lab_pin.sym} 420 670 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l77 lab=EN}
C {lab_pin.sym} 420 700 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=NA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l79 lab=N3}
C {lab_pin.sym} 420 830 0 1 {name=l80 lab=X3}
C {lab_pin.sym} 380 800 0 0 {name=l81 lab=T3}
C {lab_pin.sym} 420 800 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=NB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l83 lab=X3}
C {lab_pin.sym} 420 930 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l85 lab=EN}
C {lab_pin.sym} 420 900 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=PD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l87 lab=G3}
C {lab_pin.sym} 620 570 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l89 lab=N3}
C {lab_pin.sym} 620 600 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=ND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l91 lab=G3}
C {lab_pin.sym} 620 730 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l93 lab=N3}
C {lab_pin.sym} 620 700 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=PA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l95 lab=N2}
C {lab_pin.sym} 820 570 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l97 lab=T2}
C {lab_pin.sym} 820 600 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=PB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l99 lab=N2}
C {lab_pin.sym} 820 670 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=l101 lab=EN}
C {lab_pin.sym} 820 700 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=NA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l103 lab=N2}
C {lab_pin.sym} 820 830 0 1 {name=l104 lab=X2}
C {lab_pin.sym} 780 800 0 0 {name=l105 lab=T2}
C {lab_pin.sym} 820 800 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=NB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l107 lab=X2}
C {lab_pin.sym} 820 930 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 820 900 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=PD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l111 lab=G2}
C {lab_pin.sym} 1020 570 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l113 lab=N2}
C {lab_pin.sym} 1020 600 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=ND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l115 lab=G2}
C {lab_pin.sym} 1020 730 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l117 lab=N2}
C {lab_pin.sym} 1020 700 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=PA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l119 lab=N1}
C {lab_pin.sym} 1220 570 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l121 lab=T1}
C {lab_pin.sym} 1220 600 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=PB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l123 lab=N1}
C {lab_pin.sym} 1220 670 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1180 700 0 0 {name=l125 lab=EN}
C {lab_pin.sym} 1220 700 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=NA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l127 lab=N1}
C {lab_pin.sym} 1220 830 0 1 {name=l128 lab=X1}
C {lab_pin.sym} 1180 800 0 0 {name=l129 lab=T1}
C {lab_pin.sym} 1220 800 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=NB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l131 lab=X1}
C {lab_pin.sym} 1220 930 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l133 lab=EN}
C {lab_pin.sym} 1220 900 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=PD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l135 lab=G1}
C {lab_pin.sym} 1420 570 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l137 lab=N1}
C {lab_pin.sym} 1420 600 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=ND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l139 lab=G1}
C {lab_pin.sym} 1420 730 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l141 lab=N1}
C {lab_pin.sym} 1420 700 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=PA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l143 lab=N0}
C {lab_pin.sym} 1620 570 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l145 lab=T0}
C {lab_pin.sym} 1620 600 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=PB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l147 lab=N0}
C {lab_pin.sym} 1620 670 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1580 700 0 0 {name=l149 lab=EN}
C {lab_pin.sym} 1620 700 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=NA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l151 lab=N0}
C {lab_pin.sym} 1620 830 0 1 {name=l152 lab=X0}
C {lab_pin.sym} 1580 800 0 0 {name=l153 lab=T0}
C {lab_pin.sym} 1620 800 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=NB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l155 lab=X0}
C {lab_pin.sym} 1620 930 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l157 lab=EN}
C {lab_pin.sym} 1620 900 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=PD0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l159 lab=G0}
C {lab_pin.sym} 1820 570 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l161 lab=N0}
C {lab_pin.sym} 1820 600 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=ND0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l163 lab=G0}
C {lab_pin.sym} 1820 730 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1780 700 0 0 {name=l165 lab=N0}
C {lab_pin.sym} 1820 700 0 1 {name=l166 lab=VSS}
T {Bit gate: Tk AND EN, a NAND and an inverter sized for the switch gate.} 400 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=RF w=0.5e-6 l=2.0e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l901 lab=IREF}
C {lab_pin.sym} 0 -170 0 0 {name=l902 lab=NBIAS}
T {about 6 kOhm, filters the reference noise into the mirror gates} 20 -165 0 0 0.2 0.2 {}
