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

The word-line wire is part of the extracted array (about 19 fF a line), so wl_drivers holds no estimate of it.

## Access bench

The bench first measures the offset of sense_amp in a fixed-seed mismatch run (seed 7, 24 copies in one deck, each copy's flip point found by an 8-step bisection over plus and minus 60 mV, inputs on 40 fF behind 100 kOhm so that kickback acts as it does on a bitline). It then reads 0 from the aged cell of row 15 of a one-column netlist (XPDL raised by dvt_pd_aged, XPUR by dvt_pu_aged) while the other 15 cells of the column hold 1. The blb input device of the latch has its threshold raised by the absolute mean offset plus 6 sigma, so the latch starts biased against the right answer. The other 15 columns load word line 15, pre_n, wen and sae.

## Design failures

| failure | cause | fix |
|---|---|---|
| delay cells fail the model check at ss | dlygate4sd3_1 holds a long pfet_01v8_hvt whose ss bin has negative Dsub and Pclm | the chains use clkdlybuf4s50_1 |
| offset sigma 47 mV at tt | minimum-length latch and reset devices, and an input pair with a large overdrive at a common mode near vdd, so the latch's own mismatch is referred to the input with little gain | input pair 4/1, latch pairs 2/0.5, reset devices 1/0.5, tail 1/0.5; sigma 10.4 mV at tt |
| read at ss does not develop with 0.67 V underdrive | at ss, 1.62 V, 0 C a word line at 0.95 V barely turns on the access device of the aged cell | the trim selects code 20 at ss (underdrive 0.38 V), where the read takes 6.07 ns |

## Results

Schematic, at the code that the code step selects, from `signoff sim signoff/passive_guard.toml access --corner tt` and `--corner ss,ff,sf,fs`. The offset comes from the same fixed-seed run (seed 7, 24 copies) at each corner, with each output latch starting from a read of 0. The ss row matches the full run of `signoff run signoff/passive_guard.toml`.

| corner | code | vwl (V) | offset sigma (mV) | offset mean (mV) | bitline difference at sae (mV) | clock to wl (ns) | clock to sae (ns) | clock to dout (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 16 | 1.361 | 4.68 | 14.4 | 1792 | 1.41 | 3.23 | 4.00 |
| ss, 1.62 V, 0 C | 20 | 1.239 | 4.43 | 18.5 | 1444 | 2.65 | 4.93 | 6.07 |
| ff, 1.98 V, 70 C | 12 | 1.481 | 4.76 | 16.5 | 1915 | 1.02 | 2.48 | 3.10 |
| sf, 1.98 V, 0 C | 7 | 1.397 | 5.17 | 17.4 | 1891 | 1.39 | 2.80 | 3.38 |
| fs, 1.62 V, 70 C | 24 | 1.301 | 4.42 | 20.6 | 1614 | 1.63 | 3.81 | 4.89 |

The bitline difference at sae is more than 300 sigma of the offset at every corner, so the sense-enable chain is far longer than the offset needs. It is not shortened yet, because read access meets its row with 1.9 ns to spare at ss.
