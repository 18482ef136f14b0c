.csparam stop_time=5e-9

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* inputs through the data-line loads
vinp sourcep 0 dc {vdd-0.05}
vinn sourcen 0 dc {vdd-0.05}
rinp sourcep dl 20k
rinn sourcen dlb 20k
xcdl dl 0 cparasitic c=15f
xcdlb dlb 0 cparasitic c=15f

* sense start; the timer draws no mismatch, so only the second stage does
xlow low vdrive 0 sg13g2_tielo
xdrob robust low vdrive 0 sg13g2_buf_2
vgo go 0 pwl(0 0 0.4n 0 0.45n {vdd})
xdgo sense_go go vdrive 0 sg13g2_buf_2
xtimer sense_go robust sae saeb vdd 0 sense_timer mm_timer=0
xdut sae saeb dl dlb dout vdd 0 sense_amp mm_input=0 mm_load=0

* output load
xhigh high vdrive 0 sg13g2_tiehi
xff q qn low dout high vdrive 0 sg13g2_dfrbp_1

* previous read
* The output latch starts holding a 0, so every trial of a sample follows the same previous read.
.nodeset v(xdut.q)=0
