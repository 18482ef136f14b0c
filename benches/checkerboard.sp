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
save dout xtop.xslice.pre_n xtop.xslice.xcore.xsa_reset xtop.xslice.xcore.xsa_gatep xtop.xslice.xcore.xsa_gaten
run
wrdata dout.txt v(dout)

* gate residue
* The amplifier's input gates float from the end of the precharge, so their difference as pre_n starts
* to rise is what the access before left, plus a part that the drawn core leaves in every cycle alike.
* Half the spread of that difference over the 96 cycles, all of them accesses, is the part that
* depends on the last access. Each write swings a data line, and its gate, below ground.
let gate_difference = v(xtop.xslice.xcore.xsa_gatep) - v(xtop.xslice.xcore.xsa_gaten)
let start_level = 0.05 * v(xtop.xslice.xcore.xsa_reset)[0]
let highest = -1
let lowest = 1
let cycle = 1
while cycle le 96
  meas tran release when v(xtop.xslice.pre_n)=$&start_level rise=$&cycle
  meas tran residue find gate_difference at=$&release
  let highest = max(highest, residue)
  let lowest = min(lowest, residue)
  let cycle = cycle + 1
end
let gate_residue_mv = (highest - lowest) / 2 * 1e3
print gate_residue_mv
.endc
.end
