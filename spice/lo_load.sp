* LO load of a switching quad
* Bench load only, no part of the IP: 15 ohm in series with 30 fF on each of LOP and LON.

.subckt lo_load LOP LON VSS
rp LOP np 15
cp np VSS 30f
rn LON nn 15
cn nn VSS 30f
.ends lo_load
