* the slice's input network around the core, shared by the offset fixture and sense_amp_block

* A 10 Gohm shunt on every node lets the first operating point converge at sf_1p08V_m40C, where 12 of
* 50 samples found none without it and 1 Tohm still left 5. It draws 0.1 nA at 1 V, far below the
* currents that set the offset.
.option rshunt=1e10

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* split held on the line capacitance
* The sources set the selected bitlines, and through the column select the data lines, by switches
* that open just before sae. The lines sit at vdd until the sense amplifier's
* input reset is released and only then move to the split, as they do in a read once the wordline
* rises. At sae the split sits on the bitline and data-line capacitance with nothing driving it. The
* switches draw no mismatch and kick both sides alike.
bmovep movep 0 v = v(vdd) + (v(sourcep) - v(vdd)) * v(apply) / v(vdrive)
bmoven moven 0 v = v(vdd) + (v(sourcen) - v(vdd)) * v(apply) / v(vdrive)
xsetbl bl0 float movep vdd sg13_lv_pmos w=3u l=0.13u mm_ok=0
xsetblb blb0 float moven vdd sg13_lv_pmos w=3u l=0.13u mm_ok=0
xcbl0 bl0 0 cparasitic c=25f
xcblb0 blb0 0 cparasitic c=25f

* unselected columns
rbl1 bl1 vdd 1k
rbl2 bl2 vdd 1k
rbl3 bl3 vdd 1k
rblb1 blb1 vdd 1k
rblb2 blb2 vdd 1k
rblb3 blb3 vdd 1k

* controls from kit drivers: precharge off, column 0, reads with the release of control
xdclk clk clock vdrive 0 sg13g2_buf_2
xdhold hold clock vdrive 0 sg13g2_buf_2
xhigh high vdrive 0 sg13g2_tiehi
xlow low vdrive 0 sg13g2_tielo
xden en high vdrive 0 sg13g2_buf_2
xdwe we low vdrive 0 sg13g2_buf_2
xdcol0 col0 low vdrive 0 sg13g2_buf_2
xdcol1 col1 low vdrive 0 sg13g2_buf_2
xddin din low vdrive 0 sg13g2_buf_2
xdrob robust low vdrive 0 sg13g2_buf_2
xcontrol clk en we sae saeb pre_n wlen wen col_en_control sense_go vdd 0 control mm_control={mm_logic}

* split timing
* The split starts to move a buffer after pre_n rises, once the sense amplifier's input reset is off.
* The sense timer starts from a delayed copy of sense_go, which also opens the switches, so that the
* split settles through the column select before sae. In the slice the wordline does this.
xdapply apply pre_n vdrive 0 sg13g2_buf_1
xdgo1 go1 sense_go vdrive 0 sg13g2_dlygate4sd3_1
xdgo2 float go1 vdrive 0 sg13g2_dlygate4sd3_1

* column select
* While clk is low the select is held on, so the data lines follow the bitlines. A late copy of the
* clock hands the select to control after control has raised it, and control releases it at saeb.
xdlate1 late1 hold vdrive 0 sg13g2_buf_1
xdlate2 late2 late1 vdrive 0 sg13g2_buf_1
xdlate3 late3 late2 vdrive 0 sg13g2_buf_1
xdlate4 late4 late3 vdrive 0 sg13g2_buf_1
xdearly early late4 vdrive 0 sg13g2_inv_1
xdcolen col_en col_en_control early vdrive 0 sg13g2_or2_1

xtimer float robust sae saeb vdd 0 sense_timer mm_timer={mm_logic}
xdut pre_n col0 col1 col_en wen din sae saeb bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dout vdd vdd_sense 0 core
+ mm_input={mm_input} mm_load={mm_load} mm_second={mm_second} mm_periphery={mm_periphery}

* loads of the outputs that the core does not take
xcpre pre_n 0 cparasitic c=6f $ wire, as in the slice
xcwlen wlen 0 cparasitic c=25f $ sixteen wordline driver inputs and the spine, as in control_block

* output load
xff q qn low dout high vdrive 0 sg13g2_dfrbp_1
