.include core.spice

* Two cores side by side, as they abut under the array. The lines that cross the core join at the
* boundary, and each core keeps its own bitlines, din and dout.
.subckt core_pair pre_n col0 col1 col_en wen din0 din1 sae saeb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 dout0 dout1 vdd vdd_sense vss

xleft pre_n col0 col1 col_en wen din0 sae saeb bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dout0 vdd vdd_sense vss core
xright pre_n col0 col1 col_en wen din1 sae saeb bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 dout1 vdd vdd_sense vss core

.ends core_pair
