# Word-line regulator

## Design

wl_regulator supplies vwl, the supply of the 16 word-line drivers, and holds it a fixed underdrive below vdd:

vdd - vwl = vref R(code) / Rref

A servo amplifier forces vref across Rref, a string of 80 res_high_po units (W = 1 um, L = 20 um, about 7.5 kohm each), so the reference current is about 2 uA. A PMOS mirror copies that current into an NMOS mirror, whose sink draws it through the ladder from vdd. The ladder holds 9 fixed units and then binary segments of 16, 8, 4, 2 and 1 units, each bypassed by a pfet_01v8_lvt switch when its code bit is high. The ladder current is the same at every code, each unit is one code step of vref/80 = 15 mV, and code 31 leaves 9 units (about 0.145 V) while code 0 leaves 40 units (about 0.62 V). Because R(code) and Rref are the same unit, the underdrive follows the resistor ratio and does not move with vdd.

The error amplifier is a two-stage Miller amplifier. Its first stage is an nfet_01v8_lvt pair with a pfet_01v8_lvt mirror load and a 1 uA tail, its second stage is the pass device (pfet_01v8_lvt, W/L = 20/0.5) and its non-inverting input is the ladder tap. Cc (1.5 pF, cap_mim_m3_1) with a 22.5 kohm nulling resistor runs from vwl to the pass gate. The reservoir on vwl is seven 30 um by 30 um cap_mim_m3_1 (12.8 pF), which sets the second pole at gm_pass/Cres. A bleeder of 8 uA from the same NMOS mirror keeps the pass device's transconductance up at idle and pulls vwl down after a code step toward deeper underdrive. The servo amplifier's tail comes from a long-channel PMOS (W/L = 0.42/8) that is on only while en is high, so the servo loop needs no start-up circuit. Its Miller capacitor is 1 pF with a 75 kohm nulling resistor across the reference transistor.

With en low the bias PMOS is off, the servo output and the pass gate are pulled to vdd, the NMOS mirror gate and the bias gate are pulled to vss, and vwl is pulled to vss. A pfet_01v8_hvt header (W/L = 20/0.15, gate en_b) sits between vdd and the source of the pass device, because the lvt pass device alone leaks 86 nA at ff, 70 C with only 0.42 V across it. The five code bits and en are sc_hd logic levels at vdd, and each is inverted inside the cell.

The schematic is regular and is typed out by a short script, wl_regulator_sch.py, which is kept beside it.

| port | direction | description |
|---|---|---|
| vwl | out | word-line supply, vdd minus the underdrive of the code |
| vref | in | 1.2 V reference from the bench |
| en | in | high to regulate, low for retention |
| code0 to code4 | in | underdrive code, 31 the smallest and 0 the deepest |
| vdd, vss | supply | 1.62 to 1.98 V |

## Benches

The loop bench (`python3 -m pgmeasure.loop`) opens each loop at the gate that senses its output. In a copy of the subcircuit the sensing gate is moved to a new node that a 1e9 H inductor ties to the sensed net at DC and a 1 F capacitor drives from an ac source, and the loop gain is -v(sensed net)/v(sensing gate). The main loop is opened at the feedback gate of the error amplifier (vwl) at codes 0 and 31, idle (word line low) and at full word-line load (word line high, with a 1.25 Mohm resistor that draws f C vwl, the average current of 20 MHz pulses into 40 fF). The servo loop is opened at its feedback gate (the top of Rref) with its real mirror load. loop.phase_margin_deg is the lowest of the five margins.

The startup bench (`python3 -m pgmeasure.startup`) raises en through an sc_hd buffer and reports the time from en crossing vdd/2 until vwl stays within 1% of its final value, at codes 0 and 31. Code 31 is the slower, because vwl has the furthest to rise. The same bench steps the code 31 to 0 and 0 to 31 through sc_hd buffers with the word line idle, and reports the time until vwl stays within half a code step of its new value. It also prints the regulator's own supply current in retention before en rises and at idle after settling.

pgmeasure.regulator.loaded_vwl runs all the codes it is given in one ngspice process, changing the code sources with alter between transients of four 20 MHz word-line cycles (one sc_hd buf_8 on vwl into 40 fF, the extracted word line with its 32 access gates). Each transient starts from an operating point that already draws the pulses' average current, which is then handed to the real load over the first edge. The average of the last two cycles agrees with the average over the end of a 2 us run within 0.6 mV at tt (codes 0 and 31, 1.62 V), which is 4% of a code step. All 32 codes take 4.3 s of CPU at tt and 4.4 s at ss.

## Results

Schematic with the 9-unit ladder offset, `signoff sim signoff/passive_guard.toml loop --corner tt,ss,ff,sf,fs` and the same for startup, on the work tree that followed commit 5df8726.

| corner | lowest phase margin (deg) | main loop crossover (MHz) | servo margin (deg) | startup, code 31 (us) | step 31 to 0 (us) | step 0 to 31 (us) | idle current (uA) | retention leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.2 | 0.96 | 80.7 | 3.48 | 1.64 | 0.95 | 18.4 | 0.05 |
| ss | 63.2 | 0.80 | 87.7 | 5.39 | 1.94 | 1.20 | 15.9 | 0.03 |
| ff | 58.2 | 1.10 | 67.8 | 2.38 | 1.39 | 0.74 | 21.7 | 1.68 |
| sf | 60.7 | 1.06 | 86.1 | 3.70 | 1.60 | 1.00 | 19.5 | 0.04 |
| fs | 62.2 | 0.78 | 75.6 | 3.20 | 1.87 | 1.02 | 17.6 | 5.50 |

