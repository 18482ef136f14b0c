# howlatch

howlatch is the read and write periphery of one four-column slice of a packet-buffer SRAM in IHP SG13G2, built from sg13_lv devices at 1.2 V. It holds a static CMOS 4-to-16 row decoder, PMOS precharge and equalize, a 4:1 transmission-gate column mux, a cross-coupled write driver, a double-tail latch-type sense amplifier with a latched load in its first stage, and the inverter-chain timer that makes the amplifier's two clocks. It works on a 16 by 4 array of 6T cells drawn under the kit's ordinary logic rules. One access reads or writes one bit. A pin selects a fast or a robust sense timing. The main figure is the sense amplifier's untrimmed input-referred offset.

Every block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. The array netlist is typed out by `cells/array.py`, and the stimuli of the slice benches by `howlatch/stimulus.py`. Both generators are committed beside their output.

## Block diagram

```
              row[3:0]                       col[1:0]   din   we   en   robust
                 |                               |        |     |    |     |
clk --+--> control --wlen--> row_decoder --wl[15:0]--> array 16 x 4 (6T)    |
      |      |  |  |                                  bl[3:0] blb[3:0]       |
      |      |  |  +--pre_n---------------------+        |                   |
      |      |  +-----col_en, wen-------------+ |   +----+----- core --------+---+
      |      +--sense_go--> sense_timer       | +-> | precharge x5               |
      |      <----sae------ |  sae (CLK)      +---> | column_mux (4:1 TG)        |
      |      robust ------->|  saeb (CLKB) -------> | write_driver               |
      |                                             | sense_amp + output latch --+--> dout
      +---------------------------------------------+----------------------------+
```

## Ports of the slice

| Port | Direction | Function |
|---|---|---|
| clk | input | An access runs while clk is high. Precharge runs while it is low. |
| en | input | Access enable. With en low the cycle is idle and the bitlines stay precharged. |
| we | input | 1 writes din, 0 reads. |
| row0 to row3 | input | Row address. |
| col0, col1 | input | Column address. |
| din | input | Write data. |
| robust | input | Sense timing, 0 fast and 1 robust. |
| dout | output | Read data. It holds the last read value through precharge, idle and write cycles. |
| vdd, vss | supply | 1.08 to 1.32 V. |

## Results

The table is spec/table.md of the signoff run made by `.ci/run` on a clean clone of commit 001cb34 on 2026-12-25, recorded in `runs/signoff-schematic.md`. No layout is drawn yet, so every figure comes from the schematic, although the specification's offset rows name the extracted core. The run ended in SIGNOFF OPEN: the slice writes and reads the checkerboard without errors, while the offset and energy rows are missed and stand in `signoff/pending` with the parts not yet built. The model row is not measured, because the model is not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma, extracted core, untrimmed | at most 7 | 15.475 | mV | fs_1p32V_105C, sigma of 50 samples | 7.8445 | 15.475 | missed on the schematic |
| Offset sigma, extracted core (stretch) | at most 4 | 15.475 | mV | fs_1p32V_105C, sigma of 50 samples | 7.8445 | 15.475 | missed on the schematic (stretch) |
| Offset sigma, mismatch in the second-stage pairs only | at most 1 | 7.8038 | mV | fs_1p32V_105C, sigma of 50 samples | 4.4357 | 7.8038 | missed on the schematic |
| Checkerboard and inverse, bit errors, fast setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Checkerboard and inverse, bit errors, robust setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write and read back, both settings, typical corner | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Clock to valid data, fast setting | at most 3 | 2.4476 | ns | ss_1p08V_105C | 2.4476 | 2.4476 | met on the schematic |
| Clock to valid data, robust setting | at most 6 | 2.6371 | ns | ss_1p08V_105C | 2.6371 | 2.6371 | met on the schematic |
| Bitline split at sense enable, fast setting | at least 50 | 196.86 | mV | sf_1p08V_m40C | 196.86 | 281.36 | met on the schematic |
| Bitline split at sense enable, robust setting | at least 100 | 325.15 | mV | sf_1p08V_m40C | 325.15 | 455.44 | met on the schematic |
| Energy per one-bit read, fast setting | at most 1 | 1.2088 | pJ | tt_1p20V_27C | 1.2088 | 1.2088 | missed on the schematic |
| Energy per one-bit read, robust setting | at most 1 | 1.2279 | pJ | tt_1p20V_27C | 1.2279 | 1.2279 | missed on the schematic |
| Robust-setting read at 1.0 V, bit errors (stretch) | at most 0 | 0 | bits | tt_1p20V_27C vdd=1.0 | 0 | 0 | met on the schematic (stretch) |
| Offset sigma predicted by the model | at most 7 |  | mV |  |  |  | not measured (stretch) |
| Mean offset, a design limit on systematic offset | at least -3, at most 3 | 2.298 | mV | fs_1p32V_105C, mean of 50 samples | 1.2369 | 2.298 | met on the schematic |
| Wordline enable rising again after sae in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write driver and column select off, then wordline, then precharge | at least 1 | 1 |  | tt_1p20V_27C | 1 | 1 | met on the schematic |
| Split that the robust setting adds over the fast one | at least 50 | 124.28 | mV | ss_1p08V_105C | 124.28 | 177.45 | met on the schematic |

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind and then run. The first runs the main job, the slice writing a checkerboard and its inverse and reading them back in both settings at the typical corner. The second passes the tests: it runs the project's own tests and then `signoff run` on each configuration in `signoff/`, and prints the open items.

