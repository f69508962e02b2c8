# Sense amplifier and access timing

## Design

A read of row r is timed from the rising clock edge. The io flops capture cen, we, addr and din. The timing block releases precharge at once (pre_n rises) and raises wl_en only when a delayed copy of the clock (clk_late, two clkdlybuf4s50_1) has risen, so the predecoder outputs have settled before any row gate opens and no other word line glitches while the address flops switch. The selected word-line driver, a buf_2 on the regulated vwl supply, raises the word line. sae fires when a second delay chain (four clkdlybuf4s50_1) started by wl_en has run out, and only on a read. On the falling clock edge wl_en falls at once, while precharge and the write drivers are held until clk_late falls, so the word line is already low when the bitlines are restored.

The sense amplifier is a StrongARM latch with an nfet input pair, because the bitlines sit near vdd, followed by a set-reset latch of two NAND gates and an output inverter. dout is 1 when bl is above blb and holds until the next sae.

| subcircuit | ports |
|---|---|
| sense_amp | bl blb sae dout vdd vss |
| io | clk cen we a0 a1 a2 a3 d0 ... d15 cen_q we_q a0_q ... a3_q d0_q ... d15_q vdd vss |
| timing | clk cen_q we_q ret pre_n wl_en sae wen vdd vss |
| decoder | a0_q a1_q a2_q a3_q wl_en row0 ... row15 vdd vss |
| wl_drivers | row0 ... row15 wl0 ... wl15 vwl vdd vss |

The word-line wire is held in wl_drivers as an estimate of 12 fF a line. The array must not add it again.

## Access bench

The bench first measures the offset of sense_amp in a fixed-seed mismatch run (seed 7, 24 copies in one deck, each copy's flip point found by an 8-step bisection over plus and minus 60 mV, inputs on 40 fF behind 100 kOhm so that kickback acts as it does on a bitline). It then reads 0 from the aged cell of row 15 of a one-column netlist (XPDL raised by dvt_pd_aged, XPUR by dvt_pu_aged) while the other 15 cells of the column hold 1. The blb input device of the latch has its threshold raised by the absolute mean offset plus 6 sigma, so the latch starts biased against the right answer. The other 15 columns load word line 15, pre_n, wen and sae.

## Design failures

| failure | cause | fix |
|---|---|---|
| delay cells fail the model check at ss | dlygate4sd3_1 holds a long pfet_01v8_hvt whose ss bin has negative Dsub and Pclm | the chains use clkdlybuf4s50_1 |
| offset sigma 47 mV at tt | minimum-length latch and reset devices, and an input pair with a large overdrive at a common mode near vdd, so the latch's own mismatch is referred to the input with little gain | input pair 4/1, latch pairs 2/0.5, reset devices 1/0.5, tail 1/0.5; sigma 10.4 mV at tt |
| read at ss does not develop with 0.67 V underdrive | at ss, 1.62 V, 0 C a word line at 0.95 V barely turns on the access device of the aged cell | open; depends on the code that the trim selects |

## Results

These runs used an explicit word-line level in place of the code step, which was not yet available, and stand-in bitcell, precharge and write_driver netlists of the expected ports and device names. They are schematic figures. The offset is the same run for both ss rows.

| corner | vdd - vwl (V) | offset sigma (mV) | offset mean (mV) | bitline difference at sae (mV) | clock to wl (ns) | clock to sae (ns) | clock to dout (ns) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 0.30 | 10.4 | -1.7 | 1804 | 1.33 | 3.23 | 3.92 |
| ss, 1.62 V, 0 C | 0.30 | 13.4 | 5.6 | 1640 | 2.30 | 4.93 | 5.98 |
| ss, 1.62 V, 0 C | 0.45 | 13.4 | 5.6 | 152 | 3.52 | 4.93 | 6.04 |
| ss, 1.62 V, 0 C | 0.67 | not formed | not formed | -0.6 | not formed | 4.93 | no read |

The sense-enable chain starts from wl_en and does not follow the word line's slower rise on a low vwl, so the margin shrinks quickly with deeper underdrive at ss. The limit of 8 ns at ss is met down to 0.45 V of underdrive.
