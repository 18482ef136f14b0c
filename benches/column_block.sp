column 0 of the array with its periphery: write and read row 15

.param vdd=1.2 start=1

vdd vdd 0 {vdd}

* control and address stimulus
* A write cycle has its clock edge at 1 ns and a read cycle at 13.5 ns, on a 12.5 ns clock.
* wlen ends the read 1.2 ns after the edge, where the robust sense enable would take it down.
vpre pre_in 0 pwl(0 0 1.15n 0 1.2n {vdd} 7.85n {vdd} 7.9n 0 13.65n 0 13.7n {vdd} 20.35n {vdd} 20.4n 0)
vwlen wlen_in 0 pwl(0 0 1.15n 0 1.2n {vdd} 7.45n {vdd} 7.5n 0 13.65n 0 13.7n {vdd} 14.85n {vdd} 14.9n 0)
vcolen col_en_in 0 pwl(0 0 1.15n 0 1.2n {vdd} 7.35n {vdd} 7.4n 0 13.65n 0 13.7n {vdd} 19.85n {vdd} 19.9n 0)
vwen wen_in 0 pwl(0 0 1.15n 0 1.2n {vdd} 7.35n {vdd} 7.4n 0)
vdin din_in 0 pwl(0 {vdd*(1-start)} 1n {vdd*(1-start)})
vrow row_in 0 pwl(0 0 0.4n 0 0.45n {vdd})
vcol col_in 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
xdrive_pre pre_n pre_in vdd 0 sg13g2_buf_2
xdrive_wlen wlen wlen_in vdd 0 sg13g2_buf_2
xdrive_col_en col_en col_en_in vdd 0 sg13g2_buf_2
xdrive_wen wen wen_in vdd 0 sg13g2_buf_2
xdrive_din din din_in vdd 0 sg13g2_buf_2
xdrive_row0 row0 row_in vdd 0 sg13g2_buf_2
xdrive_row1 row1 row_in vdd 0 sg13g2_buf_2
xdrive_row2 row2 row_in vdd 0 sg13g2_buf_2
xdrive_row3 row3 row_in vdd 0 sg13g2_buf_2
xdrive_col0 col0 col_in vdd 0 sg13g2_buf_2
xdrive_col1 col1 col_in vdd 0 sg13g2_buf_2

* slice under test
xdecoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd 0 array
xprecharge0 pre_n bl0 blb0 vdd precharge
xprecharge1 pre_n bl1 blb1 vdd precharge
xprecharge2 pre_n bl2 blb2 vdd precharge
xprecharge3 pre_n bl3 blb3 vdd precharge
xprecharge_data pre_n dl dlb vdd precharge
xmux col0 col1 col_en bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 dl dlb vdd 0 column_mux
xwrite wen din dl dlb vdd 0 write_driver

* wire loads, which the core holds outside its drawn columns
xwire_bl0 bl0 0 cparasitic c=1f
xwire_bl1 bl1 0 cparasitic c=1f
xwire_bl2 bl2 0 cparasitic c=1f
xwire_bl3 bl3 0 cparasitic c=1f
xwire_blb0 blb0 0 cparasitic c=1f
xwire_blb1 blb1 0 cparasitic c=1f
xwire_blb2 blb2 0 cparasitic c=1f
xwire_blb3 blb3 0 cparasitic c=1f
xwire_dl dl 0 cparasitic c=4f
xwire_dlb dlb 0 cparasitic c=4f

* sense amplifier input pair
xinput_dl dl 0 cparasitic c=30f
xinput_dlb dlb 0 cparasitic c=30f

