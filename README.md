# passive-guard

passive-guard is a 256-bit retention SRAM hard macro on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C) for the always-on domain of a wearable. It keeps calibration words for years, so its 16 by 16 array of 6T cells is sized for the worst ten-year asymmetric bias-temperature shift (pull-down threshold +52 mV, pull-up threshold magnitude +100 mV), not for time-zero mismatch alone. A regulator holds the word lines a trimmed underdrive below vdd, which buys the read margin, and a production trim in SystemVerilog picks the deepest underdrive at which every cell still writes through a weakened driver, plus a guard band for the aging. The datasheet is `doc/datasheet.md`.

```
                 vref          code[4:0]             ret
                   |              |                   |
        +----------v--------------v-------------------v---+
        | wl_regulator   vwl = vdd - vref R(code) / Rref   |
        +-------------------------+-----------------------+
                                  | vwl
 clk, cen, we, a[3:0] -> io flops -> decoder (sc_hd) -> wl_drivers (sc_hd on vwl) -> wl[15:0]
 clk -> timing: pre_n, wl_en, sae                                     |
                    +-------------------------------------------------v--+
        pre_n ----> | precharge x16                                      |
                    | bitcell array 16 x 16 (pfet_01v8_hvt pull-ups)     |
 d[15:0] -> flops ->| write_driver x16 (weak test-mode path)             |
        sae ------> | sense_amp x16 (StrongARM) -> q[15:0]               |
                    +----------------------------------------------------+
 trim (sc_hd): rst_n, trim_start, code_in, code_load -> code[4:0], test_weak, code_out, trim_done, trim_fail
```

The leaf cells (bitcell, precharge, sense_amp, write_driver, wl_regulator) are xschem schematics in `cells/xschem`, netlisted at build time. The whole analog part is drawn in Magic, each block by a short script in `layout` (`make layout`): the array with its precharge (`sram_array`), the sense amplifier and the write driver, each one column wide, the column block that assembles those three (`sram_column`), and the regulator. Each has its own configuration in `signoff/` with DRC, LVS and a row on the block alone, and the whole-macro benches simulate the array, the sense amplifier, the write driver and the regulator from their extracted layouts. The levels above them are SPICE in `cells/spice`: decoder, wl_drivers, timing, io, passive_guard_core, and passive_guard, which adds the trim's sc_hd netlist, are hand-written, and sram_array and sram_column, the schematics that LVS compares with the drawn array and column block, are typed out by `regular.py` beside them. The decoder, the word-line drivers, the timing, the flops and the trim are standard cells that are not placed. The trim is `rtl/trim.sv`, synthesised with Yosys to sky130_fd_sc_hd and written out as SPICE by `synth/netlist_to_spice.py`. The flow bench takes it through OpenROAD-flow-scripts with the settings in `synth/flow` (`make flow`). The benches and their measurements are the Python package `pgmeasure`. Design notes, with the failures met and their fixes, are in `doc/notes`, and the design review's table is `doc/design_review.rst`.

## Results

From `.ci/run` of 2026-12-26 at commit 6e1bd8d, in a fresh clone with an empty HOME on eight cores: 316 tests passed, `signoff run signoff/passive_guard.toml` ended SIGNOFF OPEN with every locked row and the goal met and one project row open, and the configurations of the drawn blocks (sram_array, sense_amp, write_driver, sram_column and wl_regulator) each ended SIGNOFF PASS. The whole-macro benches hold the array, the sense amplifiers, the write drivers and the regulator as extracted from their drawings.

