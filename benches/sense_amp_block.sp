sense_amp_block: double-tail sense amplifier with latched load, through the slice's input network

.include input_network.inc
.param mm_input=1 mm_load=1 mm_second=1 mm_periphery=1 mm_logic=1
.param period=8n rise1=1n rise2={rise1+period} rise3={rise2+period} rise4={rise3+period} stop={rise4+period+1n}
.param change=3.8n

vsense vdd_sense 0 {vdd}

* clock, 50 % duty cycle
vclk clock 0 pulse(0 {vdd} {rise1} 50p 50p {period/2-50p} {period})

* split on the data lines, set just after each falling clock edge, so that it settles through the
* switches: +10, -10, +1 and -1 mV about vdd - 50 mV
vinp sourcep 0 pwl(0 {vdd-0.045} {rise2-change} {vdd-0.045} {rise2-change+0.1n} {vdd-0.055}
+ {rise3-change} {vdd-0.055} {rise3-change+0.1n} {vdd-0.0495} {rise4-change} {vdd-0.0495} {rise4-change+0.1n} {vdd-0.0505})
vinn sourcen 0 pwl(0 {vdd-0.055} {rise2-change} {vdd-0.055} {rise2-change+0.1n} {vdd-0.045}
+ {rise3-change} {vdd-0.045} {rise3-change+0.1n} {vdd-0.0505} {rise4-change} {vdd-0.0505} {rise4-change+0.1n} {vdd-0.0495})

* the output latch holds a 0 before the first decision, so each of the four must move dout
.ic v(xdut.xsa_q)=0 v(xdut.xsa_qb)={vdd}

.tran 20p {stop}

.control
save v(vdd) v(sae) v(saeb) v(dout) v(xdut.dl) v(xdut.dlb) v(xdut.xsa_di) v(xdut.xsa_dib) i(vsense)
run
let half = v(vdd)[0]/2
let supply = v(vdd)[0]
let split = v(xdut.dl)-v(xdut.dlb)
let first = v(xdut.xsa_dib)-v(xdut.xsa_di)
let errors = 0
let decision = 0
let gain = 0
let worst_drop = 0
let worst_drop_end = 0
let k = 1
* each cycle in turn: +10, -10, +1 and -1 mV
foreach expected 1 0 1 0
  let start = (k-1)*8e-9 + 1e-9
  let finish = start + 8e-9
  meas tran sae_up when v(sae)=$&half rise=1 td=$&start
  meas tran saeb_down when v(saeb)=$&half fall=1 td=$&start
  meas tran sae_down when v(sae)=$&half fall=1 td=$&sae_up
  meas tran split_at_sae find split at=$&sae_up
  meas tran first_at_saeb find first at=$&saeb_down
  meas tran dout_end find v(dout) at=$&finish
  * a failed measure keeps its old value, so the edge starts out of the cycle
  let dout_edge = -1
  if $expected = 1
    meas tran dout_edge when v(dout)=$&half rise=1 td=$&start
    meas tran high_at_saeb find v(xdut.xsa_dib) at=$&saeb_down
    meas tran high_at_end find v(xdut.xsa_dib) at=$&sae_down
  else
    meas tran dout_edge when v(dout)=$&half fall=1 td=$&start
    meas tran high_at_saeb find v(xdut.xsa_di) at=$&saeb_down
    meas tran high_at_end find v(xdut.xsa_di) at=$&sae_down
  end
  let late = (dout_edge gt finish) | (dout_edge lt sae_up)
  let wrong = (dout_end gt half) ne $expected
  let errors = errors + (late | wrong)
  let decision = max(decision, (dout_edge - sae_up)*1e12)
  * The gain is taken between the +1 and -1 mV cycles, so that the amplifier's own offset and the
  * kick of sae, which move both alike, drop out of it.
  if k eq 3
    let first_plus = first_at_saeb
    let split_plus = split_at_sae
  end
  if k eq 4
    let gain = (first_plus - first_at_saeb)/(split_plus - split_at_sae)
  end
  let drop = (supply - high_at_saeb)*1e3
  let drop_end = (supply - high_at_end)*1e3
  let worst_drop = max(worst_drop, drop)
  let worst_drop_end = max(worst_drop_end, drop_end)
  echo "cycle $&k: split $&split_at_sae first $&first_at_saeb decision $&decision drop $&drop drop_end $&drop_end errors $&errors"
  let k = k + 1
end

* energy of the sense amplifier per decision
meas tran charge integ i(vsense) from=1n to=33n
let energy = -charge/4*supply*1e15

echo "decision_errors = $&errors"
echo "decision_ps = $&decision"
echo "gain_first = $&gain"
echo "energy_fj = $&energy"
echo "high_node_drop_mv = $&worst_drop"
echo "high_node_drop_end_mv = $&worst_drop_end"
.endc

.end
