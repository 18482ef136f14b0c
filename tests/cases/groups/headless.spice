* amplifier, extracted without its subcircuit line
X0 left inp xpair_tail vss sg13_lv_nmos w=2u l=0.6u
