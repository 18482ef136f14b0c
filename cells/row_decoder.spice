.subckt row_decoder_predecode wlen upper lower line vdd vss
xpull_wlen gate_n wlen vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ rise only ends the wordline, kept small to lighten wlen
xpull_upper gate_n upper vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same as pull_wlen
xpull_lower gate_n lower vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same as pull_wlen
xstack_wlen gate_n wlen stack_top vss sg13_lv_nmos w=2u l=0.13u $ three high with wlen nearest the output because it arrives last
xstack_upper stack_top upper stack_bottom vss sg13_lv_nmos w=2u l=0.13u $ three high stack
xstack_lower stack_bottom lower vss vss sg13_lv_nmos w=2u l=0.13u $ three high stack
xline_up line gate_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ drives four wordline gates and the line wire
xline_down line gate_n vss vss sg13_lv_nmos w=0.8u l=0.13u $ falling edge only ends the wordline
xwire line vss cparasitic c=6f $ predecode line along sixteen cell heights
.ends row_decoder_predecode

.subckt row_decoder_driver lower upper wl vdd vss
xpull_lower gate_n lower vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ rise only ends the wordline
xpull_upper gate_n upper vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ rise only ends the wordline
xstack_lower gate_n lower stack vss sg13_lv_nmos w=1.6u l=0.13u $ two high stack, falling edge starts the wordline
xstack_upper stack upper vss vss sg13_lv_nmos w=1.6u l=0.13u $ two high stack
xwl_up wl gate_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ four cells and wire, about 7 fF
xwl_down wl gate_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ wordline fall is not timing critical
.ends row_decoder_driver

.subckt row_decoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
xrow0_up row0_n row0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ two predecode inputs
xrow0_down row0_n row0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ two predecode inputs
xrow1_up row1_n row1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ two predecode inputs
xrow1_down row1_n row1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ two predecode inputs
xrow2_up row2_n row2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ two predecode inputs
xrow2_down row2_n row2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ two predecode inputs
xrow3_up row3_n row3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ two predecode inputs
xrow3_down row3_n row3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ two predecode inputs

* predecode of row1 and row0
xlower0 wlen row1_n row0_n lower0 vdd vss row_decoder_predecode
xlower1 wlen row1_n row0 lower1 vdd vss row_decoder_predecode
xlower2 wlen row1 row0_n lower2 vdd vss row_decoder_predecode
xlower3 wlen row1 row0 lower3 vdd vss row_decoder_predecode

* predecode of row3 and row2
xupper0 wlen row3_n row2_n upper0 vdd vss row_decoder_predecode
xupper1 wlen row3_n row2 upper1 vdd vss row_decoder_predecode
xupper2 wlen row3 row2_n upper2 vdd vss row_decoder_predecode
xupper3 wlen row3 row2 upper3 vdd vss row_decoder_predecode

* wordline drivers
xdriver0 lower0 upper0 wl0 vdd vss row_decoder_driver
xdriver1 lower1 upper0 wl1 vdd vss row_decoder_driver
xdriver2 lower2 upper0 wl2 vdd vss row_decoder_driver
xdriver3 lower3 upper0 wl3 vdd vss row_decoder_driver
xdriver4 lower0 upper1 wl4 vdd vss row_decoder_driver
xdriver5 lower1 upper1 wl5 vdd vss row_decoder_driver
xdriver6 lower2 upper1 wl6 vdd vss row_decoder_driver
xdriver7 lower3 upper1 wl7 vdd vss row_decoder_driver
xdriver8 lower0 upper2 wl8 vdd vss row_decoder_driver
xdriver9 lower1 upper2 wl9 vdd vss row_decoder_driver
xdriver10 lower2 upper2 wl10 vdd vss row_decoder_driver
xdriver11 lower3 upper2 wl11 vdd vss row_decoder_driver
xdriver12 lower0 upper3 wl12 vdd vss row_decoder_driver
xdriver13 lower1 upper3 wl13 vdd vss row_decoder_driver
xdriver14 lower2 upper3 wl14 vdd vss row_decoder_driver
xdriver15 lower3 upper3 wl15 vdd vss row_decoder_driver

xwire_wlen wlen vss cparasitic c=4f $ wlen spine to the eight predecoders

.ends row_decoder
