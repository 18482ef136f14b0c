howlatch read on a 25 ns clock, for the energy against the clock period
.include ../cells/howlatch.spice
.include read_slow.inc
.include read_slice.inc
.end
