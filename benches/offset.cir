.csparam stop_time=5e-9

* A 10 Gohm shunt on every node lets the first operating point converge at sf_1p08V_m40C, where 12 of
* 50 samples found none without it and 1 Tohm still left 5. It draws 0.1 nA at 1 V, far below the
* currents that set the offset.
.option rshunt=1e10

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* inputs through the bitline loads
vinp sourcep 0 dc {vdd-0.05}
vinn sourcen 0 dc {vdd-0.05}
rinp sourcep bl0 20k
rinn sourcen blb0 20k
xcbl0 bl0 0 cparasitic c=25f
xcblb0 blb0 0 cparasitic c=25f

* unselected columns
rbl1 bl1 vdd 1k
rbl2 bl2 vdd 1k
rbl3 bl3 vdd 1k
rblb1 blb1 vdd 1k
rblb2 blb2 vdd 1k
rblb3 blb3 vdd 1k

* static controls from kit drivers: precharge off, column 0 selected, write driver off
xhigh high vdrive 0 sg13g2_tiehi
xlow low vdrive 0 sg13g2_tielo
xdpre pre_n high vdrive 0 sg13g2_buf_2
xdcol0 col0 low vdrive 0 sg13g2_buf_2
xdcol1 col1 low vdrive 0 sg13g2_buf_2
xdcolen col_en high vdrive 0 sg13g2_buf_2
xdwen wen low vdrive 0 sg13g2_buf_2
xddin din low vdrive 0 sg13g2_buf_2
xdrob robust low vdrive 0 sg13g2_buf_2

* sense start
vgo go 0 pwl(0 0 0.4n 0 0.45n {vdd})
xdgo sense_go go vdrive 0 sg13g2_buf_2
xtimer sense_go robust sae saeb vdd 0 sense_timer
xdut pre_n col0 col1 col_en wen din sae saeb bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dout vdd 0 core

* output load
xff q qn low dout high vdrive 0 sg13g2_dfrbp_1

* previous read
* The output latch starts holding a 0, so every trial of a sample follows the same previous read.
.nodeset v(xdut.xsa.q)=0
