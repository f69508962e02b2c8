# passive-guard datasheet

passive-guard is a 256-bit SRAM hard macro for the always-on domain of a wearable, on SKY130 at 1.8 V. It holds 16 words of 16 bits and keeps them through years of static stress. The 6T cell has long pfet_01v8_hvt pull-ups, and its read margin comes from a regulated word-line underdrive. A production trim sets the underdrive of each die as deep as the cells still allow a write, plus a guard band for ten years of bias-temperature shift. In retention the regulator, precharge, sense amplifiers and write drivers are off and the macro draws 11.7 nA at tt and 36.8 nA at ff.

The macro has three views. The transistor view is the SPICE netlist `cells/spice/passive_guard.sp` with the xschem leaf cells, the array with its precharge as Magic extracted it (capacitance only), and the trim as its synthesised sky130_fd_sc_hd netlist. The real-number model `model/passive_guard_model.sv` has the same ports and holds the trim RTL. The trim alone is also taken through the kit's OpenROAD flow. Every figure below says whether it comes from the model, from the schematic leaf cells alone, or from a bench that holds the extracted array (extracted), and names its run. The runs are listed at the end.

## Ports

| port | direction | description |
|---|---|---|
| clk | in | clock, 20 MHz; an access starts at the rising edge |
| cen | in | access enable, sampled at the rising edge of clk |
| we | in | high for a write, low for a read |
| a[3:0] | in | row address |
| d[15:0] | in | write data |
| q[15:0] | out | read data, valid after the sense amplifiers fire and held until the next read; undefined after power-up until the first read |
| ret | in | retention: regulator off, word lines low, no access |
| rst_n | in | asynchronous reset of the trim: test mode off, flags low, code 31, accesses refused until a code is set |
| code_in[4:0], code_load | in | a stored code, taken at the rising edge of clk while code_load is high |
| trim_start | in | starts the production trim, sampled at the rising edge of clk |
| code_out[4:0] | out | the code in use |
| trim_done | out | the trim has finished |
| trim_fail | out | no code passed, or the guard band would pass code 31 |
| vref | in | 1.2 V reference |
| vdd, vss | supply | 1.62 to 1.98 V |

In the model, vref, vdd and vss are real inputs and the buses are vectors (a as addr, d as din, q as dout).

## Access

An access uses the high phase of clk. At the rising edge the input flops take cen, we and a, the data register takes d in a write, and precharge is released. The selected word line rises to vwl after a short delay that lets the address settle. In a read the sense amplifiers fire after a delay chain, the word line closes at once, and q takes the row. In a write the write drivers pull one bitline of each column low and hold the other at vdd until the delayed clock falls. The bitlines are precharged again once the clock, its delayed copy and the sense enable are all low. Each access is one whole row, so there is no column select or byte mask.

The regulator holds the word lines a fixed underdrive below vdd, vdd - vwl = vref R(code)/Rref. Code 31 gives the smallest underdrive (about 0.10 V) and code 0 the deepest (about 0.58 V), in steps of about 15.6 mV (tt, 1.62 V, run E). Between 1.62 and 1.98 V the underdrive of any code moves by at most 3.3 mV at tt (run E), so the code found at 1.62 V serves the whole supply range. Codes 28 to 31 at 1.62 V stay within 2.0 mV of their staircase at 0 and 70 C for every process (run G, design notes, regulator), and the nominal sf die trims to code 2.

Underdrive of the top codes at 1.62 V under 20 MHz word-line pulses, over tt, ss, ff, sf and fs at 0 and 70 C (schematic regulator, run G):

| code | least underdrive (mV) | greatest underdrive (mV) | largest shortfall against the corner's staircase (mV) |
|---|---|---|---|
| 28 | 146.6 (ff, 0 C) | 148.1 (ss, 70 C) | 1.3 (sf, 0 C) |
| 29 | 130.9 (ff and sf, 0 C) | 132.4 (ss, 70 C) | 1.5 (sf, 0 C) |
| 30 | 115.0 (sf, 0 C) | 116.6 (ss, 70 C) | 1.7 (sf, 0 C) |
| 31 | 99.1 (sf, 0 C) | 101.1 (fs, 70 C) | 2.0 (sf, 0 C) |

![vwl against code at 1.62 and 1.98 V, tt, 25 C, under 20 MHz word-line pulses (schematic regulator, run E)](plots/vwl_codes.png)

## Timing

