* KOKUM reference current source
* A constant 50 uA reference with its output resistance.

.subckt kokum_iref_source VDD OUT
iref VDD OUT 50u
riref VDD OUT 1meg
.ends kokum_iref_source
