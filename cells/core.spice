.include precharge.spice
.include column_mux.spice
.include write_driver.spice
.include sense_amp.spice

.subckt core pre_n col0 col1 col_en wen din sae saeb bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dout vdd vss

* column precharge
xpre0 pre_n bl0 blb0 vdd precharge
xpre1 pre_n bl1 blb1 vdd precharge
xpre2 pre_n bl2 blb2 vdd precharge
xpre3 pre_n bl3 blb3 vdd precharge

* data lines
xpred pre_n dl dlb vdd precharge
xmux col0 col1 col_en bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb vdd vss column_mux
xwd wen din dl dlb vdd vss write_driver
xsa sae saeb dl dlb dout vdd vss sense_amp

* data line wire, about 40 um of Metal2 from the mux to the sense amplifier
xcdl dl vss cparasitic c=6f
xcdlb dlb vss cparasitic c=6f

.ends core
