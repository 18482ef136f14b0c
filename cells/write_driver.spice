.subckt write_driver wen din dl dlb vdd vss

* data complement
xdin_up din_n din vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one pull-down gate
xdin_down din_n din vss vss sg13_lv_nmos w=0.6u l=0.13u $ one pull-down gate

* pull-downs
xenable_dl dl wen sink_dl vss sg13_lv_nmos w=2u l=0.13u $ write low through the mux and bitline, under 1 ns at sf
xdata_dl sink_dl din_n vss vss sg13_lv_nmos w=2u l=0.13u $ din = 0 pulls dl
xenable_dlb dlb wen sink_dlb vss sg13_lv_nmos w=2u l=0.13u $ write low through the mux and bitline, under 1 ns at sf
xdata_dlb sink_dlb din vss vss sg13_lv_nmos w=2u l=0.13u $ din = 1 pulls dlb

* hold of the high data line
xhold_dl dl dlb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds dl at vdd while dlb is pulled, small to keep dl light for reads
xhold_dlb dlb dl vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds dlb at vdd while dl is pulled

.ends write_driver
