# KOKUM core wire loads for simulation
# Adds the drawn core's wiring, read from its extraction, to the schematic core that the
# benches simulate. LVS compares the layout with the schematic without these loads.
/^\.subckt kokum_ssap /,/^\.ends/{
/^\.ends/i\
* inner nodes: about 3.8 fF to VSS, 0.7 fF between them and 0.5 fF to the tank node, extracted\
xwa A VSS cparasitic C=3.8f\
xwb B VSS cparasitic C=3.8f\
xwab A B cparasitic C=0.7f\
xwpa TP A cparasitic C=0.5f\
xwnb TN B cparasitic C=0.5f
}
/^\.subckt kokum_core /,/^\.ends/{
/^\.ends/i\
* tank spines: 36 fF to VSS and 6.5 fF between TP and TN, extracted less the unit loads above\
xwp TP VSS cparasitic C=36f\
xwn TN VSS cparasitic C=36f\
xwpn TP TN cparasitic C=6.5f
}
