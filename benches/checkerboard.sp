howlatch checkerboard and its inverse on rows 0, 5, 10 and 15, both settings
.include ../cells/howlatch.spice
.include checkerboard.inc

* A relative tolerance of 1e-3 is enough for logic levels and edges and cuts the run time by 40 %.
* A 10 Gohm shunt on every node lets the operating point converge at ss_1p08V_m40C, where the nodes
* between the timer's long devices and their switches are held only by leakage.
.option reltol=1e-3 rshunt=1e10

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xtop clk en we row0 row1 row2 row3 col0 col1 din robust dout vdd 0 howlatch

* dout load, a kit flip-flop input
xhigh high vdrive 0 sg13g2_tiehi
xlow low vdrive 0 sg13g2_tielo
xcapture q qn low dout high vdrive 0 sg13g2_dfrbp_1

.control
set wr_singlescale
set wr_vecnames
save dout
run
wrdata dout.txt v(dout)
.endc
.end