* Column 0 starts at {start} in every row, so row 15 is written to the opposite value
* and the other fifteen rows leak against the read that follows. Columns 1 to 3 hold a checkerboard.
.ic v(xarray.x0_0.q)={start*vdd} v(xarray.x1_0.q)={start*vdd} v(xarray.x2_0.q)={start*vdd} v(xarray.x3_0.q)={start*vdd}
+ v(xarray.x4_0.q)={start*vdd} v(xarray.x5_0.q)={start*vdd} v(xarray.x6_0.q)={start*vdd} v(xarray.x7_0.q)={start*vdd}
+ v(xarray.x8_0.q)={start*vdd} v(xarray.x9_0.q)={start*vdd} v(xarray.x10_0.q)={start*vdd} v(xarray.x11_0.q)={start*vdd}
+ v(xarray.x12_0.q)={start*vdd} v(xarray.x13_0.q)={start*vdd} v(xarray.x14_0.q)={start*vdd} v(xarray.x15_0.q)={start*vdd}
+ v(xarray.x0_1.q)=0 v(xarray.x1_1.q)={vdd} v(xarray.x2_1.q)=0 v(xarray.x3_1.q)={vdd}
+ v(xarray.x4_1.q)=0 v(xarray.x5_1.q)={vdd} v(xarray.x6_1.q)=0 v(xarray.x7_1.q)={vdd}
+ v(xarray.x8_1.q)=0 v(xarray.x9_1.q)={vdd} v(xarray.x10_1.q)=0 v(xarray.x11_1.q)={vdd}
+ v(xarray.x12_1.q)=0 v(xarray.x13_1.q)={vdd} v(xarray.x14_1.q)=0 v(xarray.x15_1.q)={vdd}
+ v(xarray.x0_2.q)={vdd} v(xarray.x1_2.q)=0 v(xarray.x2_2.q)={vdd} v(xarray.x3_2.q)=0
+ v(xarray.x4_2.q)={vdd} v(xarray.x5_2.q)=0 v(xarray.x6_2.q)={vdd} v(xarray.x7_2.q)=0
+ v(xarray.x8_2.q)={vdd} v(xarray.x9_2.q)=0 v(xarray.x10_2.q)={vdd} v(xarray.x11_2.q)=0
+ v(xarray.x12_2.q)={vdd} v(xarray.x13_2.q)=0 v(xarray.x14_2.q)={vdd} v(xarray.x15_2.q)=0
+ v(xarray.x0_3.q)=0 v(xarray.x1_3.q)={vdd} v(xarray.x2_3.q)=0 v(xarray.x3_3.q)={vdd}
+ v(xarray.x4_3.q)=0 v(xarray.x5_3.q)={vdd} v(xarray.x6_3.q)=0 v(xarray.x7_3.q)={vdd}
+ v(xarray.x8_3.q)=0 v(xarray.x9_3.q)={vdd} v(xarray.x10_3.q)=0 v(xarray.x11_3.q)={vdd}
+ v(xarray.x12_3.q)=0 v(xarray.x13_3.q)={vdd} v(xarray.x14_3.q)=0 v(xarray.x15_3.q)={vdd}

.tran 5p 21.5n

