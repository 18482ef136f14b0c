.subckt column_mux_select col_en upper lower select select_n vdd vss mm_periphery=1
xpull_enable select_n col_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_periphery} $ parallel pull-up
xpull_upper select_n upper vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_periphery} $ parallel pull-up, holds an unselected select_n against leakage only, light on the address lines
xpull_lower select_n lower vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_periphery} $ parallel pull-up, holds an unselected select_n against leakage only, light on the address lines
xstack_enable select_n col_en stack_top vss sg13_lv_nmos w=1.2u l=0.13u mm_ok={mm_periphery} $ three high with col_en nearest the output because it arrives last
xstack_upper stack_top upper stack_bottom vss sg13_lv_nmos w=1.2u l=0.13u mm_ok={mm_periphery} $ three high stack
xstack_lower stack_bottom lower vss vss sg13_lv_nmos w=1.2u l=0.13u mm_ok={mm_periphery} $ three high stack
xselect_up select select_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u mm_ok={mm_periphery} $ two pass NMOS gates
xselect_down select select_n vss vss sg13_lv_nmos w=0.8u l=0.13u mm_ok={mm_periphery} $ two pass NMOS gates
.ends column_mux_select

.subckt column_mux_pass select select_n bl blb dl dlb vdd vss mm_periphery=1
xpass_bl_n bl select dl vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_periphery} $ carries the write low, sized against the cell pull-up
xpass_bl_p bl select_n dl vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_periphery} $ carries the read split near vdd
xpass_blb_n blb select dlb vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_periphery} $ carries the write low, sized against the cell pull-up
xpass_blb_p blb select_n dlb vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_periphery} $ carries the read split near vdd
.ends column_mux_pass

.subckt column_mux col0 col1 col_en bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb vdd vss mm_periphery=1

* address complements
xcol0_up col0_n col0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u mm_ok={mm_periphery} $ two select inputs and a wire across the columns, settled before col_en rises
xcol0_down col0_n col0 vss vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_periphery} $ two select inputs and a wire across the columns, settled before col_en rises
xcol1_up col1_n col1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u mm_ok={mm_periphery} $ two select inputs and a wire across the columns, settled before col_en rises
xcol1_down col1_n col1 vss vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_periphery} $ two select inputs and a wire across the columns, settled before col_en rises

* select decode
xselect0 col_en col1_n col0_n select0 select0_n vdd vss column_mux_select mm_periphery={mm_periphery}
xselect1 col_en col1_n col0 select1 select1_n vdd vss column_mux_select mm_periphery={mm_periphery}
xselect2 col_en col1 col0_n select2 select2_n vdd vss column_mux_select mm_periphery={mm_periphery}
xselect3 col_en col1 col0 select3 select3_n vdd vss column_mux_select mm_periphery={mm_periphery}

* transmission gates
xpass0 select0 select0_n bl0 blb0 dl dlb vdd vss column_mux_pass mm_periphery={mm_periphery}
xpass1 select1 select1_n bl1 blb1 dl dlb vdd vss column_mux_pass mm_periphery={mm_periphery}
xpass2 select2 select2_n bl2 blb2 dl dlb vdd vss column_mux_pass mm_periphery={mm_periphery}
xpass3 select3 select3_n bl3 blb3 dl dlb vdd vss column_mux_pass mm_periphery={mm_periphery}

.ends column_mux
