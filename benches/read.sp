howlatch read of row 15, a 0 and a 1 in each setting, against leaking cells
.include ../cells/howlatch.spice
.include read.inc
.include read_slice.inc
.end
