.subckt write_driver wen din dl dlb vdd vss mm_periphery=1

* data and enable complements
xdin_up din_n din vdd vdd sg13_lv_pmos w=1.2u l=0.13u mm_ok={mm_periphery} $ one pull-down gate
xdin_down din_n din vss vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_periphery} $ one pull-down gate
xwen_up wen_n wen vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm_periphery} $ one hold enable gate
xwen_down wen_n wen vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_periphery} $ one hold enable gate

* pull-downs
xenable_dl dl wen sink_dl vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_periphery} $ write low through the mux and bitline, under 1 ns at sf
xdata_dl sink_dl din_n vss vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_periphery} $ din = 0 pulls dl
xenable_dlb dlb wen sink_dlb vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_periphery} $ write low through the mux and bitline, under 1 ns at sf
xdata_dlb sink_dlb din vss vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_periphery} $ din = 1 pulls dlb

* hold of the high data line
* The pair is opened on reads by a series PMOS on wen_n. Left on, it latched the data lines kicked
* by sae and added the mismatch of its small devices to the input offset.
xhold_enable hold_top wen_n vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_periphery} $ twice the hold width, in series
xhold_dl dl dlb hold_top vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_periphery} $ holds dl at vdd while dlb is pulled, small to keep dl light for reads
xhold_dlb dlb dl hold_top vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_periphery} $ holds dlb at vdd while dl is pulled

.ends write_driver
