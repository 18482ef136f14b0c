.include control.spice
.include row_decoder.spice
.include array.spice
.include sense_timer.spice
.include core.spice

.subckt howlatch clk en we row0 row1 row2 row3 col0 col1 din robust dout vdd vss
xslice clk en we row0 row1 row2 row3 col0 col1 din robust dout vdd vdd vdd vdd vdd vdd vss howlatch_supplies
.ends howlatch

* The same slice with a supply pin for each block, so that the read bench can take each block's share
* of the energy. Every other bench uses howlatch, which ties them together.
.subckt howlatch_supplies clk en we row0 row1 row2 row3 col0 col1 din robust dout
+ vdd_control vdd_decoder vdd_array vdd_timer vdd_core vdd_sense vss

xcontrol clk en we sae saeb pre_n wlen wen col_en sense_go vdd_control vss control
xdecoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss row_decoder
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd_array vss array
xtimer sense_go robust sae saeb vdd_timer vss sense_timer
xcore pre_n col0 col1 col_en wen din sae saeb bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dout vdd_core vdd_sense vss core

* wires between blocks, about 30 um each
xcsae sae vss cparasitic c=4f
xcsaeb saeb vss cparasitic c=4f
xcpre pre_n vss cparasitic c=6f
xcwlen wlen vss cparasitic c=4f
xccol col_en vss cparasitic c=4f
xcwen wen vss cparasitic c=3f
xcgo sense_go vss cparasitic c=3f

.ends howlatch_supplies
