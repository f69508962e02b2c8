# Sense amplifier and access timing

## Design

A read of row r is timed from the rising clock edge. The io flops capture cen, we, addr and din. The timing block releases precharge at once (pre_n rises) and opens the word line only when a delayed copy of the clock (clk_late, two clkdlybuf4s50_1) has risen, so the predecoder outputs have settled before any row gate opens and no other word line glitches while the address flops switch. The selected word-line driver, a buf_8 on the regulated vwl supply with its n-well at vdd, raises the word line.

The word line is self-timed on reads. wl_open (clk, clk_late and the access enable) starts the sense-enable chain, and wl_en is wl_open gated off by sae. When the chain runs out on a read, sae rises, wl_en falls and the word line closes, so the read cell is connected to a kicked bitline for only a few hundred picoseconds. sae is a set-reset signal: an o21a holds it high through its own output until clk_late falls. The chain starts ahead of the close gate, so closing the word line cannot restart it, and every read cycle has one word-line pulse and one sae pulse. sae can rise only on a read, so a write keeps the word line for the whole high phase. Precharge is held off until clk, clk_late and sae are all low, so the bitlines are restored only after the sense amplifier has let go of them, never when the word line falls. wen rises with clk_late, not with the clock, because we_q of a write stands for a clock-to-q after the clock edge of a following read, and a wen started by the clock would pull a bitline of that read down after precharge has let go. sae is armed only while the access is enabled, so ret rising in a read also ends sae.

| signal | set by | falls |
|---|---|---|
| wl_open | clk and clk_late and enable | clock falls |
| wl_en | wl_open and not sae | sae rises on a read, or the clock falls |
| sae | chain tap, on a read | clk_late falls or enable falls |
| pre_n | enable, from the rising edge | clk, clk_late and sae all low |
| wen | clk_late and enable and we_q | clk_late falls |

The sense amplifier is a StrongARM latch with an nfet input pair, because the bitlines sit near vdd. The pair is W 1 L 0.5, a quarter of the gate of the first pair (W 4 L 1), so the charge kicked into a bitline of about 40 fF falls in proportion. The tail is W 1 L 0.15, short for a fast decision at ss; it is common to both sides and adds no offset. Each StrongARM output drives one identical minimum inverter, and the two inverters drive a set-reset latch of two NOR gates, then the output inverter to dout. Both StrongARM outputs sit high while it resets, so the inverters hold both latch inputs low and the latch keeps the last read. The StrongARM sees the same load on both outputs whatever the latch holds, which removes the history-dependent offset of the first design, where the NAND latch hung on xl and xr directly. dout is 1 when bl is above blb and holds until the next read. The latch pull-ups are pfet_01v8_hvt, W 1.68 since two are in series, for the retention leakage.

| subcircuit | ports |
|---|---|
| sense_amp | bl blb sae dout vdd vss |
| io | clk cen we a0 a1 a2 a3 d0 ... d15 cen_q we_q a0_q ... a3_q d0_q ... d15_q vdd vss |
| timing | clk cen_q we_q ret pre_n wl_en sae wen vdd vss |
| decoder | a0_q a1_q a2_q a3_q wl_en row0 ... row15 vdd vss |
| wl_drivers | row0 ... row15 wl0 ... wl15 vwl vdd vss |

The word-line wire is part of the extracted array (about 19 fF a line), so wl_drivers holds no estimate of it.

## Data path

The data register (edfxtp_1) loads din only when we is set, and each write driver holds both data devices off unless wen is high (two NOR gates on d, its inverse and wen_n). In a read, therefore, neither bitline carries a data device or the driver's tail, and a din that toggles in a read moves nothing on the bitlines. Before this, a din falling at a read's edge kicked bl 15 mV above blb at ss through the data devices' gate overlap.

## Sense budget

