* garbled extraction with no subcircuit
X0 A G VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u
