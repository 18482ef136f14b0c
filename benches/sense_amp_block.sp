sense_amp_block: double-tail sense amplifier with latched load, fired by the sense timer

vdd vdd 0 {vdd}
vsense vdd_sense 0 {vdd}

* drivers
vgo go_source 0 pulse(0 {vdd} 2n 50p 50p 3.9n 8n)
xdrivego sense_go go_source vdd 0 sg13g2_buf_2
xdriverobust robust 0 vdd 0 sg13g2_buf_2
xtimer sense_go robust sae saeb vdd 0 sense_timer

* data lines
* The split changes while sense_go is low, in the order -10, +10, -10, +1 and -1 mV about vdd - 50 mV.
vdl dl_source 0 pwl(0 {vdd-0.055} 7n {vdd-0.055} 7.2n {vdd-0.045} 15n {vdd-0.045} 15.2n {vdd-0.055}
+ 23n {vdd-0.055} 23.2n {vdd-0.0495} 31n {vdd-0.0495} 31.2n {vdd-0.0505})
vdlb dlb_source 0 pwl(0 {vdd-0.045} 7n {vdd-0.045} 7.2n {vdd-0.055} 15n {vdd-0.055} 15.2n {vdd-0.045}
+ 23n {vdd-0.045} 23.2n {vdd-0.0505} 31n {vdd-0.0505} 31.2n {vdd-0.0495})
rbl dl_source bl 500
rblb dlb_source blb 500
xcbl bl 0 cparasitic c=25f
xcblb blb 0 cparasitic c=25f
rmux bl dl 2k
rmuxb blb dlb 2k
xcdl dl 0 cparasitic c=15f
xcdlb dlb 0 cparasitic c=15f

xsense sae saeb dl dlb dout vdd_sense 0 sense_amp

* output load
xcdout dout 0 cparasitic c=5f
xflop q q_n sense_go dout vdd vdd 0 sg13g2_dfrbp_1

.tran 20p 40n

.control
save v(vdd) v(sae) v(saeb) v(dout) v(dl) v(dlb) v(xsense.di) v(xsense.dib) i(vsense)
run
let half = v(vdd)[0]/2
let supply = v(vdd)[0]
let split = v(dl)-v(dlb)
let first = v(xsense.dib)-v(xsense.di)

* decisions at 10 mV
meas tran sae_positive when v(sae)=$&half rise=1 td=8n
meas tran dout_positive when v(dout)=$&half rise=1 td=8n
meas tran sae_negative when v(sae)=$&half rise=1 td=16n
meas tran dout_negative when v(dout)=$&half fall=1 td=16n
let decision_positive = (dout_positive - sae_positive)*1e12
let decision_negative = (dout_negative - sae_negative)*1e12
let decision = max(decision_positive, decision_negative)

* high node
meas tran saeb_positive when v(saeb)=$&half fall=1 td=8n
meas tran end_positive when v(sae)=$&half fall=1 td=8n
meas tran saeb_negative when v(saeb)=$&half fall=1 td=16n
meas tran end_negative when v(sae)=$&half fall=1 td=16n
meas tran high_saeb_positive find v(xsense.dib) at=$&saeb_positive
meas tran high_end_positive find v(xsense.dib) at=$&end_positive
meas tran high_saeb_negative find v(xsense.di) at=$&saeb_negative
meas tran high_end_negative find v(xsense.di) at=$&end_negative
let drop_saeb = (supply - min(high_saeb_positive, high_saeb_negative))*1e3
let drop_end = (supply - min(high_end_positive, high_end_negative))*1e3

* first-stage gain at 1 mV
meas tran split_small_positive find split at=25.8n
meas tran split_small_negative find split at=33.8n
meas tran saeb_small_positive when v(saeb)=$&half fall=1 td=24n
meas tran saeb_small_negative when v(saeb)=$&half fall=1 td=32n
meas tran first_small_positive find first at=$&saeb_small_positive
meas tran first_small_negative find first at=$&saeb_small_negative
meas tran dout_small_positive when v(dout)=$&half rise=1 td=24n
meas tran dout_small_negative when v(dout)=$&half fall=1 td=32n
let gain_positive = first_small_positive/split_small_positive
let gain_negative = first_small_negative/split_small_negative
let gain = min(gain_positive, gain_negative)

* energy per decision
meas tran charge_positive integ i(vsense) from=8n to=16n
meas tran charge_negative integ i(vsense) from=16n to=24n
let energy = -(charge_positive + charge_negative)/2*supply*1e15

echo "decision_ps = $&decision"
echo "decision_positive_ps = $&decision_positive"
echo "decision_negative_ps = $&decision_negative"
echo "gain_first = $&gain"
echo "gain_first_positive = $&gain_positive"
echo "gain_first_negative = $&gain_negative"
echo "high_node_drop_mv = $&drop_saeb"
echo "high_node_drop_end_mv = $&drop_end"
echo "energy_fj = $&energy"
.endc

.end