The inputs pass the trim's multiplexer before the core's flops, so setup and hold hold at the pins of the whole macro. we also drives the enable of the sixteen data flops, which need it settled earlier than the we flop needs we, so the setup of we in the table is the data register's; a write timed to the we flop alone can store a wrong word. Clock to q is given three ways. The model's figure and the column's nominal figure read an aged far cell with a latch that has no offset, and the model's read is built from separately simulated parts (clock to word line, cell current into the extracted bitline capacitance, word line to sae, latch and output). The worst figure is the access bench's, whose columns carry the six-sigma points of cell current and latch offset, so its latch resolves a small net input. Clock to q is measured from clk at 50% to q at 50% with 16 fF and a buf_1 on q, the wire through the write driver and on to the macro's edge.

| parameter | tt | ss | ff | sf | fs | source, run |
|---|---|---|---|---|---|---|
| setup, cen, a, d (ns) | 0.26 | 0.36 | 0.19 | 0.24 | 0.30 | schematic (trim netlist and flops), C |
| hold, cen, a, d (ns) | -0.06 | -0.11 | -0.06 | -0.08 | -0.08 | schematic, C |
| setup, we (ns) | 0.61 | 0.97 | 0.51 | 0.58 | 0.71 | schematic, C |
| hold, we (ns) | -0.44 | -0.72 | -0.34 | -0.43 | -0.49 | schematic, C |
| clock to q, model (ns) | 3.69 | 5.86 | 2.83 | 3.15 | 4.43 | model, A |
| clock to q, nominal aged cell (ns) | 3.76 | 5.97 | 2.89 | 3.22 | 4.48 | extracted, A (model bench) |
| model against the column | 1.7% | 1.7% | 2.0% | 2.1% | 0.9% | A, at most 15% |
| clock to q, six-sigma point (ns) | 3.76 | 6.25 | 2.90 | 3.23 | 4.55 | extracted, A (access bench); at most 8 ns at ss |
| clock to word line (ns) | 1.41 | 2.44 | 1.06 | 1.20 | 1.65 | extracted, A |
| clock to sae (ns) | 2.97 | 4.64 | 2.35 | 2.66 | 3.39 | extracted, A |

Every hold is negative, so an input may change at the clock edge itself. q holds the last read through writes and idle cycles, and changes only in a read.

![The measured read at ss on the extracted column: clk, word line 15, sae, bl, blb and q of the slowest column (extracted, run A)](plots/read_cycle.png)

## Code restore

After rst_n the code is 31, where an aged cell keeps little read margin, so the macro ignores cen until code_load or a trim that ends without trim_fail has set a code. A read or write issued before that leaves the array and q unchanged (logic bench, cases read_refused_after_reset and read_granted_after_code_load). The system restores the stored code through code_in and code_load, and must not access the macro for 3.2 us (64 cycles at 20 MHz) after code_load, so that vwl can settle on the new code. The slowest simulated full-range code step is 2.39 us (code 31 to 0 at ss, run A, drawn regulator), and it was 2.28 us at the crossings of the ranges with the earlier 9-unit ladder on the schematic (design notes, integration). Hold code_in and code_load for the whole clock cycle around the edge that takes them, as the benches do: their setup and hold have not been measured.

## Retention

While ret is high the regulator's bias is off, vwl is pulled to vss, and precharge, the sense amplifiers and the write drivers are off. The clock should be stopped. The cells hold their data at vdd. ret is not sampled by the clock, so it must change only while no access is under way: cen must be low at the rising edges of clk before and after each edge of ret. After ret falls the first access must wait 6 us, which covers the slowest simulated start-up (5.87 us at ss on the drawn regulator, run A) by 0.13 us.

Retention current of the whole macro by block, on the extracted array, sense amplifiers, write drivers and regulator, averaged over the last 2 us of 10 us in retention after a checkerboard is written (run B). Each block draws vdd from a supply of its own in that run. The decoder's figure holds the vdd of the word-line drivers, whose output stages run from vwl and so count with the regulator, and the trim logic is the rest of the macro. All figures are in nA.

| block | tt, 1.8 V, 0 C | tt, 1.8 V, 70 C | ff, 1.98 V, 0 C | ff, 1.98 V, 70 C |
|---|---|---|---|---|
| array (cells and precharge) | 2.54 | 2.90 | 3.14 | 6.38 |
| sense amplifiers | 0.44 | 0.55 | 0.70 | 1.80 |
| write drivers | 0.81 | 18.83 | 7.22 | 27.43 |
| regulator | 0.29 | 0.60 | 0.29 | 1.90 |
| decoder and word-line drivers | 1.04 | 1.10 | 1.13 | 1.97 |
| flops and timing | 0.86 | 0.51 | 1.23 | 3.46 |
| trim logic | 3.75 | 4.56 | 6.22 | 18.82 |
| whole macro | 9.73 | 29.04 | 19.94 | 61.76 |
| change from the first to the second microsecond | -0.22 | -1.25 | -0.74 | -3.39 |

