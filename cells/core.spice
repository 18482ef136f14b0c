.include precharge.spice
.include column_mux.spice
.include write_driver.spice
.include sense_amp.spice

.subckt core_columns pre_n col0 col1 col_en wen din bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb vdd vss
+ mm_periphery=1

* column precharge
xpre0 pre_n bl0 blb0 vdd precharge mm_periphery={mm_periphery}
xpre1 pre_n bl1 blb1 vdd precharge mm_periphery={mm_periphery}
xpre2 pre_n bl2 blb2 vdd precharge mm_periphery={mm_periphery}
xpre3 pre_n bl3 blb3 vdd precharge mm_periphery={mm_periphery}

* data lines
xpred pre_n dl dlb vdd precharge mm_periphery={mm_periphery}
xmux col0 col1 col_en bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb vdd vss column_mux mm_periphery={mm_periphery}
xwd wen din dl dlb vdd vss write_driver mm_periphery={mm_periphery}

.ends core_columns

.subckt core pre_n col0 col1 col_en wen din sae saeb bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dout vdd vdd_sense vss
+ mm_input=1 mm_load=1 mm_second=1 mm_periphery=1

xcolumns pre_n col0 col1 col_en wen din bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb vdd vss core_columns mm_periphery={mm_periphery}

* The sense amplifier has a supply pin of its own, so that a bench can take its share of the read energy.
xsa sae saeb pre_n dl dlb dout vdd_sense vss sense_amp mm_input={mm_input} mm_load={mm_load} mm_second={mm_second}

.ends core
