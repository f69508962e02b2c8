# Sense amplifier and access timing

## Design

A read of row r is timed from the rising clock edge. The io flops capture cen, we, addr and din. The timing block releases precharge at once (pre_n rises) and opens the word line only when a delayed copy of the clock (clk_late, two clkdlybuf4s50_1) has risen, so the predecoder outputs have settled before any row gate opens and no other word line glitches while the address flops switch. The selected word-line driver, a buf_2 on the regulated vwl supply, raises the word line.

The word line is self-timed on reads. wl_open (clk, clk_late and the access enable) starts the sense-enable chain, and wl_en is wl_open gated off by sae. When the chain runs out on a read, sae rises, wl_en falls and the word line closes, so the read cell is connected to a kicked bitline for only a few hundred picoseconds. sae is a set-reset signal: an o21a holds it high through its own output until clk_late falls. The chain starts ahead of the close gate, so closing the word line cannot restart it, and every read cycle has one word-line pulse and one sae pulse. sae can rise only on a read, so a write keeps the word line for the whole high phase. Precharge and the write drivers are held until clk, clk_late and sae are all low, so the bitlines are restored only after the sense amplifier has let go of them, never when the word line falls.

| signal | set by | falls |
|---|---|---|
| wl_open | clk and clk_late and enable | clock falls |
| wl_en | wl_open and not sae | sae rises on a read, or the clock falls |
| sae | chain tap, on a read | clk_late falls |
| pre_n | enable, from the rising edge | clk, clk_late and sae all low |
| wen | enable and we_q, from the rising edge | clk, clk_late and sae all low |

The sense amplifier is a StrongARM latch with an nfet input pair, because the bitlines sit near vdd. The pair is W 1 L 0.5, a quarter of the gate of the first pair (W 4 L 1), so the charge kicked into a bitline of about 40 fF falls in proportion. The tail is W 1 L 0.15, short for a fast decision at ss; it is common to both sides and adds no offset. Each StrongARM output drives one identical minimum inverter, and the two inverters drive a set-reset latch of two NOR gates, then the output inverter to dout. Both StrongARM outputs sit high while it resets, so the inverters hold both latch inputs low and the latch keeps the last read. The StrongARM sees the same load on both outputs whatever the latch holds, which removes the history-dependent offset of the first design, where the NAND latch hung on xl and xr directly. dout is 1 when bl is above blb and holds until the next read. The latch pull-ups are pfet_01v8_hvt, W 1.68 since two are in series, for the retention leakage.

| subcircuit | ports |
|---|---|
| sense_amp | bl blb sae dout vdd vss |
| io | clk cen we a0 a1 a2 a3 d0 ... d15 cen_q we_q a0_q ... a3_q d0_q ... d15_q vdd vss |
| timing | clk cen_q we_q ret pre_n wl_en sae wen vdd vss |
| decoder | a0_q a1_q a2_q a3_q wl_en row0 ... row15 vdd vss |
| wl_drivers | row0 ... row15 wl0 ... wl15 vwl vdd vss |

The word-line wire is part of the extracted array (about 19 fF a line), so wl_drivers holds no estimate of it.

## Sense budget

The sense-enable chain is the shortest chain of sc_hd cells for which, at ss (1.62 V, 0 C, at its trimmed code) on the aged cell of the far row, the bitline difference at sae meets

    dv_sae >= 1.3 (|mean| + 6 sigma_upper + kick)

The factor 1.3 is the bitline capacitance allowance. The column carries an estimated 10 fF of wire a bitline beside its device junctions, and the difference developed in a given time scales as the inverse of the bitline capacitance, so a drawn bitline 30% above the estimate leaves 1/1.3 of it. The factor stands until the array is drawn and its critical column extracted, and the chain is then sized again on the extracted column.

The offset is that of the worse history. Its mean and sigma come from the fixed-seed offset run after a read of 0 and after a read of 1, and the larger |mean| + 6 sigma of the two is taken. Sigma is taken at the upper end of its two-sided 95% confidence interval, sigma times the square root of 23 over the 2.5% point of chi-square with 23 degrees of freedom, which is 1.40 times the sample sigma for 24 copies.

kick is the differential kickback: how far blb minus bl falls below its value at sae before the latch decides (sae to dout). It is measured at each corner, and is taken whole, not scaled by the allowance. It is zero except at ff, where the word line has already closed when the StrongARM kicks.