.control
* Saves are repeated after each reset, which drops device vectors from the save list.
foreach start 1 0
  alterparam start=$start
  reset
  save v(vdd) v(wlen) v(wen) v(pre_n) v(wl0) v(wl15) v(bl0) v(blb0) v(dl) v(dlb)
  save v(xarray.x15_0.q) v(xarray.x15_0.qb) v(xarray.x15_1.q) v(xarray.x15_2.q) v(xarray.x15_3.q)
  save v(xarray.x0_0.q) v(xarray.x5_0.q) v(xarray.x10_0.q) v(xarray.x14_0.q)
  save @n.xarray.x15_0.xaccess_q.nsg13_lv_nmos[ids] @n.xarray.x15_0.xaccess_qb.nsg13_lv_nmos[ids]
  save @n.xmux.xpass0.xpass_bl_n.nsg13_lv_nmos[ids] @n.xmux.xpass0.xpass_bl_p.nsg13_lv_pmos[ids]
  save @n.xmux.xpass0.xpass_blb_n.nsg13_lv_nmos[ids] @n.xmux.xpass0.xpass_blb_p.nsg13_lv_pmos[ids]
  run
  let half = v(vdd)[0]/2
  let sign = 2*$start - 1

  * wordlines quiet while the address moves
  meas tran idle_wl0 max v(wl0) from=0 to=1.1n
  meas tran idle_wl15 max v(wl15) from=0 to=1.1n
  let wl_idle_mv = 1e3*max(idle_wl0, idle_wl15)

  * write
  meas tran wen_rise when v(wen)=half rise=1
  let written = sign*(v(xarray.x15_0.q) - v(xarray.x15_0.qb))
  meas tran write_cross when written=0 fall=1
  let write_ps = 1e12*(write_cross - wen_rise)

  * precharge after the write
  let near = v(vdd)[0] - 0.01
  let lower = (v(bl0) + v(blb0) - abs(v(bl0) - v(blb0)))/2
  meas tran pre_fall when v(pre_n)=half fall=1
  meas tran restored when lower=near rise=last from=7.5n to=13n
  let precharge_ps = 1e12*(restored - pre_fall)
  let lower_data = (v(dl) + v(dlb) - abs(v(dl) - v(dlb)))/2
  meas tran restored_data when lower_data=near rise=last from=7.5n to=13n
  let dataline_precharge_ps = 1e12*(restored_data - pre_fall)

  * read
  meas tran wlen_rise when v(wlen)=half rise=2
  meas tran wl_rise when v(wl15)=half rise=2
  let wl_delay_ps = 1e12*(wl_rise - wlen_rise)
  let window_end = wl_rise + 300p
  let split = sign*(v(dlb) - v(dl))
  meas tran split_start find split at=wl_rise
  meas tran split_end find split at=window_end
  let split_mv_per_ns = (split_end - split_start)/0.3e-9*1e-6

  * cell current and line capacitance over the same window
  let cell = ((1 + sign)*@n.xarray.x15_0.xaccess_q.nsg13_lv_nmos[ids] + (1 - sign)*@n.xarray.x15_0.xaccess_qb.nsg13_lv_nmos[ids])/2
  * The kit reports ids from drain to source for NMOS and from source to drain for PMOS,
  * so the current from the data line into the bitline is the PMOS figure minus the NMOS one.
  let pass_bl = @n.xmux.xpass0.xpass_bl_p.nsg13_lv_pmos[ids] - @n.xmux.xpass0.xpass_bl_n.nsg13_lv_nmos[ids]
  let pass_blb = @n.xmux.xpass0.xpass_blb_p.nsg13_lv_pmos[ids] - @n.xmux.xpass0.xpass_blb_n.nsg13_lv_nmos[ids]
  let pass = ((1 + sign)*pass_bl + (1 - sign)*pass_blb)/2
  let falling_bl = ((1 + sign)*v(bl0) + (1 - sign)*v(blb0))/2
  let falling_dl = ((1 + sign)*v(dl) + (1 - sign)*v(dlb))/2
  meas tran cell_mean avg cell from=$&wl_rise to=$&window_end
  meas tran pass_mean avg pass from=$&wl_rise to=$&window_end
  meas tran bl_start find falling_bl at=wl_rise
  meas tran bl_end find falling_bl at=window_end
  meas tran dl_start find falling_dl at=wl_rise
  meas tran dl_end find falling_dl at=window_end
  let cell_current_ua = 1e6*cell_mean
  let dataline_ff = 1e15*pass_mean*300e-12/(dl_start - dl_end)
  let bitline_ff = 1e15*(cell_mean - pass_mean)*300e-12/(bl_start - bl_end)

  * disturb of the read cell, half-selected cells and four other rows
  let stored = v(vdd)[0]*(1 - $start)
  let others = v(vdd)[0]*$start
  let upset = abs(v(xarray.x15_0.q)[length(v(vdd)) - 1] - stored) gt half
  let upset = upset + (abs(v(xarray.x0_0.q)[length(v(vdd)) - 1] - others) gt half)
  let upset = upset + (abs(v(xarray.x5_0.q)[length(v(vdd)) - 1] - others) gt half)
  let upset = upset + (abs(v(xarray.x10_0.q)[length(v(vdd)) - 1] - others) gt half)
  let upset = upset + (abs(v(xarray.x14_0.q)[length(v(vdd)) - 1] - others) gt half)
  let upset = upset + (abs(v(xarray.x15_1.q)[length(v(vdd)) - 1] - v(xarray.x15_1.q)[0]) gt half)
  let upset = upset + (abs(v(xarray.x15_2.q)[length(v(vdd)) - 1] - v(xarray.x15_2.q)[0]) gt half)
  let upset = upset + (abs(v(xarray.x15_3.q)[length(v(vdd)) - 1] - v(xarray.x15_3.q)[0]) gt half)
end

* worst of the two passes
let split_mv_per_ns = min(tran1.split_mv_per_ns, tran2.split_mv_per_ns)
let cell_current_ua = min(tran1.cell_current_ua, tran2.cell_current_ua)
let wl_delay_ps = max(tran1.wl_delay_ps, tran2.wl_delay_ps)
let write_ps = max(tran1.write_ps, tran2.write_ps)
let precharge_ps = max(tran1.precharge_ps, tran2.precharge_ps)
let dataline_precharge_ps = max(tran1.dataline_precharge_ps, tran2.dataline_precharge_ps)
let read_flip = (tran1.upset + tran2.upset) gt 0
let bitline_ff = max(tran1.bitline_ff, tran2.bitline_ff)
let dataline_ff = max(tran1.dataline_ff, tran2.dataline_ff)
let wl_idle_mv = max(tran1.wl_idle_mv, tran2.wl_idle_mv)
echo "split_mv_per_ns = $&split_mv_per_ns"
echo "cell_current_ua = $&cell_current_ua"
echo "wl_delay_ps = $&wl_delay_ps"
echo "write_ps = $&write_ps"
echo "precharge_ps = $&precharge_ps"
echo "dataline_precharge_ps = $&dataline_precharge_ps"
echo "read_flip = $&read_flip"
echo "bitline_ff = $&bitline_ff"
echo "dataline_ff = $&dataline_ff"
echo "wl_idle_mv = $&wl_idle_mv"
.endc

.include ../cells/array.spice
.include ../cells/precharge.spice
.include ../cells/column_mux.spice
.include ../cells/write_driver.spice

.end
