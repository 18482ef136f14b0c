* amplifier, extracted with a device that the schematic lacks
.subckt amplifier inp inn out vdd vss
X0 left inp xpair_tail vss sg13_lv_nmos w=2u l=0.6u
X1 right inp xpair_tail vss sg13_lv_nmos w=2u l=0.6u
.ends
