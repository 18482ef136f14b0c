bitcell alone: read current, read disturb and write at the corner

.param vdd=1.2
vdd vdd 0 {vdd}

* wordline and bitline drivers
vwl wl_in 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0 8.5n 0 8.55n {vdd} 10n {vdd} 10.05n 0 11n 0 11.05n {vdd} 12.5n {vdd} 12.55n 0)
vbl bl_in 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 3n 0 3.05n {vdd} 10.5n {vdd} 10.55n 0 13n 0 13.05n {vdd})
vblb blb_in 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0 8n 0 8.05n {vdd})
xdrive_wl wl wl_in vdd 0 sg13g2_buf_2
xdrive_bl bl_drive bl_in vdd 0 sg13g2_buf_2
xdrive_blb blb_drive blb_in vdd 0 sg13g2_buf_2

* The read current is taken through these meters while the bitline drivers hold vdd,
* which clamps the bitlines harder than a floating precharged line and so is the worse case for read disturb.
vmeter_bl bl_drive bl 0
vmeter_blb blb_drive blb 0

* rest of the column
xload_bl bl 0 cparasitic c=20f
xload_blb blb 0 cparasitic c=20f

x1 wl bl blb vdd 0 bitcell

.tran 5p 13.5n

.control
save v(vdd) v(x1.q) v(x1.qb) i(vmeter_bl) i(vmeter_blb)
run
let half = v(vdd)[0]/2

* reads at 4.3 to 4.9 ns (q low) and 9.3 to 9.9 ns (q high)
meas tran iread_q avg i(vmeter_bl) from=4.3n to=4.9n
meas tran iread_qb avg i(vmeter_blb) from=9.3n to=9.9n
let iread_ua = 1e6 * min(iread_q, iread_qb)
echo "iread_ua = $&iread_ua"

* low storage node lift during the reads
meas tran bump_q max v(x1.q) from=3.5n to=5.2n
meas tran bump_qb max v(x1.qb) from=8.5n to=10.2n
let read_bump_mv = 1e3*max(bump_q, bump_qb)
echo "read_bump_mv = $&read_bump_mv"

* state after each step
meas tran q_write0 find v(x1.q) at=3.2n
meas tran q_read0 find v(x1.q) at=5.4n
meas tran q_write1 find v(x1.q) at=8.2n
meas tran q_read1 find v(x1.q) at=10.4n
meas tran q_write2 find v(x1.q) at=13.3n
let read_flip = (q_read0 gt half) + (q_read1 lt half) gt 0
let write_ok = (q_write0 lt half) * (q_write1 gt half) * (q_write2 lt half)
echo "read_flip = $&read_flip"
echo "write_ok = $&write_ok"
.endc

.end
