* npn list test: two cells, five npn13G2 under two levels
.subckt unit A B SEL VSS
xq1 A sel_b B VSS npn13G2 Nx=1
xq2 B sel_b A VSS npn13G2 Nx=1
xr1 SEL sel_b VSS rhigh w=1u l=2u
.ends unit
.subckt pair TP TN E VB VSS
XQ1 TP bp E VSS npn13G2 Nx=6
XQ2 TN bn E VSS npn13G2 Nx=6
xu1 TP TN VB VSS unit
xtop tp tn e vb 0 pair
xgen vbq vbq 0 0 npn13G2 Nx=1
.control
altermod xtop.xq1:npn13g2_nx_vbic qco=0
altermod xtop.xq2:npn13g2_nx_vbic qco=0
altermod xtop.xu1.xq1:npn13g2_nx_vbic qco=0
altermod xtop.xu1.xq2:npn13g2_nx_vbic qco=0
altermod xgen:npn13g2_nx_vbic qco=0
.endc
