# passive-guard datasheet

passive-guard is a 256-bit SRAM hard macro for the always-on domain of a wearable, on SKY130 at 1.8 V. It holds 16 words of 16 bits and keeps them through years of static stress. The 6T cell has long pfet_01v8_hvt pull-ups, and its read margin comes from a regulated word-line underdrive. A production trim sets the underdrive of each die as deep as the cells still allow a write, plus a guard band for ten years of bias-temperature shift. In retention the regulator, precharge, sense amplifiers and write drivers are off and the macro draws 11.6 nA at tt and 37.3 nA at ff (runs B and A, listed under Characteristics).

The array with its precharge is drawn in Magic, and the whole-macro benches and the access bench simulate its extracted netlist (capacitance only) with the other blocks on their schematics. No figure comes from the model, which is not built yet.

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
| rst_n | in | asynchronous reset of the trim: test mode off, flags low, code 31 |
| code_in[4:0], code_load | in | a stored code, taken at the rising edge of clk while code_load is high |
| trim_start | in | starts the production trim, sampled at the rising edge of clk |
| code_out[4:0] | out | the code in use |
| trim_done | out | the trim has finished |
| trim_fail | out | no code passed, or the guard band would pass code 31 |
| vref | in | 1.2 V reference |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

An access uses the high phase of clk. At the rising edge the input flops take cen, we and a, the data register takes d in a write, and precharge is released. The selected word line rises to vwl after a short delay that lets the address settle. In a read the sense amplifiers fire after a delay chain, the word line closes at once, and q takes the row. In a write the write drivers pull one bitline of each column low until the delayed clock falls. The bitlines are precharged again once the clock, its delayed copy and the sense enable are all low. Each access is one whole row, so there is no column select or byte mask.

The regulator holds the word lines a fixed underdrive below vdd, vdd - vwl = vref R(code)/Rref. Code 31 gives the smallest underdrive (about 0.15 V) and code 0 the deepest (about 0.63 V), in steps of about 15 mV. The underdrive moves by at most 5 mV from 1.62 to 1.98 V at tt, so the code found at 1.62 V serves the whole supply range (run C). With sf transistors at 0 C the top codes fall short below about 1.8 V (code 31 gives 111 mV at 1.62 V), which only makes the write easier, and sf dies trim well below those codes.

After rst_n the code is 31. The system restores the stored code through code_in and code_load, and must not access the macro for 3.2 us (64 cycles at 20 MHz) after rst_n rises or after code_load, so that vwl can settle on the new code. The slowest simulated full-range code step is 1.94 us (code 31 to 0 at ss, run A), and 2.28 us at the crossings of the ranges (design notes, integration).

## Retention

While ret is high the regulator's bias is off, vwl is pulled to vss, and precharge, the sense amplifiers and the write drivers are off. The clock should be stopped. The cells hold their data at vdd. ret is not sampled by the clock, so it must change only while no access is under way: cen must be low at the rising edges of clk before and after each edge of ret. After ret falls the first access must wait 6 us, which covers the slowest simulated start-up (5.39 us at ss, run A).

## Production trim

The trim runs once at production test, at 1.62 V and 25 C, with trim_start. It takes 2,184 cycles (109 us at 20 MHz), as counted in every Icarus run of the trim in the code steps of run A. It searches the 32 codes in five probes and then tests code 31. Before each probe it waits 64 cycles for vwl to settle after every code change. For each polarity of the checkerboard it presets the complement with the normal write driver at code 31, writes the pattern through the weak test-mode driver at the candidate code, and reads it back. The weak driver holds the written bitline near 0.25 V (0.24 to 0.26 V over the five processes at 1.62 V, design notes, bitcell), so a code passes only where every cell flips with its bitline at that level. The lowest passing code plus a guard band of 2 codes is the result, shown on code_out and kept until rst_n or code_load. trim_fail rises if no code passes or the guard band would pass 31, and the code then stays at 31. The array's contents are lost by the trim. Outside the trim the trim logic's clock is gated off.

## Characteristics

