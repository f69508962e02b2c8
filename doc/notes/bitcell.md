# Bitcell, precharge and write driver

## Cells

| cell | ports | devices |
|---|---|---|
| bitcell | bl blb wl vdd vss | PDL, PDR, PGL, PGR nfet_01v8 W 0.42 L 0.15; PUL, PUR pfet_01v8_hvt W 0.42 L 0.8 |
| precharge | bl blb pre_n vdd | PPRE_BL, PPRE_BLB pfet_01v8 W 0.84; PEQUALIZE W 0.42 |
| write_driver | bl blb d wen weak vdd vss | data devices NDATA_BL, NDATA_BLB into a shared tail; strong tail NENABLE, NSTRONG (W 1); test-mode divider PLEVEL, RTOP of 38 and RBOTTOM of 5 equal res_high_po units W 0.35 L 0.51, NWEAK_ENABLE, NWEAK; bitline hold PHOLD_BL_EN, PHOLD_BL, PHOLD_BLB_EN, PHOLD_BLB (pfet_01v8 W 2, two in series a side); inverters for d and weak and a NAND of wen and weak |

The read margin comes from the word-line underdrive, so the pull-downs are no wider than the access devices. The write trip of this cell is set by the access device against the pull-up that holds the high node, so the pull-ups are long high-vt devices.

In a normal write the data device pulls the selected bitline through the three-high strong stack to ground. In test mode (wen and weak high) the strong stack is off and a res_high_po divider from vdd to ground holds the tail, and with it the selected bitline, near 0.25 V at 1.62 V. A weak write therefore passes only a cell that flips with its bitline at that level. The ratio is set by two strings of one resistor unit, so it moves little across process (0.24 to 0.26 V at the trip over the five processes). The divider draws about 35 uA per column in test mode and nothing otherwise. The other bitline is held at vdd for the whole write by two PMOS in series, one gated by wen_n and one by its own side's data gate, so the stack conducts only on the side that is not pulled low and only while wen is high. Without it the other bitline floats from its precharge, and in a weak write the selected cell discharges it within a nanosecond, which clamps the cell's low node and turns the write into a race (design notes, integration).

The precharge restores a bitline of 16 cells plus a 20 fF wire estimate from 0 V to 99% in 0.71 ns at ss, 1.62 V, 0 C.

## Margins bench

`python3 -m pgmeasure.margins` takes the code from the code step and the loaded word-line level from the regulator, then simulates one bitcell at the corner's supply and temperature with PDL raised by dvt_pd_aged and PUR by dvt_pu_aged (a cell that stored q=0 for ten years). One ngspice run holds both butterfly sweeps, with the loop opened by a forcing resistor that is switched between 1 ohm and 1 Tohm, and a slow transient that follows the worst-case write sequence: q is set to 1 through blb, bl ramps from vdd to 0 in 2 us while blb stays at vdd, and then blb ramps the same way. Writability is the lower of the two bitline levels at which q and qb cross, which is the write of q=0 into the stressed cell. A measurement takes about 0.5 s of CPU.

`python3 -m pgmeasure.margins sweep` runs the design sweep below from the same environment.

## Design sweep at tt

Aged cell, 25 C, bitlines at vdd for the butterfly. Run with SIGNOFF_* set by hand to the tt header (MC_MM_SWITCH=0) and the three netlists of `make netlist`.

| vdd - vwl (V) | SNM at 1.62 V (mV) | writability at 1.62 V (mV) | SNM at 1.98 V (mV) | writability at 1.98 V (mV) |
|---|---|---|---|---|
| 0.20 | 277 | 553 | 288 | 810 |
| 0.30 | 318 | 456 | 327 | 716 |
| 0.40 | 359 | 360 | 366 | 619 |
| 0.45 | 379 | 313 | 385 | 570 |
| 0.50 | 399 | 267 | 404 | 522 |
| 0.55 | 419 | 219 | 423 | 476 |
| 0.60 | 438 | 173 | 441 | 428 |
| 0.70 | 475 | 82 | 479 | 335 |

