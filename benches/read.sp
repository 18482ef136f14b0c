howlatch read of row 15, a 0 and a 1 in each setting, against leaking cells
.include ../cells/howlatch.spice
.include read.inc

* A relative tolerance of 1e-3 is enough for logic levels and edges and cuts the run time by 40 %.
.option reltol=1e-3

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xslice clk en we row0 row1 row2 row3 col0 col1 din robust dout vdd 0 howlatch

* dout load, a kit flip-flop input
xhigh high vdrive 0 sg13g2_tiehi
xlow low vdrive 0 sg13g2_tielo
xcapture q qn low dout high vdrive 0 sg13g2_dfrbp_1

.control
set wr_singlescale
set wr_vecnames
save clk dout xslice.sae xslice.xcore.dl xslice.xcore.dlb xslice.xcore.xsa.di xslice.xcore.xsa.dib xslice.saeb vdd#branch
run
wrdata read.txt v(clk) v(dout) v(xslice.sae) v(xslice.saeb) v(xslice.xcore.dl) v(xslice.xcore.dlb) v(xslice.xcore.xsa.di) v(xslice.xcore.xsa.dib) i(vdd)
.endc
.end
