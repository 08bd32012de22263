* small extraction with fingers, a dummy and small couplings
.subckt cell A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=3p pd=7u as=2p ps=6u w=5u l=0.5u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=5u l=0.5u pre_layout=0
X3 B G VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u pre_layout=0
X5 A B VSS VSS npn13g2 nx=1
C0 A B 0.04f
C1 A VSS 0.06f
C2 A B 0.5f
C3 B G 0.03f
.ends