```
make main
make check
```

`.ci/run` calls `make check`. The commands need these tools, which the machine image carries.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It judges every row of the specification over the corners and mismatch samples. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with libngspice | Every simulation. The offset search drives the shared library from Python. |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | Device models, corners, mismatch and the standard cells that drive the benches. |
| Python 3.11 with numpy and pytest | The offset search, the stimulus generator, the bench measurements and their tests. `make setup` installs the packages of `requirements.txt`. |

Single benches are run while designing with `signoff sim signoff/howlatch.toml BENCH --corner CORNER`, the block benches at every corner with `make blocks`, and the hold bench at ss_1p08V_105C and ff_1p32V_m40C with `make hold`.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| offset | core and sense_timer, mismatch on | offset_mv, found by a search that is closed to 0.05 mV on the sign of the second-stage differential at the end of the sense pulse, checked against dout |
| offset_second | sense_amp and sense_timer, mismatch in the second stage only | offset_mv |
| checkerboard | the whole slice, 96 cycles at 12.5 ns | errors_fast, errors_robust, errors |
| read | the whole slice, array set by initial conditions | access, split at sense enable and energy in each setting, errors |
| control_block | control with estimated loads, including a read with a 2 us high phase | the end-of-access order and wlen_reopen |
| hold | the whole slice, 16 cycles at 12.5 ns, run once for each value of a fixed setup list and a fixed hold list | the errors at each value, setup_ns, hold_ns and end_order_ok |
| sense_amp_block, sense_timer_block, column_block, bitcell_block | one block and its loads | the block's design figures |
| layout_rules | the drawn core_columns, read from build/gds/core_columns.gds | the violation count of LU.b and of each wide-line class, and their total |

Every signal input of a bench is driven by a kit standard-cell buffer from a PWL source, on a driver supply of its own, and dout drives a kit flip-flop input. The checkerboard orders its reads so that every read expects the complement of the value that dout holds, so a read in which dout does not change counts as an error. Inputs move at the edges of their legal window, after the hold time in even cycles and at the setup time in odd ones (1.0 ns each in this release).

## Layout

The precharge, column mux and write driver of the core are drawn as the cell `core_columns` by `layout/core.py`, which places the kit's PCells and wires them with explicit shapes. `make layout` writes `build/gds/core_columns.gds`, and `make picture` draws `doc/core_columns.png` from it. The sense amplifier is not drawn yet. In `cells/core.spice` the subcircuit `core_columns` holds the same devices, and `core` adds the sense amplifier and the estimated wire loads, which stay outside the drawn cell.

The columns are 3.15 um apart. Each column holds three device slots of 1.05 um in every row, and a 6T cell drawn under the kit's logic rules needs about 2.96 um across its width (two contacted NMOS actives of 0.30 um, two PMOS actives of 0.30 um with 0.21 um between them, 0.31 um from each NMOS active to the well, the well's 0.31 um enclosure of each PMOS active, and half an active space at each side), so such a cell fits the pitch. The bitlines enter at the top edge on Metal3, 1.05 um apart in each column. The cell measures 19.64 um by 42.22 um, of which 12.6 um of width is the four columns and the rest carries the control risers and the well taps at the left.

| Rows, top to bottom | Devices in each column |
|---|---|
| precharge | pull-up of bl, equalizer, pull-up of blb |
| pass_p | PMOS pass gate of bl, select driver pull-up, PMOS pass gate of blb |
| pass_n | NMOS pass gate of bl, select driver pull-down, NMOS pass gate of blb |
| select_p | the three pull-ups of the select NAND |
| select_n | the three-high stack of the select NAND |
| write_n, write_p | the write driver, the data-line precharge and the column address complements, across all four columns |

