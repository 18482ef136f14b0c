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

@@RESULTS@@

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

Single benches are run while designing with `signoff sim signoff/howlatch.toml BENCH --corner CORNER`, and the block benches at every corner with `make blocks`.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| offset | core and sense_timer, mismatch on | offset_mv, found by a search that is closed to 0.05 mV on the sign of the second-stage differential at the end of the sense pulse, checked against dout |
| offset_second | sense_amp and sense_timer, mismatch in the second stage only | offset_mv |
| checkerboard | the whole slice, 96 cycles at 12.5 ns | errors_fast, errors_robust, errors |
| read | the whole slice, array set by initial conditions | access, split at sense enable and energy in each setting, errors |
| control_block | control with estimated loads, including a read with a 2 us high phase | the end-of-access order and wlen_reopen |
| sense_amp_block, sense_timer_block, column_block, bitcell_block | one block and its loads | the block's design figures |

Every signal input of a bench is driven by a kit standard-cell buffer from a PWL source, on a driver supply of its own, and dout drives a kit flip-flop input. The checkerboard orders its reads so that every read expects the complement of the value that dout holds, so a read in which dout does not change counts as an error. Inputs move at the edges of their legal window, after the hold time in even cycles and at the setup time in odd ones (1.0 ns each in this release).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file, and `howlatch.spice`, the slice top. |
| `benches/` | The ngspice decks, the offset fixtures and the generated stimulus includes. |
| `howlatch/` | The offset search, the shared-library driver, the stimulus generator and the bench measurements. |
| `tests/` | Tests of the measurements and of the generated files, and the planted faults in `tests/faults/`. |
| `signoff/` | The configuration, the locked limits and the list of open items. |
| `doc/` | The design review and the design failures. |
| `runs/` | Records of runs made outside CI. |

@@RUNTIME@@

## Open items

What is not met or not built yet is listed in `signoff/pending`, which CI prints. No release is cut while a binding row stands there.