The full run of `signoff run signoff/passive_guard.toml` at commit adfba3e, with the word line's load model moved to a buf_8, gave the same figures to the digits shown. The lowest margin is always the main loop at idle and code 0. Every row holds (at least 45 deg, at most 10 us). The idle supply current at tt is 18.4 uA against the budget of 20 uA, and the leakage with en low at ff, 1.98 V, 70 C is 1.7 nA against 20 nA. The datasheet's wait after code_load and the trim's settle count follow from the step times, whose worst at the corners is 1.94 us (31 to 0 at ss) and at the crossings 2.29 us (ff transistors with high resistors and capacitors), both inside the 64 cycles (3.2 us) of the settle count.

Crossings outside the corner list, run once with `--at vdd=...`:

| case | lowest phase margin (deg) | startup (us) | step 31 to 0 (us) |
|---|---|---|---|
| ff at 1.62 V, 70 C | 58.2 | 2.43 | 1.40 |
| ss at 1.98 V, 0 C | 63.2 | 4.65 | 1.97 |

### vwl against vdd

Recorded under 20 MHz word-line pulses, outside signoff, on the folders of `signoff sim signoff/passive_guard.toml loop --corner tt,ss,ff,sf,fs` at each corner's temperature:

    python3 benches/vwl_vs_vdd.py $PWD/build/signoff/passive_guard.sim.loop/spec/loop/tt

| corner | vdd (V) | underdrive at code 0 (mV) | at code 15 (mV) | at code 31 (mV) |
|---|---|---|---|---|
| tt, 25 C | 1.62 | 628.2 | 398.5 | 146.3 |
| tt, 25 C | 1.98 | 624.5 | 395.2 | 145.0 |
| ss, 0 C | 1.62 | 623.5 | 397.8 | 146.1 |
| ss, 0 C | 1.98 | 626.4 | 396.8 | 145.9 |
| ff, 70 C | 1.62 | 631.1 | 399.4 | 146.7 |
| ff, 70 C | 1.98 | 620.0 | 391.3 | 143.7 |
| fs, 70 C | 1.62 | 625.1 | 394.3 | 146.4 |
| fs, 70 C | 1.98 | 615.1 | 387.0 | 143.8 |
| sf, 0 C | 1.62 | 625.1 | 398.8 | 111.0 |
| sf, 0 C | 1.98 | 627.4 | 397.3 | 138.5 |

The same script on the loop folder of that full run at tt, with the buf_8 load, gave 629.7, 400.3 and 148.5 mV at 1.62 V and at most 5 mV of change up to 1.98 V. The underdrive moves by at most 11 mV, less than a code step, from 1.62 to 1.98 V, except at the top codes with sf transistors at 0 C. There the first stage runs short of headroom below about 1.8 V, and code 31 gives 111 mV instead of 146 mV at 1.62 V. The error only makes the word line higher, which eases the write, and sf dies trim to codes near 10 (design notes, bitcell), so no trimmed die uses those codes.

## Design failures met

| failure | cause | fix |
|---|---|---|
| vwl stuck near 1.2 V at every code, pass gate at the bottom of the first stage's swing | pfet_01v8 needs about 1 V of gate drive in this kit, more than the first stage can give above its tail at 1.62 V | pass device, both amplifiers' mirror loads and the reference mirror made pfet_01v8_lvt, with an hvt header that keeps the retention leakage at 1.7 nA at ff |
| code steps 16% short at ff, 70 C (code 15 at 0.42 V instead of 0.46 V) | the bypass switch of the top segment sat at Vgs = 0 with its source at vdd and leaked a fraction of the ladder current | the fixed units moved above the switched segments, so every off switch has its gate at least the fixed units' drop (now 0.145 V) above its source. Code 15 at ff then sits within 1 mV of tt |
| servo margin 36 deg at tt | 1 pF Miller capacitor with a 15 kohm nulling resistor left the right-half-plane zero near the crossover | nulling resistor raised to 75 kohm with a 1.8 pF capacitor (ff went from 44.9 deg at 45 kohm to 70 deg), then the capacitor cut back to 1 pF for start-up, leaving 67.8 deg or more at every corner |
| start-up 6.7 us and step 31 to 0 2.0 us at tt | slewing set by the 1 uA tail into 3 pF of Cc, and by the servo tail into 1.8 pF before the mirror turns on | Cc cut to 1.5 pF and the servo capacitor to 1 pF, giving 3.4 us and 1.7 us at tt with the main margin still 58 deg or more |
| bleeder drew 10.7 uA, idle current 21 uA at tt | the bleeder sits at vwl, far above the diode's drain voltage, so the 4:1 mirror ran high | bleeder W cut from 8 to 6 um, giving 8 uA and 18.4 uA in all |

| the trim raised trim_fail on 19 of 20 sampled fs dies (1 of 20 at ss) | with 13 fixed units, code 31 left 0.2 V of underdrive, and the weakest of 256 cells at fs needs a word line within 4 codes of that, so the 4-code guard band passed 31 | The fixed units were cut to 9, which moves the whole window 4 codes (60 mV) toward smaller underdrive, and the guard band was derived again as 2 codes (design notes, bitcell). With 10 units one fs die still landed on code 31 exactly (`signoff sim signoff/passive_guard.toml margins --corner fs --samples 20`). With 8 units the loop ran short of gain at code 31 with sf transistors at 0 C, giving 90 mV where 130 mV was asked at 1.62 V. |

No limit was missed, so no attempts are recorded.
