* KOKUM reference current source
* A PTAT reference, 50 uA at 27 C, with its output resistance.

.subckt kokum_iref_source VDD OUT
biref VDD OUT i={50u*(temper+273.15)/300.15}
riref VDD OUT 1meg
.ends kokum_iref_source
