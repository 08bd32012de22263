v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kokum_cmp: PMOS-input clocked comparator with SR latch} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -250 0 1 {name=p4 lab=CMP}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -190 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock inverter for the input stage} -100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=CLKB}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input tail, on while CLK is high} 500 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=T1}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.1 um2: offset, and the most current per area at 0.5 V inputs} 800 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=D1}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M5 l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 lab=T1}
C {lab_pin.sym} 1080 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1120 30 0 1 {name=l19 lab=D2}
C {lab_pin.sym} 1120 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset D1 and D2 low} 1400 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l25 lab=D2}
C {lab_pin.sym} -120 300 0 0 {name=l26 lab=CLKB}
C {lab_pin.sym} -80 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch tail straight from CLK, so the latch is live before D1 and D2 rise} 200 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l29 lab=T2}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=OA}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=OB}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=T2}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=OB}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=OA}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=T2}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1080 300 0 0 {name=l42 lab=OB}
C {lab_pin.sym} 1120 330 0 1 {name=l43 lab=OA}
C {lab_pin.sym} 1120 300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=OA}
C {lab_pin.sym} 1420 330 0 1 {name=l47 lab=OB}
C {lab_pin.sym} 1420 300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds OA and OB high in reset; 2u clears the last decision within the half cycle} -100 650 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -120 600 0 0 {name=l50 lab=D1}
C {lab_pin.sym} -80 630 0 1 {name=l51 lab=OA}
C {lab_pin.sym} -80 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=D2}
C {lab_pin.sym} 220 630 0 1 {name=l55 lab=OB}
C {lab_pin.sym} 220 600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal loads on OA and OB; outputs reset low} 500 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 570 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 480 600 0 0 {name=l58 lab=OA}
C {lab_pin.sym} 520 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=OA}
C {lab_pin.sym} 820 630 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 820 600 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 1080 600 0 0 {name=l66 lab=OB}
C {lab_pin.sym} 1120 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l70 lab=OB}
C {lab_pin.sym} 1420 630 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 1420 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch: set and reset pull down, faster than a NOR pull-up} -100 950 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 870 0 1 {name=l73 lab=Q}
C {lab_pin.sym} -120 900 0 0 {name=l74 lab=OUTN}
C {lab_pin.sym} -80 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -80 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 180 900 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 220 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper} 500 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 870 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 480 900 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 520 930 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 520 900 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l85 lab=QB}
C {lab_pin.sym} 780 900 0 0 {name=l86 lab=OUTP}
C {lab_pin.sym} 820 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1080 900 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1120 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 900 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1420 930 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 1420 900 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1170 0 1 {name=l97 lab=QI}
C {lab_pin.sym} -120 1200 0 0 {name=l98 lab=Q}
C {lab_pin.sym} -80 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -80 1200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 220 1230 0 1 {name=l103 lab=QI}
C {lab_pin.sym} 220 1200 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output falls from Q and rises from QB, each on a falling edge} 500 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1170 0 1 {name=l105 lab=CMP}
C {lab_pin.sym} 480 1200 0 0 {name=l106 lab=QI}
C {lab_pin.sym} 520 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l110 lab=QB}
C {lab_pin.sym} 820 1230 0 1 {name=l111 lab=CMP}
C {lab_pin.sym} 820 1200 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {wire to the logic, estimated} 1130 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1170 0 0 {name=l113 lab=CMP}
C {lab_pin.sym} 1100 1230 0 0 {name=l114 lab=VSS}