The limits are the specification's. Codes are those that the trim selects at each corner, found in simulation as described in the README. Every figure is from the schematic leaf cells, and those of the whole macro and of the read (bit errors, clock to q, sense margin, retention and active current) have the extracted array in them.

| parameter | condition | value | limit | run |
|---|---|---|---|---|
| bit errors, checkerboard and inverse, every latch skewed by its offset target against the data | 20 MHz, each corner at its code | 0 of 288 | 0 | A |
| selected code (nominal cells) | tt, ss, ff, sf, fs | 10, 14, 6, 2, 19 | | A |
| selected code (20 mismatch samples) | tt / ss / ff / sf / fs | 15-21 / 19-25 / 11-18 / 4-14 / 25-30 | | A |
| trim_fail in the 20 mismatch samples | every corner | 0 | 0 (project row) | A |
| vwl droop in a read or write | 20 MHz, worst corner | 13.0 mV (ff) | | A |
| clock to q, weakest point of the sense budget | ss, 1.62 V, 0 C | 4.96 ns | at most 8 ns | A |
| clock to q | tt / ff / sf / fs | 3.00 / 2.33 / 2.58 / 3.65 ns | | A |
| sense margin, lowest over the six-sigma circle of cell current and offset | ss | 7.1 sigma | at least 6 (project row) | A |
| sense amplifier offset, 24 copies, seed 7 | ss | mean 0.6 mV, sigma 14.9 mV (20.9 mV upper bound) | | A |
| sense amplifier drift after ten years of reads of one value, bound | ss / tt | -49.6 / -65.3 mV | | A |
| aged read SNM, lowest mean of 20 samples | ff, 1.98 V, 70 C | 274.6 mV | at least 60 mV | A |
| aged read SNM, highest sigma of 20 samples | fs | 29.1 mV | at most 232.5 mV | A |
| aged read SNM, lowest mean minus 4 highest sigma | all corners | 158.2 mV | at least 60 mV (goal) | A |
| aged writability, lowest | ss, 1.62 V, 0 C | 277.4 mV | at least 250 mV | A |
| retention current, settled | ff, 1.98 V, 70 C | 37.3 nA | at most 1000 nA (500 nA stretch) | A |
| retention current, settled | tt, 1.8 V, 25 C | 11.6 nA | | B |
| highest word line in retention | ff | 0.04 mV | | A |
| active current, alternating write and read | tt, 20 MHz, code 10 | 73.0 uA (72.6 uA with the final bench's 5 ns step limit) | at most 100 uA | A |
| regulator idle current | tt / ss / ff | 18.4 / 15.9 / 21.7 uA | | A |
| regulator phase margin, lowest of main and servo loops | ff | 58.2 deg | at least 45 deg | A |
| regulator start-up, ret falls to vwl within 1% | ss | 5.39 us | at most 10 us | A |
| code step 31 to 0 / 0 to 31, within half a code step | ss | 1.94 / 1.20 us | | A |
| underdrive at codes 0, 15, 31 | tt, 1.62 V, 20 MHz pulses | 629.7, 400.3, 148.5 mV | | C |
| underdrive change, 1.62 to 1.98 V | tt, codes 0, 15, 31 | at most 5 mV | | C |
| array area with tap rows and precharge | drawn | 76.35 x 34.90 um, 2664.6 um2 (10.4 um2 a bit) | | D |

Runs: A, `signoff run signoff/passive_guard.toml` of 2026-12-25 at commit adfba3e; B, `signoff sim signoff/passive_guard.toml standby --corner tt` at the same commit; C, `benches/vwl_vs_vdd.py` on the loop folder of run A at tt (design notes, regulator); D, `signoff run signoff/sram_array.toml` at the same commit.

## Known limitations

Read access at ss is 4.96 ns, within the 8 ns of the specification but above the design aim of 4.5 ns, because the sense-enable delay covers the weakest cell's read current and the latch's offset together. The model, the trim's route through OpenROAD and the whole-macro trim on transistors are not built yet. The items still open are listed in `signoff/pending`.