| row | limit | figure | corner |
|---|---|---|---|
| function_typical | 0 bit errors | 0 of 288 bits, every latch skewed against its data | tt |
| function | 0 bit errors | 0 of 288 bits at each corner, every latch skewed against its data | tt, ss, ff, sf, fs |
| read_access | at most 8 ns | 6.25 ns, the weakest point of the sense budget | ss |
| read_snm_mean | at least 60 mV | 252.3 mV, the lowest mean of 20 samples | ff |
| read_snm_sigma | at most 232.5 mV | 42.0 mV, the highest | ff |
| mean minus 4 sigma (goal) | at least 60 mV | 84.4 mV | worst mean and worst sigma |
| writability | at least 250 mV | 278.9 mV, the lowest | ss |
| standby | at most 1000 nA | 61.7 nA, the last 2 us of 10 us in retention | ff |
| standby_stretch | at most 500 nA | 61.7 nA | ff |
| active_current | at most 100 uA | 97.0 uA at code 7 | tt |
| regulator_phase_margin | at least 45 deg | 54.4 deg, the lowest | ff |
| regulator_startup | at most 10 us | 5.87 us, the slowest | ss |
| model_agreement | at most 15 % | 2.1 %, the largest (model 3.15 ns against 3.22 ns on the extracted column) | sf; 0.9 to 2.0 % at the others |
| read_pfail_stretch | at most 1e-6 per cell | 4.8e-16, the largest, under a normal tail (design notes, model) | ff |
| logic_bench | 0 failed checks | 0 | none |
| logic_reset | 0 unknown outputs | 0 | none |
| flow_violations | 0 violations | 0 | slow and fast in the bench |
| flow_setup_slack | at least 0 ns, 5% derate | 28.76 ns, at slow | slow and fast in the bench |
| flow_hold_slack | at least 0 ns, 5% derate | 0.257 ns, at fast | slow and fast in the bench |
| trim_yield (project) | 0 trim_fail in each of 20 samples | 0 at every corner; codes 5 to 29 | tt, ss, ff, sf, fs |
| code_room (project) | at least 3 codes above each of 20 samples | 2 at fs (a die at code 29), open in `signoff/pending` | fs; 7 to 19 at the others |
| sense_margin (project) | at least 6 sigma | 8.0 sigma | ss |
| sense_margin_corners (project) | at least 6 sigma | 14.0 sigma, the lowest | fs |

| drawn block | its own row | figure | result |
|---|---|---|---|
| sram_array | precharge_restore, at most 10 ns | 1.30 ns at ss | DRC clean, LVS matched |
| sense_amp | systematic_offset, at most 5 mV; kickback, at most 14 mV | 1.45 mV at ff; 9.24 mV at ss | DRC clean, LVS matched |
| write_driver | weak_level, 0.22 to 0.28 V at 1.62 V and 25 C | 0.247 to 0.268 V | DRC clean, LVS matched |
| sram_column | column_restore, at most 10 ns | 1.10 ns at ss | DRC clean, LVS matched on the assembly |
| wl_regulator | regulator_phase_margin, at least 45 deg | 54.4 deg at ff | DRC clean, LVS matched |

The drawn analog core, the column block (75.20 um by 118.26 um) and the regulator (164.10 um by 65.80 um), covers 19,691 um2, 76.9 um2 a bit; the array alone is 9.8 um2 a bit, and the logic that is not drawn has 6,220 um2 of cell area (datasheet, area). In the same run the planted faults bitline_via_wrong_edge, sae_via_missing and miller_cap_to_supply (in the regulator's configuration and in passive_guard's), settle_skipped and sense_chain_half were caught. sense_chain_short, the loss of the sense chain's third cell, was not: on the drawn sense amplifier the margin at ss with that cell gone is 6.86 sigma, and the case stays in as a listed miss. `make trim-dies` trimmed 100 fixed-seed dies at fs and at ss without a trim_fail, at codes 23 to 30 and 17 to 25, on the schematic write driver and regulator at commit 5f7e4e0 (design notes, bitcell). vwl of the top codes at 1.62 V, 0 and 70 C comes from `make top-codes` on the schematic regulator, every code within 2.0 mV of its staircase (design notes, regulator). Setup and hold of the inputs come from `make input-timing` (design notes, sense and timing). The crossings of the ranges were run outside CI by `make crossings` at commit d80c97e, before the 6-unit ladder, with every row met, and the whole-macro trim on transistors at tt (`make whole-trim` at commit 229096e) judged every probe as the code step's model did and ended at code 10 without trim_fail, the code step's code (design notes, integration); neither has been run on the present ladder or the drawn blocks.

## Tools

The project needs ngspice, xschem, Magic, KLayout, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (its flow folder in `$FLOW_HOME`), GNU make, Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. signoff runs every bench at the corners of the locked limits and holds each figure to its limit. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