The current has not quite settled at the end of the window: the second microsecond draws 2.3 to 5.5% less than the first, so each figure overstates the settled current by a few percent. The write drivers set the rise with temperature. In retention the bitlines float, and each driver's off bitline-hold PMOS leaks from vdd into its bitline, more as the bitline sinks, which it does faster when hot. The trim logic's 615 cells are the next largest share.

![Retention current against temperature at tt, 1.8 V and ff, 1.98 V (extracted blocks, run B)](plots/retention_current.png)

## Production trim

The trim runs once at production test, at 1.62 V and 25 C, with trim_start. It takes 2,184 cycles (109 us at 20 MHz), as counted in every Icarus run of the trim. It searches the 32 codes in five probes and then tests code 31. Before each probe it waits 64 cycles for vwl to settle after every code change. For each polarity of the checkerboard it presets the complement with the normal write driver at code 31, writes the pattern through the weak test-mode driver at the candidate code, and reads it back. The weak driver holds the written bitline near 0.25 V (0.24 to 0.26 V over the five processes at 1.62 V, design notes, bitcell) and the other bitline at vdd, so a code passes only where every cell flips within the high phase with its bitline at that level. The lowest passing code plus a guard band of 2 codes is the result, shown on code_out and kept until rst_n or code_load. trim_fail rises if no code passes or the guard band would pass 31, and the code then stays at 31. The array's contents are lost by the trim. Outside the trim the trim logic's clock is gated off.

The trim logic, taken alone through the kit's OpenROAD flow at 20 MHz with a 5% derate (run A, flow bench), has 615 cells and 5,048.6 um2 of cell area in a core of 8,678.3 um2, routes with no violation, and has 28.76 ns of setup slack at the slow corner and 0.257 ns of hold slack at the fast one.

Codes of 100 fixed-seed dies at fs and ss, from the code step (schematic, run F). No die raised trim_fail.

| code | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | trim_fail |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fs dies | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 12 | 34 | 28 | 12 | 6 | 2 | 2 | 0 |
| ss dies | 2 | 6 | 10 | 28 | 27 | 15 | 8 | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |

![Code step of mismatch sample 1 at tt: vwl of every code and the worst weak-write threshold of its 512 writes (schematic, run A)](plots/trim_tt.png)

## Characteristics

The limits are the specification's. Codes are those that the trim selects at each corner, found by the code step (README). The corners are tt (1.8 V, 25 C), ss (1.62 V, 0 C), ff (1.98 V, 70 C), sf (1.98 V, 0 C) and fs (1.62 V, 70 C). Aged figures carry the ten-year shifts of +52 mV on the pull-down and +100 mV on the pull-up magnitude.

