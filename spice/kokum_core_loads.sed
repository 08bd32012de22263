# KOKUM core wire loads for simulation
# Adds the drawn core's wiring, read from its extraction, to the schematic core that the
# benches simulate. LVS compares the layout with the schematic without these loads.
/^\.subckt kokum_ssap /,/^\.ends/{
/^\.ends/i\
* inner nodes: about 4 fF to VSS, 1.2 fF between them and 0.5 fF to the tank node, extracted\
xwa A VSS cparasitic C=4f\
xwb B VSS cparasitic C=4f\
xwab A B cparasitic C=1.2f\
xwpa TP A cparasitic C=0.5f\
xwnb TN B cparasitic C=0.5f
}
/^\.subckt kokum_core /,/^\.ends/{
/^\.ends/i\
* tank spines: 41 fF to VSS and 6.5 fF between TP and TN, extracted less the unit loads above\
xwp TP VSS cparasitic C=41f\
xwn TN VSS cparasitic C=41f\
xwpn TP TN cparasitic C=6.5f
}
