# Bitcell, precharge and write driver

## Cells

| cell | ports | devices |
|---|---|---|
| bitcell | bl blb wl vdd vss | PDL, PDR, PGL, PGR nfet_01v8 W 0.42 L 0.15; PUL, PUR pfet_01v8_hvt W 0.42 L 0.8 |
| precharge | bl blb pre_n vdd | PPRE_BL, PPRE_BLB pfet_01v8 W 0.84; PEQUALIZE W 0.42 |
| write_driver | bl blb d wen weak vdd vss | data devices NDATA_BL, NDATA_BLB into a shared tail; strong tail NENABLE, NSTRONG (W 1); test-mode divider PLEVEL, RTOP 43.08 um and RBOTTOM 4.8 um of res_high_po W 0.35, NWEAK_ENABLE, NWEAK; bitline hold PHOLD_BL_EN, PHOLD_BL, PHOLD_BLB_EN, PHOLD_BLB (pfet_01v8 W 1, two in series a side); inverters for d and weak and a NAND of wen and weak |

The read margin comes from the word-line underdrive, so the pull-downs are no wider than the access devices. The write trip of this cell is set by the access device against the pull-up that holds the high node, so the pull-ups are long high-vt devices.

In a normal write the data device pulls the selected bitline through the three-high strong stack to ground. In test mode (wen and weak high) the strong stack is off and a res_high_po divider from vdd to ground holds the tail, and with it the selected bitline, near 0.25 V at 1.62 V. A weak write therefore passes only a cell that flips with its bitline at that level. The ratio is set by two resistors, so it moves little across process (0.24 to 0.26 V at the trip over the five processes). The divider draws about 35 uA per column in test mode and nothing otherwise. The other bitline is held at vdd for the whole write by two PMOS in series, one gated by wen_n and one by its own side's data gate, so the stack conducts only on the side that is not pulled low and only while wen is high. Without it the other bitline floats from its precharge, and in a weak write the selected cell discharges it within a nanosecond, which clamps the cell's low node and turns the write into a race (design notes, integration).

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

## Design failures

| failure | cause | fix |
|---|---|---|
| At fs the weak threshold was 1.464 V, above the 1.42 V of code 31 at 1.62 V, so the trim would find no code (writability 273 mV at underdrive 0.2 V). | Pull-ups of L 0.15 held the high node too hard against the access device. | Pull-ups lengthened to L 0.8: writability 433 mV at underdrive 0.2 V at fs, threshold 1.314 V. The worst SNM (sf, 1.98 V, 0 C, aged, underdrive 0.2 V) fell from 261 to 214 mV. |
| After that change the weak driver held the bitline at 0.2 V, which would trim the cell to a writability near 200 mV. | The weaker cell draws less current from the divider. | RBOTTOM raised from 3 to 7 kohm, level 0.32 V. |
| At fs, in a sampled run, the weakest of 256 cells needed code 30 and two cells were not written at 31, so the trim raised trim_fail. | A weak level of 0.32 V, and a spread of the weakest of 256 cells of 8 to 10 codes above the nominal cell. | RBOTTOM cut from 7.54 to 4.8 um, level 0.25 V: nominal codes fell by 4, and the nominal writability at ss is 310 mV at code 20. In the full run 19 of 20 fs samples still need code 28 or more, so the guard band saturates and trim_fail rises. A lower level would take the weakest cell at ss toward the row. The ladder's fixed units were then cut from 13 to 9, which moves code 31 to 0.145 V of underdrive, and the guard band was derived again as 2 codes (above, and design notes, regulator). Every one of the 20 fs samples then trims without trim_fail, at codes 26 to 30. |
| The write sweep checker rejected runs with a bitline that rose. | The flip kicked the bitline through the 100 ohm source with no capacitance on it. | 20 fF wire estimate on each bitline, gear integration, and monotonicity required only up to the flip. |
| A weak write on transistors needed six codes more than the static threshold at tt, and the whole-macro trim failed codes 11 and 13. | The other bitline floated from its precharge, and the selected cell discharged it within a nanosecond, which clamped the cell's low node. | Two pfet_01v8 in series on each side, gated by wen_n and by that side's data gate, hold the other bitline at vdd in a write; W 2, with the wen_n device at the bitline (design notes, integration). |

## Signoff run

From the full run of `signoff run signoff/passive_guard.toml` at commit e29a29c (2026-12-25), schematic, aged cell at each corner's supply and temperature. The nominal columns are the run without mismatch, the sampled columns the 20-sample run, each sample with its own code step.

| corner | nominal code | nominal SNM (mV) | nominal writability (mV) | sampled codes | SNM mean (mV) | SNM sigma (mV) | lowest sampled writability (mV) | samples with trim_fail |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 10 | 395.9 | 418.9 | 14 to 23 | 325.2 | 36.3 | 474.4 | 0 |
| ss, 1.62 V, 0 C | 14 | 407.6 | 277.4 | 18 to 27 | 332.4 | 34.3 | 335.7 | 0 |
| ff, 1.98 V, 70 C | 6 | 335.2 | 565.6 | 10 to 19 | 265.6 | 37.6 | 635.3 | 0 |
| sf, 1.98 V, 0 C | 2 | 352.4 | 534.2 | 3 to 15 | 296.6 | 37.2 | 583.4 | 0 |
| fs, 1.62 V, 70 C | 19 | 407.9 | 316.9 | 24 to 31 | 328.7 | 35.4 | 385.0 | 0 |

The goal of row 3, the worst mean less four times the worst sigma, is 265.6 - 4 x 37.6 = 115.4 mV against 60 mV, both at ff. No sample at any corner raises trim_fail, so the project row trim_yield is met, but one fs sample trims to code 31, the end of the window, so an fs die whose weakest cell needs one code more fails the trim. The lowest writability, 277.4 mV, is that of the nominal cell at ss.

The run before it, at commit adfba3e, gave sampled SNM sigmas of 26.9 to 29.1 mV and a goal figure of 158.2 mV. Since then the code step judges each cell by a transient, the write driver holds the other bitline, and every leaf deck's mismatch was drawn again with the used-bin model cards (design notes, integration). The nominal figures did not move, and the sigmas of 20 samples moved by about a quarter, which is within the spread of a sigma estimated from 20 samples at the 95% level (0.76 to 1.46 of the true value) but lies on the same side at every corner, because the corners share their draws.