The read fails when the bitline difference that the weakest aged cell develops by sae falls short of the latch's offset. Both spread with mismatch. The cell's read current is measured in a fixed-seed mismatch run (seed 11, 100 copies of the aged cell holding 0, bitline at vdd, word line at the corner's vwl), and its sigma is referred to the access device's threshold through the nominal aged cell's slope (a 10 mV step of that threshold). That threshold sigma is taken at the upper end of its 95% confidence interval. The latch's offset is measured as described under the access bench, with sigma at the upper end of its 95% interval (1.33 times the sample sigma for 32 copies).

The budget takes both at once. A point (u, v) with u^2 + v^2 = 36 puts the far cell's access threshold u sigmas high and the latch v sigmas against the read, on top of the latch's |mean| and its aging drift. At every point on that circle the read must still succeed, which places the whole failure region beyond six sigma of the two together. The access bench puts one point in each of the 16 columns (u = 6 sin a, v = 6 cos a, with a stepped from 0 to 90 degrees), so one transient tests them all. Column 0 reads the aged cell without mismatch against the full |mean| + 6 sigma, which is the budget at sae:

    dv_sae >= |mean| + 6 sigma_upper + |drift| + kick

The margin beside the offset is the latch's aging drift and the differential kickback, both taken whole. kick is how far blb minus bl falls below its value at sae before the latch decides. drift is the shift of the latch's mean flip point after ten years of reads of 0, with PXL and NXR (the devices that sae holds on after a read of 0) aged by the full static shifts of the cell (pull-up +100 mV, pull-down +52 mV). sae is high for about half of a read cycle, so this bounds the drift of a die that reads the same 0 for ten years. The drift always opposes the next read of the data read most often, which is the data that the aged cell holds.

The bench prints sense_margin_sigmas: for each column, the latch sigmas that its difference at sae tolerates after |mean|, drift and kick, less the v of its point, the least of these added to 6. The project row sense_margin holds it at 6 or more at every corner. The chain is the shortest of the sc_hd delay cells tried that meets 6 at ss with its worst point (see the results).

## Access bench

The bench measures the offset of the extracted sense_amp in a fixed-seed mismatch run (seed 7, 32 copies in one deck, each copy's flip point found by an 11-step bisection over plus and minus 300 mV, inputs on 15 fF behind 100 kOhm so that kickback acts as it does on a bitline). sae reaches the copies as it reaches the 16 latches of the macro (finding E3 of the design review): a pulse into the sense chain's last cell, clkdlybuf4s50_1, drives the timing block's o21a_4, whose hold input starts cleared, and each such pair drives 16 copies. The deck measures each group's sae rise from 10 to 90% of vdd, and the bench prints the slowest as offset_sae_rise_ns beside the macro's own, sae_rise_ns, from the read below. The decks take the leaf cells' model cards with the two gates' cards added. The extracted bitline with its column circuits took 17.7 fF in a 10 uA ramp at tt, run by hand, and the amplifier's own input gate, about 3 fF, is in the copy. It runs twice with the same seed, so with the same copies, once with every output latch preset to a read of 0 and once to a read of 1, and a third time with the latch aged by reads of 0 for the drift. The decision is read 8 ns after sae, since sae holds for most of the high phase. A copy whose flip point lies outside the bracket fails the bench.

It then runs three cycles on the extracted array (sram_array from `$SIGNOFF_NETLIST`) with every column's precharge, write driver, sense amplifier and output load, under a 20 ns clock, high for 10 ns. That is faster than the macro's 20 MHz and halves the CPU time, and the read does not depend on the length of the high phase once the word line has closed. The first cycle writes 0 to row 0, which leaves the data register at 0 through the read. The second, measured, reads 0 from row 15 in every column while the other rows hold 1, every address bit switches and din rises. Every cell of row 15 is aged (PDL raised by dvt_pd_aged, PUR by dvt_pu_aged, found in the flat netlist by their nets), and the cell and latch of column c carry the point (u, v) of the sense budget. The third edge has no access. Column 15's bitlines carry as much wiring as any inner column (6.25 fF on bl), and word-line resistance is left out because the extraction is of capacitance only (about 32 ohm of metal 1 across the row).

The bench writes the waveforms with wrdata and deletes the file before each run, so a stale file is never read. It fails unless the write and the read have exactly one word-line pulse each, the read one sae pulse and the write none, each rising and falling inside its cycle, and the cycle without access has none; when wen rises above 0.1 vdd in the read; unless every dout holds the read of 1 through the write and the read of 0 through the next edge; unless clock, word line and sae come in that order, every dout falls after sae and the word line closes after sae; when both inputs of any output latch are set at once; when a read cell no longer holds its data at the end of the run; and when another word line rises above 0.2 vdd during the read.

| figure | meaning |
|---|---|
| offset0_mean_mv, offset0_sigma_mv, offset0_sigma_upper_mv | offset after a read of 0 (flip point, bl minus blb) |
| offset1_mean_mv, offset1_sigma_mv, offset1_sigma_upper_mv | offset after a read of 1 |
| latch_drift_mv | shift of the mean after ten years of reads of 0 |
| read_current_ua, read_current_sigma_ua | read current of the aged cell, mean and sigma |
| cell_sigma_mv, cell_sigma_upper_mv | the current's sigma referred to the access device's threshold |
| weakest_shift_mv | access threshold shift of the weakest point (u = 6) |
| sae_dv_mv | blb minus bl of column 0 when sae crosses half vdd |
| sae_dv_needed_mv | the budget at column 0, \|mean\| + 6 sigma_upper + \|drift\| + kick |
| kick_diff_mv | fall of blb minus bl of column 0 below its value at sae, up to dout |
| sae_dv_weakest_mv | blb minus bl at sae of the weakest cell (u = 6) |
| sense_margin_sigmas, worst_column | the budget's margin over every point, and the column that sets it |
| kickback_mv | vdd minus the lowest level of any blb from sae until the word line closes |
| cell_dip_mv | vdd minus the lowest level of any read cell's stored-high node in the measured cycle |
| wl_open_ns | word line above half vwl |
| clk_to_wl_ns, clk_to_sae_ns, clk_to_out_ns | from the clock at half vdd to the word line at half vwl, sae and the slowest dout at half vdd |
| sae_rise_ns | the macro's sae from 10 to 90% of vdd in the measured read |
| offset_sae_rise_ns | the slowest sae rise of the offset decks, 10 to 90% |

## Function bench with skewed latches

The whole-macro function bench runs the same fixed-seed offset run in both histories, since benches share no results. Every one of the 16 sense amplifiers then carries a threshold shift in series with the gate of its bl input device, a source stepped a setup time before each read edge. Each column's shift opposes the bit it is about to read, and is chosen from the mean of the history that its latch holds (the bit it read last) so that mean and shift together oppose the data by the sense target, |mean| + 6 sigma_upper of the worse history + |drift|. The bench runs the drift deck too. The output latches start from the inverse of their first read. The bench prints the offsets, the drift and the target beside the errors.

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
| on the extracted array at ss, sae fired 0.1 ns after the word line crossed half vwl, and the far cell read back 1 (`signoff sim ... access --corner ss`, first run on the drawn array) | a buf_2 on vwl (1.21 V at code 14, n-well at vdd) took 2.0 ns to raise the extracted word line, about 40 fF with 19 fF of wire, to half vwl at ss and 0 C, against 0.65 ns for a buf_8 (hand run of the three buffers into 40 fF) | wl_drivers use buf_8, and the regulator's load model too |
| bl rose 15 mV above blb before the word line opened at ss, which favours a read of 1 | din fell at the read's edge, d_q followed, and the write driver's data devices kicked bl up and blb down through their gate overlap while wen was low | the data register loads only on writes, and the write driver holds both data devices off outside wen |
| a copy of the aged latch read 1 at -100 mV at tt | ten years of reads of 0 shift the flip point by -65 mV at tt and -50 mV at ss, beyond the old bracket | the bracket is plus and minus 300 mV with 11 steps, and the drift joins the budget |
| with the far cell at six sigma of read current and the latch at six sigma, the difference at sae was 159 mV against 176 mV at ss with four delay cells, and clock to dout 6.65 ns | the two tails taken at once put the weakest read at 12 sigma in all | the joint budget on the circle of six sigma |
| after the write driver gained its bitline hold and every leaf deck's mismatch was drawn again, the far cell of column 13 read back 1 at ss | the new draws raised the upper bound of the cell current's threshold sigma at ss from 63.4 to 69.5 mV, which takes about 1 sigma of the budget, and the hold's drain adds to the bitline | the chain's third cell became clkdlybuf4s25_1 and its last clkdlybuf4s50_1 (see Results) |
| the datasheet's setup of we, 0.82 ns at ss, did not hold for the data register: at ss with we 0.93 ns ahead at the pins, a write of 0x5555 after a write of 0xAAAA and a read left the register at 0xFFFF, and on the whole macro at 20 MHz row 15 read back 0xFFFF (hand runs at ss with 20 and 50 ps steps, not kept as benches) | one net from the trim's mux2_1 drives the we flop's D and the DE pins of the sixteen edfxtp_1, and a data flop needs its DE settled earlier than the we flop needs its D: a DE still rising at the edge lets the flops whose bit falls keep their old bit (at ss, with we 0.92 ns ahead, a write of 0xAAAA over 0x5555 left 0xFFFF, in the run at 63313c8). The input-timing bench judged only the we flop in its sweep of we, where d never changed, and held we high while cen, a and d moved | the sweep of we writes a word unlike the register's, d 5 ns ahead, judges the sixteen data flops beside the we flop and leads by up to 2.1 ns; its run at 63313c8 gives the setup of we as 0.97 ns at ss, and the datasheet's timing table takes it. The circuit is unchanged |

## Results

Extracted array with the schematic leaf cells, at the code that the code step selects, from the access bench in the full `.ci/run` at commit 5f7e4e0 (`signoff run signoff/passive_guard.toml`, 2026-12-26), with the bitline hold in the write driver, the 6-unit ladder, the kit's nrd and nrs on the leaves and the mismatch sets drawn with the used-bin model cards. The offset is from the fixed-seed run (seed 7, 24 copies), the read current from the fixed-seed run of 100 aged cells (seed 11).

| corner | code | vwl (V) | mean after 0 (mV) | mean after 1 (mV) | sigma upper bound (mV) | drift (mV) | read current (uA) | its sigma (uA) | threshold sigma, upper (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 7 | 1.327 | -1.33 | -1.29 | 19.33 | -65.4 | 56.5 | 6.84 | 72.9 |
| ss, 1.62 V, 0 C | 11 | 1.206 | -0.77 | -0.77 | 17.45 | -49.7 | 27.6 | 5.05 | 69.0 |
| ff, 1.98 V, 70 C | 4 | 1.463 | -1.04 | -0.98 | 19.81 | -66.4 | 94.4 | 8.10 | 77.7 |
| sf, 1.98 V, 0 C | 2 | 1.427 | -1.03 | -1.00 | 19.24 | -65.7 | 93.3 | 8.26 | 74.0 |
| fs, 1.62 V, 70 C | 16 | 1.283 | -0.84 | -0.77 | 18.05 | -48.5 | 32.3 | 5.08 | 73.1 |

| corner | difference at sae, column 0 (mV) | budget (mV) | weakest cell at sae (mV) | sense margin (sigma) | worst column | kickback (mV) | cell dip (mV) | clock to wl (ns) | clock to sae (ns) | clock to q (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1804 | 342.0 | 662.0 | 36.6 | 14 | 167.4 | 57.1 | 1.41 | 2.71 | 3.29 |
| ss | 1547 | 212.0 | 78.3 | 7.1 | 13 | 139.7 | 42.7 | 2.44 | 4.22 | 5.51 |
| ff | 1929 | 322.9 | 1569.2 | 81.4 | 14 | 199.8 | 55.7 | 1.06 | 2.10 | 2.53 |
| sf | 1919 | 325.2 | 1608.8 | 85.7 | 14 | 216.8 | 43.7 | 1.20 | 2.35 | 2.79 |
| fs | 1620 | 272.0 | 212.4 | 14.7 | 14 | 120.5 | 59.0 | 1.65 | 3.15 | 4.04 |

The run at commit e29a29c, with 9 ladder units and nrd and nrs of zero, gave codes 3 higher at tt, ss and fs for the same vwl within 1 mV, code 6 at ff (vwl 15 mV lower) and code 2 at sf (vwl 46 mV lower, since the window moved and the sf die stays at code 2), read currents 5 to 10% higher, 6.8 sigma at ss (column 13) and 34.8, 75.7, 68.3 and 14.2 sigma at tt, ff, sf and fs, with clock to q within 0.04 ns of these.

The chain is clkdlybuf4s50_1, clkdlybuf4s25_1, clkdlybuf4s25_1 and clkdlybuf4s50_1 from wl_open, and at ss it leaves 7.1 sigma at its worst point, column 13 (6.8 sigma at commit e29a29c). It was first clkdlybuf4s50_1, clkdlybuf4s25_1, clkdlybuf4s15_1 and clkdlybuf4s25_1, which left 7.1 sigma at column 13 (u = 5.87, v = 1.25) on the first draws. The chains tried at ss, each a `signoff sim ... access --corner ss` on a copy of the tree:

| chain after clkdlybuf4s50_1, clkdlybuf4s25_1 | sense margin (sigma) | clock to sae (ns) | clock to q (ns) |
|---|---|---|---|
| clkdlybuf4s15_1 | 5.09 | 3.48 | 5.34 |
| clkdlybuf4s15_1, buf_1 | 5.96 | 3.60 | 4.98 |
| clkdlybuf4s15_1, clkdlybuf4s15_1 | 6.45 | 3.67 | 4.99 |
| clkdlybuf4s15_1, clkdlybuf4s25_1 | 7.11 | 3.78 | 4.96 |
| clkdlybuf4s15_1, clkdlybuf4s50_1 | 9.16 | 4.13 | 5.14 |
| clkdlybuf4s15_1, clkdlybuf4s25_1, sae from an o21a_1 into a clkbuf_16 | 5.26 | 3.50 | 7.02 |

Three of the chains meet 6 sigma at ss. The one ending in clkdlybuf4s25_1 was taken, since it reads as fast as the shorter one and leaves 0.7 sigma more. That choice left 0.8 sigma of margin, which a redraw of the mismatch sets took away. On the redrawn sets, with the bitline hold (each `signoff sim signoff/passive_guard.toml access --corner ss -j 1 --samples 0` on the tree of commit 229096e):

| chain after clkdlybuf4s50_1, clkdlybuf4s25_1 | sense margin (sigma) | clock to sae (ns) | clock to q (ns) |
|---|---|---|---|
| clkdlybuf4s15_1, clkdlybuf4s25_1 | read fails (column 13) | 3.78 | |
| clkdlybuf4s15_1, clkdlybuf4s50_1 | 6.42 | 4.13 | 5.49 |
| clkdlybuf4s25_1, clkdlybuf4s50_1 | 6.80 | 4.22 | 5.50 |

The last was taken. With every model card, so on the old draws, the hold alone took the margin of the old chain from 7.11 to 6.81 sigma. Clock to q is longer than clock to sae by the time the latch takes to resolve the small net input of the worst point, so a later sae shortens it at first. Buffering sae after a weaker hold gate made the rise sharper but took margin and slowed the latch. ss sets the chain. At every other corner the margin is 14 sigma or more, since the chain speeds up with the supply while the aged cell at ss develops its difference slowly. Read access at ss is 5.50 ns against the 8 ns of the specification, 1.0 ns over the aim of 4.5 ns, and the sense budget with the cell's mismatch in it, held against a redraw of that mismatch, is what costs that time.

### On the drawn column circuits

With the sense amplifiers, the write drivers and the regulator extracted from their drawings and the offset decks on the macro's sae gate (`.ci/run` at commit a35091e):

| corner | sae rise in the macro / offset decks (ns) | offset sigma, upper bound (mV) | kick (mV) | sense margin (sigma) | worst column | clock to sae (ns) | clock to q (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.28 / 1.28 | 16.8 | 104.5 | 39.7 | 14 | 2.97 | 3.76 |
| ss | 1.91 / 1.91 | 15.8 | 11.2 | 8.0 | 14 | 4.64 | 6.25 |
| ff | 1.15 / 1.15 | 17.6 | 92.3 | 87.9 | 14 | 2.35 | 2.90 |
| sf | 1.33 / 1.34 | 16.7 | 92.4 | 98.0 | 14 | 2.66 | 3.23 |
| fs | 1.27 / 1.27 | 16.9 | 34.3 | 14.0 | 14 | 3.39 | 4.55 |

The o21a_4 now drives the sae wiring of 16 drawn amplifiers, and its edge at ss slowed from 1.03 to 1.91 ns, which delays sae by 0.42 ns and q by 0.74 ns. The decks' edge matches the macro's within 0.01 ns at every corner. The later sae lets the weakest cell develop more difference, and on the slower edge the offset's sigma and the differential kickback at ss are smaller, so the margin at ss rose from 7.1 to 8.0 sigma. That is why the planted fault sense_chain_short, the loss of the chain's third cell, now leaves 6.86 sigma and is no longer caught; the fault sense_chain_half, which drops the second cell as well, leaves 5.73 sigma. A faster sae would need a larger gate than the o21a_4 or a buffer, which was not tried.

## Setup and hold of the inputs

The inputs reach the core's flops through the trim's multiplexer, so their setup and hold are those of the multiplexer in the trim's sc_hd netlist and the io flops together. `make input-timing` (the bench `pgmeasure.input_timing` in `benches/input_timing.toml`, outside CI) runs that netlist into io with every pin from a bench buf_2, in two sweeps of 10 ns cycles. The first moves cen, a and d across the clock edge in 50 ps steps from a lag of 0.6 ns to a lead of 0.9 ns, rising and falling, with we held high because it enables the data register. The second moves we in 50 ps steps from a lag of 0.6 ns to a lead of 2.1 ns and judges the sixteen data flops beside the we flop. At each lead it runs a write of one word and an edge with we falling across it, then a write of that word, a read and an edge with we rising across it; before each judged edge d brings the other word, 5 ns ahead, so every bit changes, eight rising and eight falling. The words are 0xAAAA and 0x5555 and swap from one lead to the next, so each flop meets both directions of its bit. With we rising the register must take the new word, with we falling it must keep the written one, and the bench fails unless it held the written word just before each judged edge. Setup is the smallest lead from which every flop took the new value (for the data flops on a falling we, kept the written word), and hold the smallest lag from which every flop kept the old one, both measured between the pins' 50% crossings.

The run on the tree of commit 63313c8 (`make input-timing`, that is `signoff sim benches/input_timing.toml input_timing --corner tt,ss,ff,sf,fs --samples 0 -j 5`) took 6,050 s of CPU in all, about 1,210 s a corner, and 21.1 minutes on five cores (`/usr/bin/time -v`).

| corner | setup, cen, a, d (ns) | hold, cen, a, d (ns) | setup, we (ns) | hold, we (ns) |
|---|---|---|---|---|
| tt | 0.26 | -0.06 | 0.61 | -0.44 |
| ss | 0.36 | -0.11 | 0.97 | -0.72 |
| ff | 0.19 | -0.06 | 0.51 | -0.34 |
| sf | 0.24 | -0.08 | 0.58 | -0.43 |
| fs | 0.30 | -0.08 | 0.71 | -0.49 |

we is the slowest input because it passes the trim's multiplexer, a mux2_1 whose output drives the D pin of the we flop and the DE pins of the sixteen edfxtp_1 data flops. Judged flop by flop from the run's waveforms with the bench's own functions, the setup of we is set at every corner by the data flops on a rising we, 0.10 ns (0.15 ns at ss) above the we flop's own, and the hold of we by the we flop (at ff the data flops give the same). Between those two setups a write can take we and leave the register at its old word, or at a mix: at ss with we 0.92 ns ahead, the register that held 0x5555 took 0xAAAA as 0xFFFF, since the eight flops whose bit falls kept it. Every hold is negative, so an input may change at the clock edge itself.

Two failures were met while the bench was built. The first deck capped the step at 50 ps over its 124 cycles and had not finished one corner after six minutes, when it was stopped. The final deck caps the step at 0.5 ns and leaves the edges to ngspice's breakpoints and error control. The first sweep of we then began with a rising move while we was already high from the other sweep, so the capture at the largest lag read as new and the bench stopped. The we sweep now falls first. After the trim began to refuse cen from rst_n until a code is set, the bench's cen never reached the flops, and its sweep stopped on a capture that never came. The deck now raises code_load over one clock edge before the sweeps (code 0). At ff that first edge still left the code unset: with the 0.5 ns step limit the code_set flop, clocked by the trim's gated clock, which rose over about 1.5 ns, did not take its input, while the same deck with 0.05 ns steps did. A source of breakpoints every 0.05 ns over the 3 ns after that edge now paces the step there, and the five corners' figures outside it are the same to the last digit as without it at tt, ss, sf and fs. `tests/test_input_timing.py` checks that the deck sets a code before the first sweep and paces its edge, and that each judged edge of the sweep of we follows a write of the other word, with d at its new word 5 ns ahead and we moving at the judged lead.

