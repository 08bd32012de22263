v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kokum_cmp: StrongARM comparator} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -250 0 1 {name=p4 lab=CMP}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -190 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MF1 l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 um2 for offset, in its own well on LP to avoid body effect} -100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=LP}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=LP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MF2 l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MF1} 200 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=LN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=LN}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 8 fF on CLK for its 1 kOhm source} 500 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=CLKB}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=CLKB}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MC3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts the reset promptly} 1100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 lab=CLKD}
C {lab_pin.sym} 1080 0 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 1120 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MC4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the tail and reset gates (about 40 fF) on the strobe edge} 1400 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=CLKD}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MT l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail drops under 20 mV and keeps the pair's drive} -100 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 270 0 1 {name=l25 lab=T}
C {lab_pin.sym} -120 300 0 0 {name=l26 lab=CLKD}
C {lab_pin.sym} -80 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MI1 l=0.25u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2 for offset at 3.9 mV um} 200 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l29 lab=XN}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=LP}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=T}
C {lab_pin.sym} 220 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MI2 l=0.25u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MI1} 500 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=XP}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=LN}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=T}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=ML1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u against the output loads sets the regeneration at slow} 800 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=ON}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=OP}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=XN}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=ML2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l41 lab=OP}
C {lab_pin.sym} 1080 300 0 0 {name=l42 lab=ON}
C {lab_pin.sym} 1120 330 0 1 {name=l43 lab=XP}
C {lab_pin.sym} 1120 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=ML3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to ML1, as the outputs cross near 0.55 V at slow} 1400 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=OP}
C {lab_pin.sym} 1420 330 0 1 {name=l47 lab=ON}
C {lab_pin.sym} 1420 300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=ML4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -120 600 0 0 {name=l50 lab=ON}
C {lab_pin.sym} -80 630 0 1 {name=l51 lab=OP}
C {lab_pin.sym} -80 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clears XN within the reset half cycle} 200 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=CLKD}
C {lab_pin.sym} 220 630 0 1 {name=l55 lab=XN}
C {lab_pin.sym} 220 600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l58 lab=CLKD}
C {lab_pin.sym} 520 630 0 1 {name=l59 lab=XP}
C {lab_pin.sym} 520 600 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MR3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores a fallen output within the reset phase to avoid memory} 800 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=CLKD}
C {lab_pin.sym} 820 630 0 1 {name=l63 lab=ON}
C {lab_pin.sym} 820 600 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MR4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1080 600 0 0 {name=l66 lab=CLKD}
C {lab_pin.sym} 1120 630 0 1 {name=l67 lab=OP}
C {lab_pin.sym} 1120 600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal small loads on ON and OP whatever the latch holds} 1400 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 1 {name=l69 lab=SN}
C {lab_pin.sym} 1380 600 0 0 {name=l70 lab=ON}
C {lab_pin.sym} 1420 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 900 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 870 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -120 900 0 0 {name=l74 lab=ON}
C {lab_pin.sym} -80 930 0 1 {name=l75 lab=SN}
C {lab_pin.sym} -80 900 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l77 lab=SP}
C {lab_pin.sym} 180 900 0 0 {name=l78 lab=OP}
C {lab_pin.sym} 220 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 480 900 0 0 {name=l82 lab=OP}
C {lab_pin.sym} 520 930 0 1 {name=l83 lab=SP}
C {lab_pin.sym} 520 900 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set and reset pull down and overcome the keepers, faster than a NOR pull-up} 800 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 1 {name=l85 lab=QB}
C {lab_pin.sym} 780 900 0 0 {name=l86 lab=SN}
C {lab_pin.sym} 820 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1080 900 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1120 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 900 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keepers hold the decision through reset} 1400 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 870 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1420 930 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 1420 900 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1200 0 0 {name=MQ4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1170 0 1 {name=l97 lab=Q}
C {lab_pin.sym} -120 1200 0 0 {name=l98 lab=SP}
C {lab_pin.sym} -80 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -80 1200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MQ5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 180 1200 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 220 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MQ6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l106 lab=QB}
C {lab_pin.sym} 520 1230 0 1 {name=l107 lab=Q}
C {lab_pin.sym} 520 1200 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output buffer} 800 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l109 lab=QI}
C {lab_pin.sym} 780 1200 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 820 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1080 1200 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1120 1230 0 1 {name=l115 lab=QI}
C {lab_pin.sym} 1120 1200 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l117 lab=CMP}
C {lab_pin.sym} 1380 1200 0 0 {name=l118 lab=QI}
C {lab_pin.sym} 1420 1230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1500 0 0 {name=MO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -120 1500 0 0 {name=l122 lab=QI}
C {lab_pin.sym} -80 1530 0 1 {name=l123 lab=CMP}
C {lab_pin.sym} -80 1500 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/rppd.sym} -100 1800 0 0 {name=RB1 w=0.5e-6 l=13.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7 kOhm follower load, about 15 uA} -70 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 1770 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} -100 1830 0 0 {name=l126 lab=LP}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RB2 w=0.5e-6 l=13.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 200 1830 0 0 {name=l128 lab=LN}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {wire to the logic, estimated} 530 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1770 0 0 {name=l129 lab=CMP}
C {lab_pin.sym} 500 1830 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wires in the cell, estimated} 830 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1770 0 0 {name=l131 lab=CLKD}
C {lab_pin.sym} 800 1830 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1800 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 0 {name=l133 lab=ON}
C {lab_pin.sym} 1100 1830 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l135 lab=OP}
C {lab_pin.sym} 1400 1830 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 1800 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l137 lab=LP}
C {lab_pin.sym} 1700 1830 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l139 lab=LN}
C {lab_pin.sym} 2000 1830 0 0 {name=l140 lab=VSS}