Build the cells and the trim, then run the function bench at tt:

    make function-tt

Run the tests:

    make test

Both targets first install the Python packages that the benches and tests import (pytest and numpy) with pip, so they work on a fresh machine that has the tools above.

`make signoff` runs `signoff run` on every configuration in `signoff/`, which is what `.ci/run` does after the tests.

## How the code is found

A trim of the whole macro on transistors is too long for CI, so every bench that needs a code starts with its own code step (`pgmeasure.codestep`). At the corner's process, 1.62 V, 25 C and no aging, the regulator gives vwl for every code under 20 MHz word-line pulses, and 256 one-cell copies give the weak-write threshold in each direction, each copy with its own mismatch draw in a sampled run. A threshold is the lowest code level at which one weak write of a 20 MHz high phase, on precharged bitlines of the extracted load, writes the copy. In a sampled run only the worst copy of each direction is bisected to its level, since it alone sets the code. Icarus then runs the real-number model `model/passive_guard_model.sv`, which holds `rtl/trim.sv` and stores every cell's state, with those figures as its parameters, and prints the code. The measuring decks then apply the corner's supply, temperature and aged shifts. `make whole-trim` runs the trim RTL under d_cosim against the core on transistors, outside CI, and prints its code beside the code step's (design notes, integration).

## Run table

CPU time of each bench at one corner, one core each, from `/usr/bin/time -v` around `signoff sim CONFIG BENCH --corner CORNER -j 1 --samples 0` on 2026-12-26, on the trees named, with the drawn blocks extracted; several of these ran side by side on the eight cores. Peak memory is that of the largest single process.

| configuration, bench | rows | corner | commit | CPU time (s) | peak memory (MB) |
|---|---|---|---|---|---|
| passive_guard, function | function_typical, function | tt | b3cea1d | 374 | 177 |
| passive_guard, access | read_access, sense_margin, sense_margin_corners | ss | d3b588c | 206 | 158 |
| passive_guard, margins (nominal) | read_snm_mean, read_snm_sigma, writability, trim_yield, code_room | fs | 1b968fb | 25 | 119 |
| passive_guard, standby | standby, standby_stretch | ff | d3b588c | 280 | 259 |
| passive_guard, power | active_current | tt | d3b588c | 377 | 258 |
| passive_guard, startup | regulator_startup | ss | d3b588c | 13 | 118 |
| passive_guard, model | model_agreement, read_pfail_stretch | tt | d3b588c | 209 | 182 |
| sense_amp, latch | systematic_offset, kickback | tt | f978341 | 50 | 105 |
| write_driver, weak | weak_level | tt | 35b16ac | 53 | 1,190 |
| wl_regulator, loop | regulator_phase_margin | tt | b8aefdb | 7.1 | 119 |
| sram_column, restore | column_restore | tt | 1b968fb | 145 | 1,784 |
| retention (outside CI), retention | none | ff | d3b588c | 276 | 259 |
| input_timing (outside CI), input_timing | none | ss | 63313c8 | 1,038 | 149 |

The margins bench's samples each run their own code step, which took 49 s of CPU on average in `.ci/run` at commit a35091e (20 samples at each of five corners). logic and flow run without a corner and were not timed again (1.5 s and 137 s at commit 5f7e4e0).

`.ci/run` runs the six configurations side by side and prints the CPU time of each and their total at its end. In a fresh clone with an empty HOME on eight cores, with nothing else running, it took 31.5 minutes at commit 6e1bd8d, with 11,196 CPU-seconds (186.6 CPU-minutes) of sign-off for passive_guard and 1,409 for the five drawn blocks' configurations together, and 32.8 minutes (11,541 and 1,689 CPU-seconds) at commit a35091e. At commit 4cb3d12, before the column circuits and the regulator were drawn, it took 14.5 minutes and 5,503 CPU-seconds for passive_guard on the same machine. The sampled code step and the whole-macro decks on the drawn blocks doubled the sign-off CPU, and the CI time is over the 30 minutes aimed at (ci_time, signoff_cpu and codestep_cpu in `signoff/pending`, design notes, integration).
