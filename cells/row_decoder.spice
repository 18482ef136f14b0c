.subckt row_decoder_predecode upper lower line vdd vss
xpull_upper gate_n upper vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, takes the old line down within the precharge
xpull_lower gate_n lower vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, takes the old line down within the precharge
xstack_upper gate_n upper stack vss sg13_lv_nmos w=0.3u l=0.13u $ two high stack on one small line inverter, settles during precharge
xstack_lower stack lower vss vss sg13_lv_nmos w=0.3u l=0.13u $ two high stack
xline_up line gate_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ four driver gates and the line wire, about 10 fF, near wlen when the address moves at the clock edge
xline_down line gate_n vss vss sg13_lv_nmos w=0.2u l=0.13u $ settles during precharge
xwire line vss cparasitic c=6f $ predecode line along sixteen cell heights
.ends row_decoder_predecode

.subckt row_decoder_driver wlen lower upper wl vdd vss
xpull_wlen gate_n wlen vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ ends the wordline on the light gate_n, no wider since wlen drives sixteen
xpull_lower gate_n lower vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, acts only when the address moves while wlen is high
xpull_upper gate_n upper vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, acts only when the address moves while wlen is high
xstack_wlen gate_n wlen stack_top vss sg13_lv_nmos w=0.2u l=0.13u $ three high with wlen nearest the output because it arrives last, no wider since wlen drives sixteen
xstack_lower stack_top lower stack_bottom vss sg13_lv_nmos w=0.4u l=0.13u $ three high stack, no wider since each line drives four
xstack_upper stack_bottom upper vss vss sg13_lv_nmos w=0.4u l=0.13u $ three high stack, no wider since each line drives four
xwl_up wl gate_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ four cells and wire, about 7 fF, small so that gate_n falls and rises sooner
xwl_down wl gate_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ wordline fall stops the unselected bitlines from swinging
.ends row_decoder_driver

.subckt row_decoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
* The complements fall faster than they rise. From row 0 to row 15 the true bits rise first, and lines 1
* and 2 see both inputs high until the complement has fallen. The rise only opens the new line, which has
* to come near wlen when the address moves at the clock edge.
xrow0_up row0_n row0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ two predecode inputs, opens the new line
xrow0_down row0_n row0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ two predecode inputs, fall races the true bit
xrow1_up row1_n row1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ two predecode inputs, opens the new line
xrow1_down row1_n row1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ two predecode inputs, fall races the true bit
xrow2_up row2_n row2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ two predecode inputs, opens the new line
xrow2_down row2_n row2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ two predecode inputs, fall races the true bit
xrow3_up row3_n row3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ two predecode inputs, opens the new line
xrow3_down row3_n row3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ two predecode inputs, fall races the true bit

* predecode of row1 and row0
* The predecoders are static and wlen gates the wordline drivers, so a read of the same row moves no
* predecode line and the wordline stops two gates after wlen.
xlower0 row1_n row0_n lower0 vdd vss row_decoder_predecode
xlower1 row1_n row0 lower1 vdd vss row_decoder_predecode
xlower2 row1 row0_n lower2 vdd vss row_decoder_predecode
xlower3 row1 row0 lower3 vdd vss row_decoder_predecode

* predecode of row3 and row2
xupper0 row3_n row2_n upper0 vdd vss row_decoder_predecode
xupper1 row3_n row2 upper1 vdd vss row_decoder_predecode
xupper2 row3 row2_n upper2 vdd vss row_decoder_predecode
xupper3 row3 row2 upper3 vdd vss row_decoder_predecode

* wordline drivers
xdriver0 wlen lower0 upper0 wl0 vdd vss row_decoder_driver
xdriver1 wlen lower1 upper0 wl1 vdd vss row_decoder_driver
xdriver2 wlen lower2 upper0 wl2 vdd vss row_decoder_driver
xdriver3 wlen lower3 upper0 wl3 vdd vss row_decoder_driver
xdriver4 wlen lower0 upper1 wl4 vdd vss row_decoder_driver
xdriver5 wlen lower1 upper1 wl5 vdd vss row_decoder_driver
xdriver6 wlen lower2 upper1 wl6 vdd vss row_decoder_driver
xdriver7 wlen lower3 upper1 wl7 vdd vss row_decoder_driver
xdriver8 wlen lower0 upper2 wl8 vdd vss row_decoder_driver
xdriver9 wlen lower1 upper2 wl9 vdd vss row_decoder_driver
xdriver10 wlen lower2 upper2 wl10 vdd vss row_decoder_driver
xdriver11 wlen lower3 upper2 wl11 vdd vss row_decoder_driver
xdriver12 wlen lower0 upper3 wl12 vdd vss row_decoder_driver
xdriver13 wlen lower1 upper3 wl13 vdd vss row_decoder_driver
xdriver14 wlen lower2 upper3 wl14 vdd vss row_decoder_driver
xdriver15 wlen lower3 upper3 wl15 vdd vss row_decoder_driver

xwire_wlen wlen vss cparasitic c=6f $ wlen spine along the sixteen wordline drivers

.ends row_decoder