Underdrives from 0.2 to 0.5 V keep both margins (SNM above 270 mV, writability above 250 mV) at both supply ends. Writability falls almost one for one with the word-line level and is set at 1.62 V.

A 20-sample mismatch run of the aged cell gave an SNM sigma of 44 mV (1.62 V, underdrive 0.40 V, mean 345 mV) and 48 mV (1.98 V, underdrive 0.20 V, mean 266 mV), and a writability sigma of 43 mV. With 4 sigma near 190 mV, the SNM mean needs to stay above about 250 mV at every corner.

## Weak-path write threshold

Lowest word-line level at which the test-mode driver writes a fresh nominal cell at 1.62 V and 25 C (DC sweep of vwl, the released bitline held at vdd). These static figures set the driver's level during design. The code step judges each cell by one transient weak write of a high phase (design notes, integration), which with the other bitline held gives the nominal tt cell the same code 8.

| process | write of 0 (V) | write of 1 (V) | bitline before the flip (V) |
|---|---|---|---|
| tt | 1.101 | 1.101 | 0.251 |
| ss | 1.161 | 1.161 | 0.249 |
| ff | 1.045 | 1.045 | 0.252 |
| sf | 0.963 | 0.963 | 0.240 |
| fs | 1.239 | 1.239 | 0.263 |

Each row is `pgmeasure.margins.weak_threshold` run by hand in the folders of `signoff sim signoff/passive_guard.toml margins --corner tt,fs,ss,sf,ff --samples 2`, with the header set to 1.62 V and 25 C. Every threshold of a nominal cell lies between code 3 and code 20. A sampled run needs more, because the trim serves the weakest of 256 cells: at fs, 2 samples needed codes 28 and 30, so the guard band passes 31 (see the design failures).

## Guard band

The trim runs on fresh cells at 1.62 V and 25 C, so the code that it finds holds a cell that just flips with its bitline at the weak driver's level. The guard band adds the codes of word-line level that the cell loses on its way to the worst operating condition, which is 1.62 V and 0 C, aged. `benches/guard_band.py` measures the nominal cell at the nominal code of each corner, fresh and aged, at the trim conditions and at the four ends of the range (folders of `signoff sim signoff/passive_guard.toml margins --corner tt,ss,ff,sf,fs --samples 0`, 9-unit ladder offset).

| process | code | writability at trim conditions (mV) | taken by the aged shifts, worst condition (mV) | aged at 1.62 V, 0 C, below trim conditions (mV) | aged writability per code at 1.62 V, 0 C (mV) |
|---|---|---|---|---|---|
| tt | 10 | 289.3 | 0.1 | 8.5 | 14.6 |
| ss | 14 | 288.8 | 0.7 | 9.8 | 14.6 |
| ff | 6 | 282.8 | 0.3 | 8.4 | 14.6 |
| sf | 2 | 291.3 | 0.0 | 8.7 | 14.1 |
| fs | 18 | 289.5 | 0.3 | 9.8 | 14.6 |

The aged shifts take less than 1 mV, a tenth of a code, from the write of 0 that limits writability, and they add about 25 mV to the write of 1, because the aged pull-up of the right half holds its node more weakly. The write of 0 into the stressed cell is set by the unaged left pull-up against the access device. The larger term is the cold end of the range, up to 9.8 mV below the trim conditions. The weak driver's level at the trip is 240 mV at the lowest (sf), 10 mV under the 250 mV of the writability row. The guard band is therefore

    guard = ceil((250 mV - 240 mV + 9.8 mV) / 14.1 mV) = ceil(1.40) = 2 codes

which rtl/trim.sv holds as GUARD_CODES. The first landed trim used 4 codes, set before the aging was measured.

## Trim of 100 dies

