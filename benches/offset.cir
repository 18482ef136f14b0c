.csparam stop_time=5e-9
* The first trial runs until 5 ns, long enough for the end of the sense pulse at ss_1p08V_105C behind
* the fixture's delayed timer start. Later trials stop shortly after the pulse.

* The search runs at a relative tolerance of 1e-3, which halves the CPU time of a sample so that the
* mismatch runs fit the CI budget. Against 1e-4, four samples at tt moved by 0.15 to 0.6 mV, each
* inside its own undecided band, and their sigma by 0.3 mV.
.option reltol=1e-3

vsense vdd_sense 0 {vdd}
vinp sourcep 0 dc {vdd-0.05}
vinn sourcen 0 dc {vdd-0.05}
vclk clock 0 pwl(0 0 0.05n 0 0.1n {vdd})

* previous read
* The output latch starts holding a 0, so every trial of a sample follows the same previous read.
.ic v(xdut.xsa.q)=0 v(xdut.xsa.qb)={vdd}
