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

The leaf cells (bitcell, precharge, sense_amp, write_driver, wl_regulator) are xschem schematics in `cells/xschem`, netlisted at build time. The array with its precharge, `sram_array`, is drawn in Magic by `layout/sram_array.tcl` (`make layout`), signed off by `signoff/sram_array.toml`, and simulated in the whole-macro benches and the access bench from its extracted layout. All five are drawn by hand. The levels above them are SPICE in `cells/spice`: decoder, wl_drivers, timing, io, passive_guard_core, and passive_guard, which adds the trim's sc_hd netlist, are hand-written, and sram_array, the schematic that LVS compares with the layout, is typed out by `regular.py` beside them. The trim is `rtl/trim.sv`, synthesised with Yosys to sky130_fd_sc_hd and written out as SPICE by `synth/netlist_to_spice.py`. The flow bench takes it through OpenROAD-flow-scripts with the settings in `synth/flow` (`make flow`). The benches and their measurements are the Python package `pgmeasure`. Design notes, with the failures met and their fixes, are in `doc/notes`, and the design review's table is `doc/design_review.rst`.

## Results

From the run `signoff run signoff/passive_guard.toml` of 2026-12-25 at commit e29a29c. Every row and the goal were met. The run ended SIGNOFF FAIL only on its planted model fault, whose shortened sense chain broke the read at ss instead of moving the sense margin; the fault was then changed to drop the chain's third cell, which gives 5.56 sigma at ss with the read intact (design notes, model). The leaf cells are simulated on their schematics, and the function, access, model, standby and power benches hold the extracted array.

| row | limit | figure | corner |
|---|---|---|---|
| function_typical | 0 bit errors | 0 of 288 bits, every latch skewed against its data | tt |
| function | 0 bit errors | 0 of 288 bits at each corner, every latch skewed against its data | tt, ss, ff, sf, fs |
| read_access | at most 8 ns | 5.50 ns on the extracted array, the weakest point of the sense budget | ss |
| read_snm_mean | at least 60 mV | 265.6 mV, the lowest mean of 20 samples | ff |
| read_snm_sigma | at most 232.5 mV | 37.6 mV, the highest | ff |
| mean minus 4 sigma (goal) | at least 60 mV | 115.4 mV | worst mean and worst sigma |
| writability | at least 250 mV | 277.4 mV, the lowest | ss |
| standby | at most 1000 nA | 37.1 nA, the last 2 us of 10 us in retention | ff |
| standby_stretch | at most 500 nA | 37.1 nA | ff |
| active_current | at most 100 uA | 77.5 uA at code 10 | tt |
| regulator_phase_margin | at least 45 deg | 58.2 deg, the lowest | ff |
| regulator_startup | at most 10 us | 5.39 us, the slowest | ss |
| model_agreement | at most 15 % | 2.1 %, the largest (model 2.48 ns against 2.53 ns on the extracted column) | ff; 0.5 to 1.5 % at the others |
| read_pfail_stretch | at most 1e-6 per cell | 6.1e-18, the largest, under a normal tail (design notes, model) | ff |
| logic_bench | 0 failed checks | 0 | none |
| logic_reset | 0 unknown outputs | 0 | none |
| flow_violations | 0 violations | 0 | slow and fast in the bench |
| flow_setup_slack | at least 0 ns, 5% derate | 28.86 ns, at slow | slow and fast in the bench |
| flow_hold_slack | at least 0 ns, 5% derate | 0.195 ns, at fast | slow and fast in the bench |
| trim_yield (project) | 0 trim_fail in each of 20 samples | 0 at every corner; codes 3 to 31 | tt, ss, ff, sf, fs |
| sense_margin (project) | at least 6 sigma | 6.8 sigma, the lowest | ss |

The array with its precharge measures 76.35 um by 34.90 um, 2664.6 um2 or 10.4 um2 a bit (`signoff run signoff/sram_array.toml` at commit 250d418, the same circuits, which ended SIGNOFF PASS with DRC clean in KLayout and Magic, LVS matched, precharge_restore met and the planted fault bitline_via_wrong_edge caught). The trim through the OpenROAD flow has 620 cells and 4968.5 um2 of cell area. In run e29a29c the planted faults miller_cap_to_vss and settle_skipped were caught. The crossings of the ranges were run outside CI by `make crossings` at commit d80c97e, with every row met (design notes, integration). vwl of the top codes at 1.62 V, 0 and 70 C comes from `make top-codes` (design notes, regulator). Setup and hold of the inputs come from `make input-timing`, and the whole-macro trim on transistors from `make whole-trim` (design notes, sense and timing; integration). The whole-macro trim on transistors at tt (`make whole-trim` at commit 229096e) judged every probe as the code step's model did and ended at code 10 without trim_fail, the code step's code.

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

CPU time of each bench at one corner, one core each, from `/usr/bin/time` around `signoff sim signoff/passive_guard.toml BENCH --corner C -j 1` on 2026-12-25, with other simulations sharing the eight cores. loop, startup, logic, access and standby ran at commit adfba3e, margins with its 20 samples at the same commit with `-j 4`, and function and power with the step limits of the final benches (2 ns and 5 ns) on a copy of the tree that brought them in. flow ran at commit 0330913 with its one thread, and model on the tree of commit 1ea70db. Peak memory is that of the largest single process, where it was recorded.

| bench | rows | corner | CPU time (s) | peak memory (MB) |
|---|---|---|---|---|
| function | function_typical, function | ss | 552 | not recorded |
| access | read_access, sense_margin | tt | 148 | 147 |
| margins (nominal and 20 samples) | read_snm_mean, read_snm_sigma, writability, trim_yield | tt | 694 | 526 |
| standby | standby, standby_stretch | tt | 578 | 235 |
| power | active_current | tt | 755 | not recorded |
| loop | regulator_phase_margin | tt | 6.7 | 102 |
| startup | regulator_startup | tt | 13.3 | 102 |
| logic | logic_bench, logic_reset | none | 2.6 | 101 |
| flow | flow_violations, flow_setup_slack, flow_hold_slack | none | 163 | 587 |
| model | model_agreement, read_pfail_stretch | tt / ss | 176 / 185 | 183 |

The whole run of `signoff run signoff/passive_guard.toml` at commit e29a29c took 8,227 CPU-seconds (137 CPU-minutes) and 27.5 minutes on eight cores, beside the whole-macro trim and other simulations. `signoff run signoff/sram_array.toml` takes about 3 CPU-minutes. `.ci/run` runs the two side by side and prints the CPU time of each and their total at its end. In a fresh clone with an empty HOME it passed at commit eadf7b1 in 25.5 minutes on eight cores (132.3 CPU-minutes of sign-off) with SIGNOFF PASS on both configurations and 205 tests, and at d80c97e in 28.2 minutes with the whole-macro trim beside it; under heavier load (e16d9e9) it took 35.2 minutes, over the 30 minutes that CI aims at (ci_time in `signoff/pending`).