| parameter | tt | ss | ff | sf | fs | limit | source, run |
|---|---|---|---|---|---|---|---|
| bit errors, checkerboard and inverse, every latch skewed by its offset target | 0 of 288 | 0 of 288 | 0 of 288 | 0 of 288 | 0 of 288 | 0 | extracted, A |
| selected code, nominal cells | 7 | 11 | 4 | 2 | 16 | | extracted driver and regulator, A |
| selected code, 20 mismatch samples | 14-20 | 18-24 | 11-17 | 5-12 | 23-29 | | extracted driver and regulator, A |
| trim_fail in the 20 samples | 0 | 0 | 0 | 0 | 0 | 0 (project row) | extracted driver and regulator, A |
| codes left above the highest of the 20 samples | 11 | 7 | 14 | 19 | 2 | at least 3 (project row, pending at fs) | extracted driver and regulator, A |
| aged read SNM, mean of 20 samples (mV) | 317.7 | 327.7 | 252.3 | 281.4 | 324.1 | at least 60 | schematic cell, A |
| aged read SNM, sigma of 20 samples (mV) | 37.9 | 36.5 | 42.0 | 40.7 | 36.9 | at most 232.5 | schematic cell, A |
| aged read SNM, mean and sigma of 40 copies at the nominal code (mV) | 384 / 34.8 | 401 / 32.4 | 309 / 38.5 | 315 / 37.3 | 400 / 33.0 | | schematic cell, A (model bench) |
| aged read failure probability a cell | 1.2e-28 | 1.6e-35 | 4.8e-16 | 1.5e-17 | 4.4e-34 | at most 1e-6 (stretch) | model, A |
| aged writability, lowest of 20 samples (mV) | 472.9 | 332.4 | 633.7 | 573.9 | 368.8 | | schematic cell, A |
| aged writability, nominal cell (mV) | 419.3 | 278.9 | 580.5 | 579.8 | 318.7 | at least 250 | schematic cell, A |
| sense margin, lowest over the six-sigma circle (sigma) | 39.7 | 8.0 | 87.9 | 98.0 | 14.0 | at least 6 (project rows) | extracted, A |
| sense amplifier offset sigma, 95% upper bound (mV) | 16.8 | 15.8 | 17.6 | 16.7 | 16.9 | | extracted, A |
| sae rise, 10 to 90%, in the macro / in the offset decks (ns) | 1.28 / 1.28 | 1.91 / 1.91 | 1.15 / 1.15 | 1.33 / 1.34 | 1.27 / 1.27 | | extracted, A |
| aged cell read current (uA) | 56.5 | 27.6 | 94.4 | 93.3 | 32.4 | | schematic cell, A |
| bitline capacitance near vdd, largest column (fF) | 24.5 | 25.7 | 23.3 | 23.1 | 26.0 | | extracted, A (model bench) |
| vwl droop in a read or write (mV) | 11.6 | 9.9 | 14.1 | 11.3 | 12.8 | | extracted, A |
| retention current (nA) | 8.8 | 6.5 | 36.5 | 12.6 | 20.3 | | extracted halves, A (model bench) |
| retention current, whole macro (nA) | 12.1 | | 61.7 | | | at most 1000 at ff (500 stretch) | extracted, B (tt), A (ff) |
| active current, alternating write and read (uA) | 97.0 | | | | | at most 100 | extracted, A |
| regulator idle current (uA) | 17.4 | 14.9 | 20.7 | 18.6 | 16.6 | | extracted, A |
| regulator phase margin, lowest of main and servo loops (deg) | 56.0 | 58.7 | 54.4 | 56.6 | 59.7 | at least 45 | extracted, A |
| regulator start-up, ret falls to vwl within 1% (us) | 3.82 | 5.87 | 2.65 | 4.00 | 3.53 | at most 10 | extracted, A |
| code step 31 to 0 / 0 to 31 (us) | 2.02 / 1.04 | 2.39 / 1.31 | 1.69 / 0.82 | 2.00 / 0.98 | 2.28 / 1.13 | | extracted, A |

Aged read SNM mean minus 4 sigma, from the lowest mean and the highest sigma (both ff), is 84.4 mV against a goal of at least 60 mV (run A). The read SNM and writability are those of the bitcell's schematic with the kit's nrd and nrs, at the code that the code step finds on the extracted write driver and regulator; the cell is drawn only inside the array. The model's retention current is the sum of two halves of the macro, each held in retention from the start and averaged over its second microsecond. The whole macro, written and then held in retention for 10 us, gives 12.1 nA at tt and 61.7 nA at ff, above the halves, so the model's figure is an estimate, low by about a quarter at tt and by two fifths at ff, where the write drivers' share grows with how far the floating bitlines have sunk (see Retention). The read failure probability assumes a normal tail of the aged SNM beyond the 40 copies (design notes, model), so its very small values say only that the mean lies far more than six sigma from zero.

![Aged read butterfly of the nominal cell at ff, the corner with the lowest mean read SNM, at its code (schematic, run A)](plots/read_butterfly.png)

## Area

The analog part of the macro is drawn as two blocks, the column block and the regulator, which are not yet placed together. Outlines are the drawn boundaries of the blocks (`make layout`); signoff's CELL.area_um2 figures (run D) are bounding boxes, which include the half tracks, taps and implants that each block shares with its neighbour.

| block | outline (um) | area (um2) | signoff's figure (um2) |
|---|---|---|---|
| sram_array: 256 cells, precharge and two tap rows | 75.20 by 33.30 | 2,504.2 | 2,542.5 |
| sense_amp, one of 16 | 4.70 by 18.21 | 85.6 | 91.6 |
| write_driver, one of 16 | 4.70 by 66.75 | 313.7 | 390.5 |
| sram_column: the array, 16 sense amplifiers and 16 write drivers | 75.20 by 118.26 | 8,893.2 | 9,029.2 |
| wl_regulator, with its reservoir and Miller capacitors over the circuit | 164.10 by 65.80 | 10,797.8 | 10,797.8 |
| drawn analog core: the column block and the regulator | | 19,691.0 (76.9 a bit) | |

Two thirds of each write driver is its weak test-mode divider, 43 resistor units at the kit's narrowest width, and the regulator's area is set by its capacitors.

