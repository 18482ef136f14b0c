howlatch read of a 0 and a 1 in each setting, with column and row address changes, against leaking cells
.include ../cells/howlatch.spice
.include read.inc
.include read_slice.inc
.end
