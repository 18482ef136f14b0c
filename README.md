# howlatch

howlatch is the read and write periphery of one four-column slice of a packet-buffer SRAM in IHP SG13G2, built from sg13_lv devices at 1.2 V. It holds a static CMOS 4-to-16 row decoder, PMOS precharge and equalize, a 4:1 transmission-gate column mux, a cross-coupled write driver, a double-tail latch-type sense amplifier with a latched load in its first stage, and the timer that makes the amplifier's two clocks. It works on a 16 by 4 array of 6T cells drawn under the kit's ordinary logic rules. One access reads or writes one bit. A pin selects a fast or a robust sense timing. The main figure is the sense amplifier's untrimmed input-referred offset.

Every block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. The array netlist is typed out by `cells/array.py`, and the stimuli of the slice benches by `howlatch/stimulus.py`. Both generators are committed beside their output. The core, that is the precharge, column mux, write driver and sense amplifier, is drawn in `layout/core.py` as a cell 12.60 um wide, the width of its four columns, so that slices abut under an array. It passes DRC and LVS alone and as two abutted cores, and every bench of the slice simulates its extracted netlist. The row decoder, array, control and sense timer stay schematic. `doc/datasheet.rst` is the reference manual: timing, setup and hold, electrical characteristics, the offset model and noise estimate, read energy and the layout.

The sense amplifier's first stage sees the data lines through a capacitive level shift. Each data line is coupled to its input gate by a MIM capacitor of 218 fF, drawn as two halves in common centroid, and the gates are reset to a bias about 0.15 V above an NMOS threshold and shorted together while pre_n is low. They float during the access, so the input pair works in saturation near 0.6 V while the split forms, and the load latch regenerates beside it in the parallel connection. The second stage starts as soon as the first has split, through a detector on the first stage's outputs, and the timer's saeb is only its latest start. Nineteen designs of the amplifier are recorded in `runs/sense-amplifier-offset-attempts.md`, and the timer's in `runs/sense-timer-attempts.md`.

## Block diagram

