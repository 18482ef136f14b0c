* the slice with a supply for each block, shared by the read benches

* A relative tolerance of 1e-3 is enough for logic levels and edges and cuts the run time by 40 %.
* A 10 Gohm shunt on every node lets the operating point converge at ss_1p08V_m40C, where the nodes
* between the timer's long devices and their switches are held only by leakage.
.option reltol=1e-3 rshunt=1e10

vdrive vdrive 0 {vdd}
vcontrol vdd_control 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
varray vdd_array 0 {vdd}
vtimer vdd_timer 0 {vdd}
vcore vdd_core 0 {vdd}
vsense vdd_sense 0 {vdd}
xslice clk en we row0 row1 row2 row3 col0 col1 din robust dout vdd_control vdd_decoder vdd_array vdd_timer vdd_core vdd_sense 0 howlatch_supplies

* dout load, a kit flip-flop input
xhigh high vdrive 0 sg13g2_tiehi
xlow low vdrive 0 sg13g2_tielo
xcapture q qn low dout high vdrive 0 sg13g2_dfrbp_1

.control
set wr_singlescale
set wr_vecnames
save clk dout xslice.sae xslice.saeb xslice.xcore.dl xslice.xcore.dlb xslice.xcore.xsa_di xslice.xcore.xsa_dib xslice.wl0 xslice.wl15
+ xslice.bl0 xslice.blb0 xslice.bl1 xslice.blb1 xslice.bl2 xslice.blb2 xslice.bl3 xslice.blb3
+ vcontrol#branch vdecoder#branch varray#branch vtimer#branch vcore#branch vsense#branch
run
wrdata read.txt v(clk) v(dout) v(xslice.sae) v(xslice.saeb) v(xslice.xcore.dl) v(xslice.xcore.dlb) v(xslice.xcore.xsa_di) v(xslice.xcore.xsa_dib) v(xslice.wl0) v(xslice.wl15)
+ v(xslice.bl0) v(xslice.blb0) v(xslice.bl1) v(xslice.blb1) v(xslice.bl2) v(xslice.blb2) v(xslice.bl3) v(xslice.blb3)
+ i(vcontrol) i(vdecoder) i(varray) i(vtimer) i(vcore) i(vsense)
.endc
