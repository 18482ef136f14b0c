.subckt precharge pre_n bl blb vdd mm_periphery=1
xpull_bl bl pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm_periphery} $ restores a written data line well within the precharge phase at ss, no wider because its channel charge lifts the floating lines above vdd as pre_n rises
xpull_blb blb pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm_periphery} $ mirror of pull_bl
xequalize bl pre_n blb vdd sg13_lv_pmos w=0.22u l=0.13u mm_ok={mm_periphery} $ only shares charge, near the least width
.ends precharge