Every device is a single finger with its gate contact below it and its source and drain brought up on Metal1. The nets run on Metal2 tracks in the channels between rows and join across rows on Metal3. dl and dlb are mirror images about the middle of the cell, in the write driver and data-line precharge and in their Metal3 risers at the centres of columns 1 and 2. In the mux rows the two data-line tracks change places between the PMOS and NMOS channels, so that each has a supply track beside it once, and the short bitline tracks lie between them. The hold enable of the write driver is drawn as two halves of 0.5 um, one on each side, to keep the hold node symmetric. LVS merges them back into the schematic's 1 um device.

| Port | Edge and layer |
|---|---|
| bl0 to bl3, blb0 to blb3 | top, Metal3 |
| dl, dlb | bottom, Metal3, mirrored about the middle |
| vdd, vss, pre_n, col_en, col0, col1 | left, Metal3 risers |
| wen, din | Metal3 risers beside the write driver |

`layout/core_columns.toml` holds the cell's DRC, LVS and extraction. It lies outside `signoff/` because the core is not drawn whole yet. Its results are in `runs/core-columns-layout.md`.

### Layout rules

`layout/rules.py` measures two of the kit's rules, as the specification states them, on the flattened layout of a GDS file and a top cell given as its arguments. It is the project's own script on the klayout.db module and does not use the kit's DRC deck. The bench layout_rules runs it on core_columns, and the row layout_rules requires a total of zero. `make signoff` builds the GDS before it runs the benches.

| Figure | Rule | Wider than | Run above | Least space |
|---|---|---|---|---|
| lu_b | every part of an N+ area outside a well within 20 um of a substrate tie | | | |
| space_metal1_wide | Metal1 beside a wide line | 0.3 um | 1 um | 0.22 um |
| space_metal2_to_metal5_wide | Metal2 to Metal5 beside a wide line | 0.39 um | 1 um | 0.24 um |
| space_metal1_to_metal5_10um | Metal1 to Metal5 beside a wide line | 10 um | 10 um | 0.6 um |
| space_topmetal2_wide | TopMetal2 beside a wide line | 5 um | 50 um | 5 um |
| violations | the sum of the five | | | |

The N+ area, the well and the substrate tie are derived as in the kit's KLayout deck. An N+ area is Activ outside pSD and the nSD block, the well is NWell, and a substrate tie is Activ inside pSD outside NWell and the PWell block. The reach of a tie is the tie grown by a circle of 20 um, exact to 1 nm. One LU.b violation is counted for each N+ area with any part beyond that reach. A line is wide where an opening by half the width leaves metal. Spaces are measured between facing edges over their common run, and each gap under the least space is counted once, whichever lines border it.

The kit's deck judges the same two rules differently in several places, and the specification's statement is what is measured here. Its LU.b flags an N+ area only when no part of it lies within the grown ties, and it grows the ties by an octagon that reaches about 21.6 um at 22.5 degrees off the axes. Its wide-line checks (M1.e, M1.f, Mn.e and Mn.f) are separation checks between each metal and its own wide part. In such a check the edge of a second wide line shields the gap in front of it, so a gap between two wide lines is not flagged. A test layout with two 0.31 um Metal1 lines 0.20 um apart passed M1.e, and two 0.4 um Metal2 lines 0.22 um apart passed M2.e, while a wide line beside a narrow one was flagged at the same spaces. The 10 um class was not tried against the deck. Its TopMetal2 check (TM2.bR) is a recommended rule, which runs only in the deck's recommended mode and leaves out TopMetal2 under the IND marker. The deck also takes a 1 nm ring at the edge of Digisub out of its p-well, which is left out here.

The script stops with a message and exit code 2 when the file is missing or cannot be read, when the top cell is not in it, or when Activ is drawn without any pSD, because such a file is more likely read through a wrong layer map than drawn without a single P+ area. A layer that is not drawn at all is otherwise judged as empty, so an absent Metal4 gives no violations and N+ area without a tie gives one violation an area. `tests/test_rules.py` draws its cases with klayout.db and checks every class at its limit and just inside it.

On core_columns, as drawn by `layout/core.py` on commit c0bcaf7, every count is zero. No part of an N+ area lies farther than 6.6 um from a tie.

## Setup and hold

