.subckt pair inp inn left right vdd vss mm_ok_pair=1
xleft left inp tail vss sg13_lv_nmos w=2u l=0.6u mm_ok={mm_ok_pair} $ input
xright right inn tail vss sg13_lv_nmos
+ w=2u l=0.6u mm_ok={mm_ok_pair}
.ends pair
