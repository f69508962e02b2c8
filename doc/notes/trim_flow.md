# Trim through the OpenROAD flow

## Design

The trim (`rtl/trim.sv`) is taken from RTL to a routed layout by OpenROAD-flow-scripts, as installed under `$FLOW_HOME`, on its sky130hd platform. The settings are `synth/flow/config.mk` and the constraints `synth/flow/trim.sdc`. The bench `flow` (`pgmeasure.flow`, `make flow`) runs the flow up to its final report in the bench's run folder and then reads the finished design once at each of the two timing corners. Nothing that the flow writes is kept in the project.

The flow's own synthesis reads the SystemVerilog with the slang frontend, with SYNTHESIS defined, so the gated clock is the kit's sky130_fd_sc_hd__dlclkp_1 as in `synth/trim.ys`. The clock tree is built behind that gate.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND, VERILOG_DEFINES | slang, -D SYNTHESIS | SystemVerilog source, kit clock gate |
| ABC_CLOCK_PERIOD_IN_PS | 50000 | otherwise taken from the SDC's period in ns as picoseconds |
| ABC_AREA | 1 | 20 MHz leaves setup slack to spare |
| CORNERS | slow fast | the flow repairs at both corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | below the range's supply, above its temperature |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | below the range's temperature |
| DIE_AREA, CORE_AREA | 105 by 105 um, core 93.84 by 92.48 um | keeps the met4 straps away from the pins (see below) |
| PLACE_DENSITY | 0.60 | platform default |
| HOLD_SLACK_MARGIN | 0.1 ns | covers the bench's own extraction at each corner |
| DETAILED_ROUTE_END_ITERATION | 10 | bounds the run; a clean route closes in four |
| NUM_CORES | 1 | set by the bench, so that the sign-off's other benches keep their cores |

The Liberty pair is the one that signoff uses for sky130hd. ss_100C_1v60 is slower than any point of the specification's range (1.62 to 1.98 V, 0 to 70 C). ff_n40C_1v95 is colder than the range, but its supply is 30 mV short of the top, because no fast view has a supply above 1.95 V.

The SDC sets a 50 ns clock on clk, a buf_2 driving every input and 10 fF on every output. Every input and output has 10 ns (a fifth of the period) outside the block at most and 0 ns at least. The core's read data reaches core_dout at most 8 ns after the clock, so it fits the input budget. The derate is 5% on cells and nets, early 0.95 and late 1.05. The minimum input delay of zero makes the flow insert hold buffers on the input paths, since the registers' clock arrives after the clock tree and the gate.

## Reading the figures

route_violations is the detailed router's last count in its log (`5_2_route.log`), which must also show that routing completed. The slacks are read by `synth/flow/corner_timing.tcl` in one OpenROAD session for each corner. Each session loads only that corner's Liberty, the final database `6_final.odb` and the committed SDC. It propagates the clocks, sets the 5% derate again and extracts parasitics with the kit's OpenRCX rules (`rules.openrcx.sky130A.max.calibre` at slow, `min.calibre` at fast). The worst slacks take in the recovery and removal checks of the asynchronous reset and the checks on the clock gate's enable. A register without a clock, a slack that shows no timed path, a failed make or a missing or garbled line fails the bench. setup_slack_ns and hold_slack_ns are the lower of the two corners.

cells counts every instance of the final design except fill and tap cells, and area_um2 is their standard-cell area. core_area_um2 is the core's area.

## Results

From `signoff sim signoff/passive_guard.toml flow --corner tt -j 1 --out build/signoff/flow_t` at commit 0330913, with the rows flow_violations, flow_setup_slack and flow_hold_slack met.

| figure | slow | fast | bench figure |
|---|---|---|---|
| setup slack (ns) | 28.862 | 29.607 | 28.862 |
| hold slack (ns) | 0.596 | 0.195 | 0.195 |
| route violations | | | 0 |

At both corners the worst setup path runs from an input through the test multiplexer to its output (cen to core_cen at slow), with 20 ns of the period outside the block. The worst hold is the clock gate's enable, which code_load reaches through two gates. The flow's own final report, with both corners in one session and its nominal extraction, gave 28.867 ns and 0.1985 ns, within 5 ps of the bench. The check for antennas after detailed routing found none.

| cells | count | area (um2) |
|---|---|---|
| registers | 60 | 1507.7 |
| clock gate | 1 | 17.5 |
| combinational, multi-input | 369 | 1843.0 |
| inverters | 63 | 236.5 |
| port, hold and repair buffers | 111 | 1111.1 |
| clock buffers and inverters | 16 | 252.7 |
| total (flow.cells, flow.area_um2) | 620 | 4968.5 |

The core is 8678.3 um2, so the cells fill 57% of it. The taps (108 cells) and the fill are not counted. Of the buffers, 27 are hold buffers inserted after the clock tree, at 68 endpoints that missed hold. The flow's synthesis gave 510 cells and 3717.3 um2 before buffering.

After the trim gained its code_set flop, which holds cen off from rst_n until a code is set, the flow bench in the sign-off of `.ci/run` at commit 5f7e4e0 gave 615 cells and 5048.6 um2 of cell area in the same core, no route violation, setup slack 28.763 ns at slow and 29.595 ns at fast, and hold slack 0.803 ns at slow and 0.257 ns at fast. The table above was not redrawn by cell class for that run. `/usr/bin/time -v signoff sim signoff/passive_guard.toml flow -j 1` on the same tree took 137.3 s of CPU and 601 MB of peak memory.

The same run took 162.6 s of CPU (152.6 s user, 10.0 s system), 2 min 41 s of wall time and 587 MB of peak memory (`/usr/bin/time -v`). Pin access, which the global router and the detailed router each run again, takes about 40 s of each stage's time, and global plus detailed routing take 118 s of the total.

## Failures

The first floorplan took the platform's defaults around CORE_UTILIZATION = 40, with a core 1 um inside a 99.66 um die. The first run, with ABC's speed mapping and no clock period, routed clean. Once the logic was mapped for area at the right period, detailed routing stopped at five met3 spacing violations between VSS and the pins core_dout[1], core_dout[4], core_dout[8], core_dout[14] and core_cen, all at x = 97.14 um on the die's right edge. The grid's last met4 strap ran at x = 96.37 um there, and its vias down to the met1 rails put met3 pads beside the pins. One iteration on the stubborn tiles took 4 min 40 s, and the run was stopped at the 19th. The die and core are now given explicitly, which moves the last strap to x = 86.94 um, 17 um inside the die, and the route closes in four iterations. The route is also limited to ten iterations, so a route that can't close fails on its count in minutes.

The flow passes the SDC's clock period to ABC as picoseconds. The first SDC named its period `period`, so none was found and ABC mapped without a target, and a variable named `clk_period` would have been read as 50 ps. ABC_CLOCK_PERIOD_IN_PS is therefore set in the configuration.

## Not run

The flow's `make lvs` fails as installed and is not run, and neither is its KLayout DRC. The bench stops at the final report, so the flow does not stream a GDS.