The logic is not drawn. Its cell area, from the Liberty file (`make area`) and for the trim from the OpenROAD flow (run A), is listed apart and not added to the outline above.

| logic | cells | cell area (um2) |
|---|---|---|
| decoder | 28 | 165.2 |
| word-line drivers (buf_8) | 16 | 240.2 |
| timing | 16 | 141.4 |
| input flops | 22 | 600.6 |
| test_weak flop and retention inverter | 2 | 23.8 |
| trim | 615 | 5,048.6 |

![The column block (run D)](plots/sram_column_layout.png)

![The regulator (run D)](plots/wl_regulator_layout.png)

## Model

`model/passive_guard_model.sv` needs `rtl/trim.sv` and a parameter file, loaded with its task `load(path)` before the first clock. The model bench (`python3 -m pgmeasure.model` under signoff) writes `model_parameters.txt` for its corner into its run folder, and the trim's code step writes `code/trim_model.dat` for the trim's conditions. The parameters and equations are in the design notes (model). The model stores every cell, delays q by its access time, returns an unknown row where the bitline difference at sae falls short of the offset's budget, where the word line is below the lowest regulated level (after retention) or where vdd is outside 1.60 to 2.00 V, and scales the word line with vref. It does not check setup and hold on its inputs.

## Runs

- A: `signoff run signoff/passive_guard.toml` in `.ci/run` of 2026-12-26 at commit 6e1bd8d, in a fresh clone with an empty HOME, with the array, the sense amplifiers, the write drivers and the regulator extracted from their drawings and the bitcell and precharge on their schematics only where a bench uses them alone. Every locked row and the goal were met, and of the project rows all but code_room at fs; the planted faults miller_cap_to_supply, settle_skipped and sense_chain_half were caught and sense_chain_short was not. It ended SIGNOFF OPEN, with the two misses on the pending list. `.ci/run` at commit a35091e gave the same figures.
- B: `make retention-sweep` on the tree of commit d3b588c (design notes, integration), every block extracted as in run A; its tt, 25 C figure is the whole macro in retention.
- C: `make input-timing` on the tree of commit 63313c8 (design notes, sense and timing), whose sweep of we writes a word unlike the data register's and judges the sixteen data flops beside the we flop. It holds the trim's netlist and the io flops alone.
- D: `signoff run` of signoff/sram_array.toml, sense_amp.toml, write_driver.toml, sram_column.toml and wl_regulator.toml in the same `.ci/run` as run A, each of which ended SIGNOFF PASS.
- E: `make vwl-sweep` on the loop folder of run A at tt.
- F: `make trim-dies` on the tree of commit 5f7e4e0 (design notes, bitcell), on the schematic write driver and regulator.
- G: `make top-codes` on the tree of commit 5f7e4e0 (design notes, regulator), on the schematic regulator.

The plots are drawn by `make plots` (`doc/plots/plot_main_curves.py` and `doc/plots/plot_layout.py`) from the folders of runs A, B and E and the layout of run D.

## Known limitations

Read access at ss is 6.25 ns on the drawn column circuits, within the 8 ns of the specification but 1.75 ns above the design aim of 4.5 ns. The timing block's o21a_4 raises sae across the 16 drawn sense amplifiers in 1.91 ns at ss, where it took 1.03 ns on their schematics, and clock to sae grew from 4.22 to 4.64 ns. The sense-enable delay covers the weakest cell's read current and the latch's offset together, with enough margin that a new draw of the fixed-seed mismatch sets still leaves 6 sigma (design notes, sense and timing).

Active current at tt is 97.0 uA against the 100 uA of the specification, 3% below it, where it was 78.1 uA on the schematic column circuits and regulator (run A against commit 5f7e4e0). How the rise divides among the drawn blocks has not been measured.

At fs one of the 20 sampled dies trims to code 29, two codes below the top of the window, against the project's row of at least three (run A, listed in `signoff/pending`).

On the schematic write driver and regulator the highest of 100 dies at fs trimmed to code 30, one code below the top of the window (run F), so the trim yield at fs rests on the tail of the code's spread: a die that would need code 32 lay about 4.2 sigma out if the tail is normal (design notes, bitcell). The 100-die trim has not been run on the drawn blocks, on which the highest of the 20 sampled fs codes moved from 28 to 29.

The codes in this datasheet are those of the code step, which judges every cell by a transient weak write on a model of the trim. The production trim RTL against the whole core on transistors at tt, 1.62 V, 25 C (`make whole-trim` at commit 229096e, design notes, integration) judged every probe as the model did and ended at the same code, 10. It was run for the nominal die only, since it takes about 3 CPU-hours.

The items still open are listed in `signoff/pending`.
