.subckt precharge pre_n bl blb vdd
xpull_bl bl pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ restores a 45 fF data line from ground in 0.9 ns at ss, no wider because its overlap lifts the lines above vdd as pre_n rises
xpull_blb blb pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ mirror of pull_bl
xequalize bl pre_n blb vdd sg13_lv_pmos w=0.4u l=0.13u $ half the pull-up width, only shares charge
.ends precharge