`make trim-dies` runs the code step alone on 100 fixed-seed dies at fs and at ss (`signoff sim benches/trim_dies.toml code --corner fs,ss --samples 100 -j 8`), then `benches/trim_histogram.py`, which counts the dies at each code and fails on a missing or garbled die. At commit 5f7e4e0 (2026-12-26, 20.0 s of CPU a die on average, about 20 minutes on eight cores beside other simulations):

| code | fs | ss |
|---|---|---|
| 17 | 0 | 2 |
| 18 | 0 | 6 |
| 19 | 0 | 10 |
| 20 | 0 | 28 |
| 21 | 0 | 27 |
| 22 | 0 | 15 |
| 23 | 4 | 8 |
| 24 | 12 | 2 |
| 25 | 34 | 2 |
| 26 | 28 | 0 |
| 27 | 12 | 0 |
| 28 | 6 | 0 |
| 29 | 2 | 0 |
| 30 | 2 | 0 |
| trim_fail | 0 | 0 |

No die raises trim_fail at either corner. The highest fs dies trim to code 30, one code below the top of the window, where the highest of the 20 sampled dies of the margins bench leaves 3 (code_room). The fs codes have a mean of 25.7 and a sigma of 1.4 codes, so a die that would need code 32 lies about 4.2 sigma out, if the tail is normal.

## Design failures

| failure | cause | fix |
|---|---|---|
| At fs the weak threshold was 1.464 V, above the 1.42 V of code 31 at 1.62 V, so the trim would find no code (writability 273 mV at underdrive 0.2 V). | Pull-ups of L 0.15 held the high node too hard against the access device. | Pull-ups lengthened to L 0.8: writability 433 mV at underdrive 0.2 V at fs, threshold 1.314 V. The worst SNM (sf, 1.98 V, 0 C, aged, underdrive 0.2 V) fell from 261 to 214 mV. |
| After that change the weak driver held the bitline at 0.2 V, which would trim the cell to a writability near 200 mV. | The weaker cell draws less current from the divider. | RBOTTOM raised from 3 to 7 kohm, level 0.32 V. |
| At fs, in a sampled run, the weakest of 256 cells needed code 30 and two cells were not written at 31, so the trim raised trim_fail. | A weak level of 0.32 V, and a spread of the weakest of 256 cells of 8 to 10 codes above the nominal cell. | RBOTTOM cut from 7.54 to 4.8 um, level 0.25 V: nominal codes fell by 4, and the nominal writability at ss is 310 mV at code 20. In the full run 19 of 20 fs samples still need code 28 or more, so the guard band saturates and trim_fail rises. A lower level would take the weakest cell at ss toward the row. The ladder's fixed units were then cut from 13 to 9, which moves code 31 to 0.145 V of underdrive, and the guard band was derived again as 2 codes (above, and design notes, regulator). Every one of the 20 fs samples then trims without trim_fail, at codes 26 to 30. |
| The write sweep checker rejected runs with a bitline that rose. | The flip kicked the bitline through the 100 ohm source with no capacitance on it. | 20 fF wire estimate on each bitline, gear integration, and monotonicity required only up to the flip. |
| A weak write on transistors needed six codes more than the static threshold at tt, and the whole-macro trim failed codes 11 and 13. | The other bitline floated from its precharge, and the selected cell discharged it within a nanosecond, which clamped the cell's low node. | Two pfet_01v8 in series on each side, gated by wen_n and by that side's data gate, hold the other bitline at vdd in a write; W 2, with the wen_n device at the bitline (design notes, integration). |

## Source and drain resistance

