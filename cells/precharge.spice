.subckt precharge pre_n bl blb vdd mm_periphery=1
xpull_bl bl pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_periphery} $ restores a written data line within the precharge phase at ss, no wider because pre_n's gate load and its channel charge lifting the floating lines both grow with it
xpull_blb blb pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_periphery} $ mirror of pull_bl
xequalize bl pre_n blb vdd sg13_lv_pmos w=0.22u l=0.13u mm_ok={mm_periphery} $ only shares charge, near the least width
.ends precharge