```
              row[3:0]                       col[1:0]   din   we   en   robust
                 |                               |        |     |    |     |
clk --+--> control --wlen--> row_decoder --wl[15:0]--> array 16 x 4 (6T)    |
      |      |  |  |                                  bl[3:0] blb[3:0]       |
      |      |  |  +--pre_n---------------------+        |                   |
      |      |  +-----col_en, wen-------------+ |   +----+----- core --------+---+
      |      +--sense_go--> sense_timer       | +-> | core_columns:              |
      |      <--sae, saeb-- |  sae (CLK)      +---> |  precharge x5              |
      |      robust ------->|  saeb (CLKB) -------> |  column_mux (4:1 TG)       |
      |                                             |  write_driver              |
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
| dout | output | Read data. It holds the last read value through precharge, idle and write cycles. The clock-to-data figures hold into one sg13g2_dfrbp_1 D input with no added wire, and a longer dout wire adds to the access time. |
| vdd, vss | supply | 1.08 to 1.32 V. |

The inputs are not registered. Each must be stable from the setup time before the rising clock edge until the hold time after the falling edge. The hold bench measured a setup of 0 ns and a hold of 0.2 ns over ss_1p08V_105C and ff_1p32V_m40C (`runs/setup-and-hold.md`, drawn core, circuits of commit f0faa8c), and the slice benches move the inputs 1.0 ns from the edges. The datasheet gives both corners.

## Operation

While clk is low, pre_n holds the bitlines and data lines at vdd, and the sense amplifier clamps its input gates to its bias and shorts them together. When clk rises on an enabled access, control raises pre_n and wlen, and col_en two gates later, once the column address has settled inside the mux. The clamps open a gate after pre_n rises, ahead of the wordline, so the split that the cell then draws reaches the floating gates through the coupling capacitors. The predecoders are static, so the address has settled during precharge, and wlen gates the sixteen wordline drivers. On a read, control raises sense_go, and the timer fires sae after one stage that discharges through a long NMOS in the fast setting, or after a second such stage in the robust one. sae starts the first stage of the sense amplifier and, through a device in control, pulls wlen down at once. The read stop latch keeps wlen low until precharge. As soon as one of di and dib has fallen below about half the supply while the other has not, a detector in the amplifier opens the second stage, and the output latch takes its decision and holds dout. Two stages after sae the timer lowers saeb, which starts the second stage for inputs near the offset that the first stage has not yet resolved, and control releases the column select, so that the later fall of sae kicks only the data lines. One more stage ends the pulse, saeb first and then sae.

On a write, sense_go stays low, the write driver pulls dl or dlb down through the selected column, and its cross-coupled pair holds the other data line high. The pair is opened by a series device on reads, where it would latch the kicked data lines. When clk falls, control releases the write driver and the column select, then wlen, and lowers pre_n only once the wordline is off.

| Event, fast read | tt_1p20V_27C | ss_1p08V_105C |
|---|---|---|
| clk rises | 0 | 0 |
| Selected wordline at vdd/2 | 0.27 ns | 0.43 ns |
| sae rises | 0.56 ns | 0.92 ns |
| Selected wordline below 0.35 V | 0.75 ns | 1.23 ns |
| saeb falls | 1.63 ns | 2.73 ns |
| dout at vdd/2 | 1.69 ns | 2.76 ns |
| sae falls | 2.14 ns | 3.57 ns |

The figures are those of the slowest of the four fast reads in the read bench at each corner, with dout driving one sg13g2_dfrbp_1 D input and no added wire, from `signoff sim signoff/howlatch.toml read` with the circuits of commit f0faa8c and the drawn core. In these reads the detector starts the second stage only shortly before saeb falls, because its first inverters pass half the supply only once the low side of the first stage is near 0.15 V. A faster detector, tried on the read deck at ss_1p08V_105C of commit 14ebac5, took 0.36 ns off the access there for 6 fJ a read (`runs/sense-timer-attempts.md`). It is not in this design.

## Results

The design is commit 477778c. Its `.ci/run` on a clean clone, with `../shared` beside it and an empty HOME, passed the 165 tests, drew and extracted the core, made the model's figures, ended `signoff run signoff/core.toml` in SIGNOFF PASS and `signoff run signoff/howlatch.toml` in SIGNOFF OPEN, with every failure on the pending list, and exited 0. The figures below are that run's, from its `spec/values.csv`, and `runs/signoff-extracted.md` records it in full. Every row was simulated on the extracted core, with the row decoder, array, control and sense timer as schematics, except the two rows that the model gives. The Margin column is the distance from the worst figure to the limit.

| Row | Limit | Worst | Margin | Where |
|---|---|---|---|---|
| Offset sigma, untrimmed | at most 7 mV | 4.27 mV | 2.73 mV | fs_1p32V_105C, 50 samples, 4.08 to 4.27 mV over the corners |
| Offset sigma, second stage alone | at most 1 mV | 0.41 mV | 0.59 mV | fs_1p32V_105C, 50 samples |
| Mean offset | within 3 mV | 0.42 mV | 2.58 mV | sf_1p08V_m40C, 50 samples |
| Offset sigma from the model | within 25 % of the extracted | 4.29 mV | 0.7 % apart | fs_1p32V_105C, the same 50 draws |
| Input pair's share, model | at most 3.5 mV | 3.67 mV | -0.17 mV | fs_1p32V_105C, 3.50 to 3.67 mV over the corners |
| Energy per one-bit read, fast | at most 1 pJ | 0.980 pJ | 0.020 pJ | tt_1p20V_27C, 12.5 ns clock, worst of four reads of which two change the row |
| Energy per one-bit read, robust | at most 1 pJ | 0.978 pJ | 0.022 pJ | tt_1p20V_27C, 12.5 ns clock, worst of four reads of which two change the row |
| Clock to valid data, fast | at most 3 ns | 2.763 ns | 0.237 ns | ss_1p08V_105C, dout into one sg13g2_dfrbp_1 D input with no added wire |
| Clock to valid data, robust | at most 6 ns | 3.087 ns | 2.913 ns | ss_1p08V_105C, dout into one sg13g2_dfrbp_1 D input with no added wire |
| Split at sense enable, fast | at least 50 mV | 82.9 mV | 32.9 mV | sf_1p08V_m40C |
| Split at sense enable, robust | at least 100 mV | 157.4 mV | 57.4 mV | sf_1p08V_m40C |
| First-stage gain at saeb | at least 30 | 53.1 | 23.1 | ff_1p32V_m40C |
| Decisions missing their cycle | at most 0 | 0 | 0 | every corner |
| Highest bitline above vdd | at most 50 mV | 28.0 mV | 22.0 mV | ff_1p32V_m40C |
| Gate residue | at most 0.5 mV | 0.668 mV | -0.168 mV | ss_1p08V_105C |
| Checkerboard and inverse, bit errors | 0 | 0 | 0 | every corner, both settings |

The energy of a read runs from its own input change to the next one, so that it holds its address decode, its access and its precharge. A slower clock costs more a read: on a 25 ns clock the same reads take 1.3 % more (read_slow at tt_1p20V_27C). A longer dout wire than the one flip-flop input adds to the clock-to-data time. The gate residue, the model's input share, the plan's wire budget on the matched nets and the CI run's time stand in `signoff/pending` with their attempts. The read energy meets its limit but not the design target of 0.95 pJ.

### Read energy by block

The worst read of the read bench at tt_1p20V_27C, on a 12.5 ns clock with 50 % duty, is a fast read that moves from row 15 to row 0 (all four row bits) and from column 1 to column 2. Its energy runs from its own input change to the next one and holds its address decode, its access and its precharge. The shares below come from each block's supply over that window, from the waveforms of `signoff sim signoff/howlatch.toml read` with the circuits of commit f0faa8c and the drawn core. The robust read of the same addresses takes 0.978 pJ, and the reads that keep the row 0.890 to 0.922 pJ. A slower clock costs more a read: on a 25 ns clock the same reads take 0.993 and 0.991 pJ (read_slow at tt_1p20V_27C).

| Block | Energy (pJ) | Budget of the plan (pJ) |
|---|---|---|
| Control | 0.236 | 0.15 |
| Row decoder and wordline | 0.072 | 0.05 |
| Sense timer | 0.189 | 0.20 |
| Core columns: precharge, mux and write driver, with the bitlines and data lines | 0.165 | 0.10 |
| Sense amplifier and output latch | 0.317 | 0.20 |
| Array | 0.0003 | |
| Total | 0.980 | 0.70 |

`runs/read-energy-attempts.md` records what was tried against the excess.

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind and then run. The first runs the main job, the slice writing a checkerboard and its inverse and reading them back in both settings at the typical corner. The second passes the tests: it runs the project's own tests, builds the drawn core, runs `signoff run` on each configuration in `signoff/`, and prints the open items.

```
make main
make check
```

`.ci/run` calls `make check`. The commands need these tools, which the machine image carries.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It judges every row of the specification over the corners and mismatch samples. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with libngspice | Every simulation. The offset search drives the shared library from Python. |
| KLayout 0.30 | Draws the core from the kit's PCells. The Python module klayout, installed from `requirements.txt`, measures the layout rules. |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | Device models, corners, mismatch, PCells and the standard cells that drive the benches. |
| Python 3.11 with numpy, pytest and klayout | The offset search, the stimulus generator, the bench measurements, the layout rules and their tests. `make setup` installs the packages of `requirements.txt`. |

Single benches are run while designing with `signoff sim signoff/howlatch.toml BENCH --corner CORNER`. Make targets run the benches that are not rows, outside CI.

| Target | Runs |
|---|---|
| `make blocks` | the block benches at the five corners |
| `make crossings` | the block benches at the crossings of the ranges (`signoff/crossings/howlatch_crossings.toml`), recorded in `runs/crossings.md` |
| `make read_slow` | the read on a 25 ns clock at the five corners |
| `make hold` | the hold bench at ss_1p08V_105C and ff_1p32V_m40C, recorded in `runs/setup-and-hold.md` |
| `make model` | sense_amp_block, the sensitivity bench and the noise bench at the five corners, gathered in `build/model/parameters.json`; `make signoff` makes it first |
| `make access_supply` | the read bench at 1.0, 1.08, 1.2 and 1.32 V at ss_1p08V_105C and tt_1p20V_27C, recorded as Access time against supply in `runs/` |
| `make layout`, `make extracted`, `make picture` | the GDS of the drawn core, its extraction with the mismatch groups, and `doc/core.png` |

### Plots of the datasheet

`doc/plots.py` draws the datasheet's plots from the folder of one signoff run and from the record of the supply sweep. It needs matplotlib, which is installed with `python3 -m pip install matplotlib`. `requirements.txt` does not hold it, because CI draws no plots and its tests of the script's parsing run without it.

```
python3 doc/plots.py build/signoff/howlatch runs/access-supply.md --name "signoff run of commit COMMIT"
```

| Plot | Shows | Read from |
|---|---|---|
| `doc/offset_histogram.png` | the offset samples at the corner with the largest offset sigma, with the normal curve of their mean and sigma | offset_mv in `spec/offset/CORNER_sample_N/command.log` of each sample, and the corner and the number of samples from row offset_sigma of `spec/values.csv` |
| `doc/offset_corners.png` | offset sigma at each corner from the transistors and from the model, with the limit | rows offset_sigma and offset_sigma_model of `spec/values.csv` |
| `doc/access_supply.png` | access_fast_ns and access_robust_ns against supply at the two corners, with the limits at ss_1p08V_105C and the specified supply range shaded | the table of the record, not its run folder, which the next sweep empties |
| `doc/failure_split.png` | the read-failure probability of a 64 kb buffer against the bitline split at each corner | rows offset_mean and offset_sigma of `spec/values.csv`, and noise_uv of the model bench's first sample at each corner |

The limits, the corners and the supply range are taken from `signoff/howlatch.limits.toml`. The name given with `--name` is written on the two offset plots and the failure plot, and the commit that the record names on the access plot. Every input is read and checked before any plot is written. The script stops with exit status 1 when a sample folder or its offset_mv is missing or unparsed, when a sample or the run simulated the schematic core, when the samples do not give the sigma that the run reported, when either offset row is missing at a corner of the lock, or when the record's table does not parse. A read with errors is drawn as a failed read at its supply, without an access time. `--plots` draws some of the four, and `--out` writes them to another folder. The plots in `doc/` were drawn from the signoff run named under Results, with the access record of commit d5e8f12.

## Benches

Every bench of the slice simulates the extracted core (`build/extracted/core_groups.spice`), with the row decoder, array, control and sense timer as schematics. The noise bench is the one exception and simulates the schematic of the sense amplifier.

| Bench | Holds | Prints |
|---|---|---|
| offset | the core, sense_timer and control in the slice's input network, all mismatch on | offset_mv, the flip of the decision closed to 0.05 mV, and window_mv, the width of the band in which the decision does not resolve |
| offset_second | the same, with mismatch in the second stage and output latch only | offset_mv, window_mv |
| model | the offset fixture's deck with the offset bench's draws, read and not simulated | offset_mv predicted for the sample, sigma_model_mv, each group's share, second_at_first_stage_mv, gain_first, noise_uv, the splits for a buffer failure of 1e-6 and 1e-9, draw_mv |
| sensitivity | the offset fixture without mismatch, one draw of one device altered a transient, run by `make model` | the fixture's own offset, its gain, the window from sae to saeb and each group's sigma, with every device's weights in sensitivity.json |
| sense_amp_block | the same network without mismatch, four cycles of +10, -10, +1 and -1 mV | gain_first at saeb, taken between the +1 and -1 mV cycles, decision_errors, decision_ps, energy_fj of the amplifier |
| checkerboard | the whole slice, 96 cycles at 12.5 ns | errors_fast, errors_robust, errors, and gate_residue_mv, half the spread over the cycles of the input gates' difference as pre_n rises |
| read | the whole slice with a supply for each block, array set by initial conditions, eight reads on a 12.5 ns clock with every input moving 1 ns before the rising edge: four on row 15 that move only the column, and four that swap row 15 with row 0 and column 1 with column 2, a 0 and a 1 in each setting | the worst read of each setting for access, split at sense enable and energy, the energy of a read taken from its own input change to the next, the energy of each block, wordline_off_ns after sae, bitline_over_vdd_mv, errors |
| read_slow | the read on a 25 ns clock | the same figures |
| bias_startup | the whole slice idle while the supply rises from 0 in 100 ns | bias_ready_ns, the time until the amplifier's bias stays within 10 mV of its level, and bias_mv |
| control_block | control with estimated loads and the real sense timer, including a read with a 2 us high phase | the end-of-access order, wlen_reopen and col_en_reopen |
| hold | the whole slice, 16 cycles at 12.5 ns, run once for each value of a fixed setup list and a fixed hold list | the errors at each value, setup_ns, hold_ns and end_order_ok |
| layout_rules | the drawn core, read from build/gds/core.gds | the violation count of LU.b and of each wide-line class, and their total |
| sense_timer_block, column_block, bitcell_block | one block and its loads | the block's design figures |
| noise | the schematic of sense_amp with its input gates brought out, and sense_timer loaded by an amplifier | an estimate from .noise: noise_uv, first_stage_noise_uv and reset_noise_uv at the data lines, noise_density_nv at 1 GHz, window_ps, coupling_ratio, di_balance_v |

`signoff/core.toml` checks the drawn core alone: DRC, LVS, extraction, the planted layout fault, and the offset bench without mismatch at tt_1p20V_27C, which must lie within 1 mV.

Every signal input of a bench is driven by a kit standard-cell buffer from a PWL source, on a driver supply of its own, and dout drives a kit flip-flop input. The checkerboard orders its reads so that every read expects the complement of the value that dout holds, so a read in which dout does not change counts as an error.

The offset benches and sense_amp_block share one input network (`benches/input_network.inc`). The selected bitlines, and through the column select the data lines, sit at vdd while the amplifier's input reset is on, and move to the split a buffer after pre_n rises, through switches that open before sae. At sae the split is held on the line capacitance with nothing driving it. The sense timer starts from sense_go delayed by two kit delay cells, so that the split settles through the column select before sae, as it does in the slice once the wordline rises. Control raises the column select and releases it at saeb, as in the slice. The offset search (`howlatch/offset.py`) loads the fixture once in the shared ngspice library and runs one transient a trial, aimed by the second stage's early differential and closed on its decision at the end of the sense pulse. It runs at a relative tolerance of 1e-3, which halves its time.

The extracted core is flat, so the deck benches name the amplifier's nets as Magic does (xsa_di for the schematic's xsa.di), and the offset and hold benches read the prefix from the netlist that signoff gives them. Magic's extraction drops the schematic's mismatch groups, so `layout/groups.py` gives each extracted transistor the group of the schematic device that it matches by model and nets, and the core the group parameters, before signoff reads the netlist.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file, and `howlatch.spice`, the slice top and its variant with a supply for each block. |
| `benches/` | The ngspice decks, the offset fixture with its input network, and the generated stimulus includes. |
| `model/` | The offset model, the kit's mismatch, the read-failure probability, the model bench and the comparison with the extracted core. |
| `howlatch/` | The offset search, the sensitivity and noise benches, the shared-library driver, the stimulus generator, the hold bench and the bench measurements. |
| `layout/` | The KLayout script of the drawn core, its picture script, the layout rules, the mismatch groups of the extracted core, and the configuration of the drawn cells used while drawing. |
| `tests/` | Tests of the measurements, the model, the noise bench's parsing, the layout rules, the mismatch groups, the generated files and the plot script's parsing, their inputs in `tests/cases/`, and the planted faults in `tests/faults/`. |
| `signoff/` | The configurations of the slice and of the drawn core, the locked limits, the list of open items, and the configuration of the crossings. |
| `doc/` | The datasheet, the design review, the design failures, the plots of the datasheet with their script, and the picture of the drawn core. |
| `runs/` | Records of sign-off runs, design attempts and runs made outside CI. |

## Run time

The figures below were measured on the chip machine of this workplace, which had 8 cores. The offset, model and whole-run figures are those of the signoff run named under Results, with the extracted core. The hold figures are those of the run on the extracted core in `runs/setup-and-hold.md`.

| Run | CPU time | How it was measured |
|---|---|---|
| offset, one mismatch sample | 9.4 to 11.6 s median over the corners, 24.8 s at most | cpu_s printed by the bench, 250 samples of the CI run |
| offset_second, one mismatch sample | 10.7 to 13.7 s median over the corners, 20.7 s at most | cpu_s printed by the bench, 250 samples of the CI run |
| model, one mismatch sample | 1.02 s median | cpu_s printed by the bench, 250 samples of the CI run |
| sensitivity, one corner | 275 to 317 s | cpu_s printed by the bench in `make model` of the CI run |
| checkerboard at tt_1p20V_27C | 733 s | `signoff sim` under /usr/bin/time on commit 477778c |
| hold at ss_1p08V_105C, 16 runs | 1200 s | cpu_s printed by the bench, the last run of `runs/setup-and-hold.md`, on the circuits of commit f0faa8c |
| hold at ff_1p32V_m40C, 16 runs | 1585 s | cpu_s printed by the bench, same run |
| read at four supplies at ss_1p08V_105C and tt_1p20V_27C, 8 runs | 294 s | /usr/bin/time around `make access_supply` on commit d5e8f12, extracted core |
| whole `.ci/run` | 252.3 min, in 39.0 min of wall time | /usr/bin/time around the CI run of commit 477778c |
| `signoff run signoff/core.toml`, core and core_pair | 62.8 s of user CPU, in 39.5 s of wall time | /usr/bin/time around the run of commit 62fa356, `runs/core-layout.md` |

The whole run is over the 180 CPU-minutes that CI allows, and a 2-core machine would need about two hours for it. The offset benches take 98.0 CPU-minutes of it and the sensitivity bench 24.8. The checkerboard took 733 s of CPU at tt_1p20V_27C and would take about an hour over its five corners, which were not timed one by one. The item stands in `signoff/pending` as ci_budget. The offset search takes 7 to 10 trials a sample at the median from the model's start, and offset_second 9 to 11 from 0.

## Open items

What is not met or not built yet is listed in `signoff/pending`, which CI prints. No release is cut while a binding row stands there.
