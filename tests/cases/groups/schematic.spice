.include pair.spice

.subckt amplifier inp inn out vdd vss mm_input=1 mm_load=1
xpair inp inn left right vdd vss pair mm_ok_pair={mm_input}
xload out left vdd vdd sg13_lv_pmos w=1u l=0.5u mm_ok={mm_load}
xtail tail vdd vss vss sg13_lv_nmos w=1u l=0.5u mm_ok=1
.ends amplifier
