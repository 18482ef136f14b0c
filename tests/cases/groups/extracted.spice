* amplifier, extracted
.subckt amplifier inp inn out vdd vss
X0 left inp xpair_tail vss sg13_lv_nmos w=1u l=0.6u
X1 xpair_tail inp left vss sg13_lv_nmos w=1u l=0.6u
X2 right inn xpair_tail vss sg13_lv_nmos w=2u l=0.6u
X3 vdd left out vdd sg13_lv_pmos w=1u l=0.5u
X4 vss vss vss vss sg13_lv_nmos w=1u l=0.6u
X5 tail vdd vss vss sg13_lv_nmos w=1u l=0.5u
C0 left vss 1.5f
.ends