The leaf schematics first set nrd and nrs to zero on every device, so the schematic cells lacked the source and drain resistance that the extracted array's devices carry. Every leaf MOSFET now carries nrd and nrs of 0.14/W, the model's default, which an extracted device also gets, and `tests/test_schematics.py` fails on a zero. To see what the resistance alone moved, the tree of commit 5f7e4e0 was run with every leaf's nrd and nrs set back to zero on a copy (`signoff sim signoff/passive_guard.toml margins --corner tt,ss,ff,sf,fs --samples 0 -j 5`), against the nominal margins of the full `.ci/run` at that commit. Nominal cell, aged, at each corner's supply and temperature, each cell with nrd and nrs of zero, then with 0.14/W:

| corner | code | read SNM (mV) | writability (mV) |
|---|---|---|---|
| tt | 7, 7 | 395.9, 392.2 | 418.1, 420.7 |
| ss | 11, 11 | 407.3, 406.6 | 278.9, 278.9 |
| ff | 3, 4 | 335.5, 321.3 | 566.3, 580.6 |
| sf | 2, 2 | 337.0, 325.0 | 579.5, 581.5 |
| fs | 16, 16 | 408.1, 407.8 | 317.6, 317.0 |

The resistance takes 12.0 mV of read SNM at sf and 3.7 mV at tt at the same code. At ff the nominal die trims one code higher (4 against 3), 15.6 mV less underdrive, and reads 14.2 mV lower. The lowest writability, ss, did not move. The sampled codes and margins of the full run are in the table below.

## Signoff run

From the sign-off of passive_guard in `.ci/run` at commit 5f7e4e0 (2026-12-26), schematic, aged cell at each corner's supply and temperature, with the 6-unit ladder and the kit's nrd and nrs on every leaf device. The nominal columns are the run without mismatch, the sampled columns the 20-sample run, each sample with its own code step.

| corner | nominal code | nominal SNM (mV) | nominal writability (mV) | sampled codes | SNM mean (mV) | SNM sigma (mV) | lowest sampled writability (mV) | samples with trim_fail | least code room |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 7 | 392.2 | 420.7 | 14 to 19 | 319.6 | 35.5 | 480.1 | 0 | 12 |
| ss, 1.62 V, 0 C | 11 | 406.6 | 278.9 | 18 to 23 | 328.8 | 33.6 | 340.5 | 0 | 8 |
| ff, 1.98 V, 70 C | 4 | 321.3 | 580.6 | 10 to 15 | 254.2 | 38.9 | 641.5 | 0 | 16 |
| sf, 1.98 V, 0 C | 2 | 325.0 | 581.5 | 4 to 10 | 282.6 | 37.1 | 589.7 | 0 | 21 |
| fs, 1.62 V, 70 C | 16 | 407.8 | 317.0 | 23 to 28 | 325.9 | 34.2 | 380.2 | 0 | 3 |

The goal of row 3, the worst mean less four times the worst sigma, is 254.2 - 4 x 38.9 = 98.7 mV against 60 mV, both at ff. No sample at any corner raises trim_fail, so the project row trim_yield is met, and the highest fs sample trims to code 28, which leaves the 3 codes of the project row code_room. The lowest writability, 278.9 mV, is that of the nominal cell at ss.

The run at commit e29a29c, with 9 ladder units and nrd and nrs of zero, gave nominal codes 10, 14, 6, 2 and 19, sampled codes 14 to 23, 18 to 27, 10 to 19, 3 to 15 and 24 to 31, SNM means of 325.2, 332.4, 265.6, 296.6 and 328.7 mV and sigmas of 34.3 to 37.6 mV, and a goal figure of 115.4 mV. The means fell by 2.8 to 14.0 mV, most at sf and ff. Three changes lie between the runs and were not separated in the sampled runs: the source and drain resistance (above), the window that moved by 3 codes, and new draws of the code step's cells, whose decks now hold two pairs each under seeds of their own. The nominal codes moved down by 3 at tt, ss and fs and by 2 at ff, and sf stays at code 2. The run before it, at commit adfba3e, gave sampled SNM sigmas of 26.9 to 29.1 mV, before the transient code step, the bitline hold and the used-bin model cards drew every leaf deck's mismatch again (design notes, integration).
