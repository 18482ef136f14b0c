howlatch sense amplifier input bias, start-up from power-up
.include ../cells/howlatch.spice

* The supply rises from 0 in 100 ns with the slice idle, clk low and en low, and the bias of the
* amplifier's input reset must reach its level without help from any access.
.option reltol=1e-3 rshunt=1e10

vdd vdd 0 pwl(0 0 10n 0 110n {vdd})
* Every input is held low by one kit tie cell. Buffers between them failed to converge at tt_1p20V_27C
* during the supply ramp, in a node inside the buffer.
xlow low vdd 0 sg13g2_tielo
xtop low low low low low low low low low low low dout vdd 0 howlatch
xcdout dout 0 cparasitic c=5f

.tran 0.2n 3u

.control
run
meas tran bias_final find v(xtop.xslice.xcore.xsa_bias) at=3u
* settled once it stays within 10 mV of its final level, counted from the start of the supply ramp
let bias_error = abs(v(xtop.xslice.xcore.xsa_bias) - bias_final)
meas tran bias_settled when bias_error=0.01 cross=last
let bias_ready_ns = (bias_settled - 10e-9) * 1e9
let bias_mv = bias_final * 1e3
print bias_ready_ns bias_mv
.endc
.end
