* KOKUM switched-capacitor bank

* SEL driver of one bit
.subckt kokum_bank_drive B SEL VDD VSS units=1
* first stage drives the output gates at a fan-out of about 3
xm1 NB B VDD VDD sg13_lv_pmos w={2u*units} l=0.13u ng={units} m=1
xm2 NB B VSS VSS sg13_lv_nmos w={1u*units} l=0.13u ng={units} m=1
* 8 um of PMOS a unit keeps the drop near 40 mV at tt (about 140 uA of base current a unit),
* which is small against the 0.26 V across the base resistors
xm3 SEL NB VDD VDD sg13_lv_pmos w={8u*units} l=0.13u ng={4*units} m=1
* only discharges the SEL line and the bases
xm4 SEL NB VSS VSS sg13_lv_nmos w={2u*units} l=0.13u ng={units} m=1
.ends kokum_bank_drive

.subckt kokum_bank TP TN B4 B3 B2 B1 B0 VDD VSS

* Drivers
xd4 B4 SEL4 VDD VSS kokum_bank_drive units=16
xd3 B3 SEL3 VDD VSS kokum_bank_drive units=8
xd2 B2 SEL2 VDD VSS kokum_bank_drive units=4
xd1 B1 SEL1 VDD VSS kokum_bank_drive units=2
xd0 B0 SEL0 VDD VSS kokum_bank_drive units=1

* Units, one instance each so that every unit draws its own mismatch.
* A transient that starts with units on stops at its first time point (npn13G2 in
* saturation), so raise the B pins after t = 0.
xb4u0 TP TN SEL4 VDD VSS kokum_ssap
xb4u1 TP TN SEL4 VDD VSS kokum_ssap
xb4u2 TP TN SEL4 VDD VSS kokum_ssap
xb4u3 TP TN SEL4 VDD VSS kokum_ssap
xb4u4 TP TN SEL4 VDD VSS kokum_ssap
xb4u5 TP TN SEL4 VDD VSS kokum_ssap
xb4u6 TP TN SEL4 VDD VSS kokum_ssap
xb4u7 TP TN SEL4 VDD VSS kokum_ssap
xb4u8 TP TN SEL4 VDD VSS kokum_ssap
xb4u9 TP TN SEL4 VDD VSS kokum_ssap
xb4u10 TP TN SEL4 VDD VSS kokum_ssap
xb4u11 TP TN SEL4 VDD VSS kokum_ssap
xb4u12 TP TN SEL4 VDD VSS kokum_ssap
xb4u13 TP TN SEL4 VDD VSS kokum_ssap
xb4u14 TP TN SEL4 VDD VSS kokum_ssap
xb4u15 TP TN SEL4 VDD VSS kokum_ssap
xb3u0 TP TN SEL3 VDD VSS kokum_ssap
xb3u1 TP TN SEL3 VDD VSS kokum_ssap
xb3u2 TP TN SEL3 VDD VSS kokum_ssap
xb3u3 TP TN SEL3 VDD VSS kokum_ssap
xb3u4 TP TN SEL3 VDD VSS kokum_ssap
xb3u5 TP TN SEL3 VDD VSS kokum_ssap
xb3u6 TP TN SEL3 VDD VSS kokum_ssap
xb3u7 TP TN SEL3 VDD VSS kokum_ssap
xb2u0 TP TN SEL2 VDD VSS kokum_ssap
xb2u1 TP TN SEL2 VDD VSS kokum_ssap
xb2u2 TP TN SEL2 VDD VSS kokum_ssap
xb2u3 TP TN SEL2 VDD VSS kokum_ssap
xb1u0 TP TN SEL1 VDD VSS kokum_ssap
xb1u1 TP TN SEL1 VDD VSS kokum_ssap
xb0u0 TP TN SEL0 VDD VSS kokum_ssap
.ends kokum_bank