The hold bench (`howlatch/hold.py`) gives the setup and hold times of the datasheet. It runs one sequence of eight writes and eight reads on the whole slice, alternating write and read, with four reads in each setting. Its stimulus is typed out by `howlatch/stimulus.py` for each run, with every input moved at one edge. In a setup run all inputs move the given time before the rising clock edge, and in a hold run the given time after the falling edge. A negative value moves them inside the clock phase. The times are those of the PWL sources, and each input, clk included, reaches its pin through its own kit buffer.

The sequence is chosen so that a change of any input at the wrong time shows as an error.

| Input | Early change after a write | Late change before an access |
|---|---|---|
| row0 to row3 | The new row's cell in the written column takes the written value. | The old row's cell in the new column takes the value written or disturbs the read. |
| col0, col1 | The written row's cell in the new column takes the written value. | The new row's cell in the old column takes the value written or disturbs the read. |
| din | The written cell takes the next cycle's din. | |
| we | The write is cut short. | A write after a read is stopped by the sense pulse, and a read after a write is written with the old din. |
| robust | It flips after every read, the case in which it once fired sae again. | |

Row and column both change at every boundary and each write flips its cell. For every address bit, at least two boundaries on each side have a victim that holds the opposite of the value that would reach it. Every read expects the complement of the value that dout holds, as in the checkerboard, and all 64 cells are compared with their expected state at the end of the run.

| Figure | Meaning |
|---|---|
| errors_setup_V, errors_hold_V | Read errors, counted as in the checkerboard, plus the cells whose final state is not the expected one, in the run at V ns (m marks a negative value) |
| end_order_setup_V, end_order_hold_V | 1 when the end order held in every cycle of that run |
| setup_ns, hold_ns | The smallest value in the list from which every larger value ran without error |
| end_order_ok | 1 when, in every cycle of each clean run with inputs outside the clock phase, the selected wordline is below 0.35 V before pre_n falls through vdd/2, and in a write wen and col_en fall through vdd/2 before the wordline |

A read stops its wordline at sae and releases the column at saeb, so in a read only the wordline against precharge is checked. A run whose waveforms are missing, not numbers or cut short fails the bench, and so does a list whose largest value has errors. In the run recorded in `runs/setup-and-hold.md` the slice needs 0 ns of setup, set by ff_1p32V_m40C, and 0.5 ns of hold, set by ss_1p08V_105C.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file, and `howlatch.spice`, the slice top. |
| `benches/` | The ngspice decks, the offset fixtures and the generated stimulus includes. |
| `howlatch/` | The offset search, the shared-library driver, the stimulus generator and the bench measurements. |
| `tests/` | Tests of the measurements and of the generated files, and the planted faults in `tests/faults/`. |
| `signoff/` | The configuration, the locked limits and the list of open items. |
| `layout/` | The KLayout script of the drawn core columns, its picture script and its sign-off configuration. |
| `doc/` | The design review, the design failures and the picture of the drawn core columns. |
| `runs/` | Records of sign-off runs, design attempts and runs made outside CI. |

## Run time

The figures below were measured on the chip machine of this workplace, on the schematic.

| Run | CPU time | How it was measured |
|---|---|---|
| offset, one mismatch sample | 29.5 s median, 49.1 s at most | cpu_s printed by the bench, 250 samples of the CI run |
| offset_second, one mismatch sample | 19.4 s median, 34.7 s at most | cpu_s printed by the bench, 250 samples of the CI run |
| checkerboard at tt_1p20V_27C | 460 s | ngspice under /usr/bin/time, on the deck that signoff wrote for commit c1bbfcf, whose slice is unchanged since |
| read at tt_1p20V_27C | 40 s | ngspice under /usr/bin/time, on the deck that signoff wrote for commit c1bbfcf, whose slice is unchanged since |
| hold at ss_1p08V_105C, 16 runs | 866 s | cpu_s printed by the bench, run of runs/setup-and-hold.md |
| hold at ff_1p32V_m40C, 16 runs | 999 s | cpu_s printed by the bench, same run |
| whole `.ci/run` | 255 min, in 35.1 min of wall time | the CI run of commit 001cb34 |

A mismatch sample takes more than 10 s, so the offset search has to be made faster before the corners are closed. Most of its 15 trials a sample go into the undecided band of about 0.2 mV around the flip, where the second stage does not resolve within the sense pulse and the search probes both sides of the band.

## Open items

What is not met or not built yet is listed in `signoff/pending`, which CI prints. No release is cut while a binding row stands there.
