sense_timer_block: sense-enable timer driving a sense amplifier

vdd vdd 0 {vdd}

* The operating point at ss_1p08V_m40C found no solution without a shunt on every node, as in the checkerboard.
.option rshunt=1e10

* drivers
vgo go_source 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0)
vrobust robust_source 0 pwl(0 0 5n 0 5.05n {vdd})
vprecharge precharge_source 0 pwl(0 0 0.9n 0 0.95n {vdd} 3.7n {vdd} 3.75n 0 5.9n 0 5.95n {vdd} 8.7n {vdd} 8.75n 0)
xdrivego sense_go go_source vdd 0 sg13g2_buf_2
xdriverobust robust robust_source vdd 0 sg13g2_buf_2
xdriveprecharge pre_n precharge_source vdd 0 sg13g2_buf_2

xtimer sense_go robust sae saeb vdd 0 sense_timer

* sense amplifier load
* The data lines sit 10 mV apart below vdd behind the source impedance of a selected column.
vdl dl_source 0 {vdd-0.045}
vdlb dlb_source 0 {vdd-0.055}
rdl dl_source dl 2k
rdlb dlb_source dlb 2k
xcdl dl 0 cparasitic c=15f
xcdlb dlb 0 cparasitic c=15f
* The input reset is released just before sense_go rises and set again after it falls, as control does.
xsense sae saeb pre_n dl dlb dout vdd 0 sense_amp
xcdout dout 0 cparasitic c=5f
xflop q q_n sense_go dout vdd vdd 0 sg13g2_dfrbp_1

.tran 5p 10n

.control
save v(vdd) v(sense_go) v(sae) v(saeb) v(xtimer.skew1) v(xtimer.skew_tap) v(xtimer.robust_tap) v(dout)
run
let half = v(vdd)[0]/2

* fast setting
meas tran go_fast when v(sense_go)=$&half rise=1
meas tran sae_rise_fast when v(sae)=$&half rise=1
meas tran sae_fall_fast when v(sae)=$&half fall=1
meas tran saeb_fall_fast when v(saeb)=$&half fall=1
meas tran saeb_rise_fast when v(saeb)=$&half rise=1
meas tran stage_start when v(xtimer.skew1)=$&half rise=1
meas tran stage_end when v(xtimer.skew_tap)=$&half rise=1
meas tran idle_max max v(xtimer.robust_tap) from=0.5n to=5n
meas tran idle_min min v(xtimer.robust_tap) from=0.5n to=5n

* robust setting
meas tran go_robust when v(sense_go)=$&half rise=2
meas tran sae_rise_robust when v(sae)=$&half rise=2
meas tran sae_fall_robust when v(sae)=$&half fall=2
meas tran saeb_fall_robust when v(saeb)=$&half fall=2
meas tran saeb_rise_robust when v(saeb)=$&half rise=2
meas tran active_max max v(xtimer.robust_tap) from=5.5n to=10n
meas tran active_min min v(xtimer.robust_tap) from=5.5n to=10n

let sae_fast = (sae_rise_fast - go_fast)*1e12
let sae_robust = (sae_rise_robust - go_robust)*1e12
let skew = (saeb_fall_fast - sae_rise_fast)*1e12
let skew_robust = (saeb_fall_robust - sae_rise_robust)*1e12
let width = (sae_fall_fast - sae_rise_fast)*1e12
let width_robust = (sae_fall_robust - sae_rise_robust)*1e12
let lead = (sae_fall_fast - saeb_rise_fast)*1e12
let lead_robust = (sae_fall_robust - saeb_rise_robust)*1e12
let stage = (stage_end - stage_start)*1e12
let idle_swing = (idle_max - idle_min)*1e3
let active_swing = (active_max - active_min)*1e3
echo "sae_fast_ps = $&sae_fast"
echo "sae_robust_ps = $&sae_robust"
echo "skew_ps = $&skew"
echo "skew_robust_ps = $&skew_robust"
echo "sae_width_ps = $&width"
echo "sae_width_robust_ps = $&width_robust"
echo "saeb_rise_before_sae_fall_ps = $&lead"
echo "saeb_rise_before_sae_fall_robust_ps = $&lead_robust"
echo "stage_ps = $&stage"
echo "robust_idle_swing_mv = $&idle_swing"
echo "robust_active_swing_mv = $&active_swing"
.endc

.end