At ss the worse history gives 0.52 mV + 6 x 21.84 mV = 131.6 mV, so the budget is 171.1 mV. The chain clkdlybuf4s50_1, clkdlybuf4s25_1 and clkdlybuf4s15_1 gives 208.5 mV (7.3 sigmas after the allowance). The next shorter chain, with a buf_1 in place of the clkdlybuf4s15_1, gives 146.0 mV and misses. The bench prints the margin in sigmas, (dv_sae / 1.3 - kick - |mean|) / sigma_upper, and 6 meets the budget.

## Access bench

The bench measures the offset of sense_amp in a fixed-seed mismatch run (seed 7, 24 copies in one deck, each copy's flip point found by a 9-step bisection over plus and minus 100 mV, inputs on 40 fF behind 100 kOhm so that kickback acts as it does on a bitline). It runs twice with the same seed, so with the same copies, once with every output latch preset to a read of 0 and once to a read of 1. The decision is read 8 ns after sae, since sae holds for most of the high phase.

It then runs three cycles of a one-column netlist with a 20 ns clock, high for 10 ns. That is faster than the macro's 20 MHz and halves the CPU time; the read does not depend on the length of the high phase once the word line has closed. The first cycle reads 1 from row 0, flipping the output latch from a preset read of 0. The second, measured, reads 0 from the aged cell of row 15 (XPDL raised by dvt_pd_aged, XPUR by dvt_pu_aged) while the other 15 cells of the column hold 1, and every address bit switches. The third edge has no access. The bl input device of the latch carries a threshold shift chosen so that, with the latch's own mean after a read of 1, it opposes the read of 0 by |mean| + 6 sigma_upper of the worse history. The other 15 columns load word line 15, pre_n, wen and sae.

The bench writes the waveforms with wrdata and deletes the file before each run, so a stale file is never read. It fails unless each read cycle has exactly one word-line pulse and one sae pulse, each rising and falling inside its cycle, and the cycle without access has none; unless dout holds the read of 1 to the measured edge and the read of 0 through the next edge; unless clock, word line, sae and dout come in that order and the word line closes after sae; and when another word line rises above 0.2 vdd during the read.

| figure | meaning |
|---|---|
| offset0_mean_mv, offset0_sigma_mv, offset0_sigma_upper_mv | offset after a read of 0 (flip point, bl minus blb) |
| offset1_mean_mv, offset1_sigma_mv, offset1_sigma_upper_mv | offset after a read of 1 |
| skew_mv | threshold shift of the bl input device in the measured read |
| sae_dv_mv | blb minus bl when sae crosses half vdd |
| sae_dv_needed_mv | the budget, 1.3 (\|mean\| + 6 sigma_upper + kick) |
| kick_diff_mv | fall of blb minus bl below its value at sae, up to dout |
| sense_margin_sigmas | (dv_sae / 1.3 - kick - \|mean\|) / sigma_upper, worse history |
| kickback_mv | vdd minus the lowest level of blb from sae until the word line closes |
| cell_dip_mv | vdd minus the lowest level of the read cell's stored-high node in the measured cycle |
| wl_open_ns | word line above half vwl |
| clk_to_wl_ns, clk_to_sae_ns, clk_to_out_ns | from the clock at half vdd to the word line at half vwl, sae and dout at half vdd |

## Function bench with skewed latches

The whole-macro function bench runs the same fixed-seed offset run in both histories, since benches share no results. Every one of the 16 sense amplifiers then carries a threshold shift in series with the gate of its bl input device, a source stepped a setup time before each read edge. Each column's shift opposes the bit it is about to read, and is chosen from the mean of the history that its latch holds (the bit it read last) so that mean and shift together oppose the data by the sense target, |mean| + 6 sigma_upper of the worse history. The output latches start from the inverse of their first read. The bench prints the offsets and the target beside the errors.

## Design failures

| failure | cause | fix |
|---|---|---|
| delay cells fail the model check at ss | dlygate4sd3_1 holds a long pfet_01v8_hvt whose ss bin has negative Dsub and Pclm | the chains use clkdlybuf4s cells |
| offset sigma 47 mV at tt | minimum-length latch and reset devices, and an input pair with a large overdrive at a common mode near vdd, so the latch's own mismatch is referred to the input with little gain | input pair 4/1, latch pairs 2/0.5, reset devices 1/0.5, tail 1/0.5; sigma 10.4 mV at tt |
| read at ss does not develop with 0.67 V underdrive | at ss, 1.62 V, 0 C a word line at 0.95 V barely turns on the access device of the aged cell | the trim selects code 20 at ss (underdrive 0.38 V) |
| offset mean 14 to 21 mV, and the high bitline kicked from 1.80 to 1.05 V with the word line open for 20 ns (design review, D2 and D3) | the NAND output latch loaded xl and xr by the state it held, the 4/1 input pair had as much gate as the bitline, and the word line stayed open until the clock fell | the matched inverters and NOR latch, the 1/0.5 input pair and the self-timed word line above |
| the offset mean after a read depended on the read before: +9.5 mV after a read of 0 and -16.1 mV after a read of 1 at ss, with sigma 13.4 mV (new amplifier, first offset deck) | the offset deck read dout 1.5 ns after sae. A copy near its flip point resolves slowly at ss and still showed the preset read, which pulled each flip point towards the last read | dout is read 8 ns after sae; the means became -0.1 mV in both histories, and the flip points of the two histories agree |
| one clkdlybuf4s50_1 from wl_open read the far cell as 1 at ss | sae fired before the word line had turned the aged cell on | the chain of three cells of the sense budget |
| sae to dout took 1.17 ns at ss, and clock to dout 4.64 ns (tail 1/0.5, chain clkdlybuf4s50_1, clkdlybuf4s25_1, buf_1) | the long tail discharged the StrongARM's inner nodes slowly at 1.62 V and 0 C, and the NOR pull-ups, two hvt devices of W 0.84 in series, raised qb slowly | tail 1/0.15 and NOR pull-ups W 1.68. A tail of W 2 L 0.15 was 0.3 ns faster again but raised sigma to 17.0 mV at ss, where W 1 gives 15.6 mV |

## Results

Schematic, at the code that the code step selects, from `signoff sim signoff/passive_guard.toml access --corner C -j 1` at each corner, at commit 3006c84. The offset is from the fixed-seed run (seed 7, 24 copies) after a read of 0 and after a read of 1.

| corner | code | vwl (V) | mean after 0 (mV) | sigma after 0 (mV) | mean after 1 (mV) | sigma after 1 (mV) | sigma upper bound (mV) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 16 | 1.361 | 0.65 | 17.57 | 0.67 | 17.56 | 24.65 |
| ss, 1.62 V, 0 C | 20 | 1.239 | 0.52 | 15.57 | 0.52 | 15.57 | 21.84 |
| ff, 1.98 V, 70 C | 12 | 1.481 | 0.81 | 17.92 | 0.86 | 17.94 | 25.16 |
| sf, 1.98 V, 0 C | 7 | 1.397 | 0.70 | 17.57 | 0.73 | 17.56 | 24.65 |
| fs, 1.62 V, 70 C | 24 | 1.301 | 0.65 | 15.73 | 0.67 | 15.74 | 22.08 |

| corner | difference at sae (mV) | budget (mV) | differential kickback (mV) | margin (sigmas) | kickback on the high bitline (mV) | dip of the stored-high node (mV) | clock to wl (ns) | clock to sae (ns) | clock to dout (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1434 | 193.1 | 0 | 44.7 | 175.9 | 19.8 | 1.49 | 2.24 | 2.81 |
| ss | 208.5 | 171.1 | 0 | 7.3 | 146.0 | 27.0 | 2.75 | 3.48 | 4.41 |
| ff | 1817 | 237.9 | 31.2 | 54.3 | 198.3 | 23.4 | 1.05 | 1.67 | 2.07 |
| sf | 1362 | 193.2 | 0 | 42.5 | 225.0 | 16.9 | 1.42 | 2.03 | 2.41 |
| fs | 1106 | 173.1 | 0 | 38.5 | 125.7 | 28.8 | 1.69 | 2.60 | 3.39 |

The mean offset is under 1 mV in both histories at every corner, against 14 to 21 mV before, and the two histories agree to 0.05 mV. Read access at ss fell from 6.07 ns to 4.41 ns. The high bitline now dips 126 to 225 mV below vdd while the word line is open after sae, against 750 mV held for 20 ns before. ss is the corner that sets the chain; at every other corner the difference at sae is five times the budget or more, since the chain of sc_hd cells speeds up with the supply while the aged cell at ss develops its difference slowly.
