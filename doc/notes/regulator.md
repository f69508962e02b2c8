# Word-line regulator

## Design

wl_regulator supplies vwl, the supply of the 16 word-line drivers, and holds it a fixed underdrive below vdd:

vdd - vwl = vref R(code) / Rref

A servo amplifier forces vref across Rref, a string of 80 res_high_po units (6.88 kohm each at tt, 27 C), so the reference current is about 2.2 uA. A PMOS mirror copies that current into an NMOS mirror, whose sink draws it through the ladder from vdd. The ladder holds 6 fixed units and then binary segments of 16, 8, 4, 2 and 1 units, each bypassed by a pfet_01v8_lvt switch when its code bit is high. The ladder current is the same at every code, each unit is one code step of vref/80 = 15 mV, and code 31 leaves 6 units (90 mV nominal, 101 mV measured at tt, 1.62 V, with the switches' drop) while code 0 leaves 37 units (555 mV nominal, 583 mV measured). Because R(code) and Rref are the same unit, the underdrive follows the resistor ratio and does not move with vdd.

The error amplifier is a two-stage Miller amplifier. Its first stage is an nfet_01v8_lvt pair with a pfet_01v8_lvt mirror load and a 1 uA tail, its second stage is the pass device (pfet_01v8_lvt, W/L = 20/0.5) and its non-inverting input is the ladder tap. Cc (1.5 pF, cap_mim_m3_1) with a 21 kohm nulling resistor (3 units) runs from vwl to the pass gate. The reservoir on vwl is seven 30 um by 30 um cap_mim_m3_1 (12.8 pF), which sets the second pole at gm_pass/Cres. A bleeder of 8 uA from the same NMOS mirror keeps the pass device's transconductance up at idle and pulls vwl down after a code step toward deeper underdrive. The servo amplifier's tail comes from a long-channel PMOS (W/L = 0.42/8) that is on only while en is high, so the servo loop needs no start-up circuit. Its Miller capacitor is 1 pF with a 69 kohm nulling resistor (10 units) across the reference transistor.

With en low the bias PMOS is off, the servo output and the pass gate are pulled to vdd, the NMOS mirror gate and the bias gate are pulled to vss, and vwl is pulled to vss. A pfet_01v8_hvt header (W/L = 20/0.15, gate en_b) sits between vdd and the source of the pass device, because the lvt pass device alone leaks 86 nA at ff, 70 C with only 0.42 V across it. The five code bits and en are sc_hd logic levels at vdd, and each is inverted inside the cell.

Every resistor of the cell is the same unit, res_high_po at the kit's 0.69 um width and L = 13.485 um, so ladder, Rref and the nulling strings match unit for unit. The schematic is drawn by hand in xschem with the supplies at the top and bottom and the signal running from the servo on the left to the reservoir on the right. The long strings are vector instances (RREF[1:80] is one symbol whose pins carry the buses ref_top,ref[1:79] and ref[1:79],vss), which the netlister writes out as one instance a unit.

| string | units | nodes | role |
|---|---|---|---|
| RREF[1:80] | 80 | ref_top to vss | Rref |
| RLAD[1:6] | 6 | vdd to ladder[6] | fixed offset, the underdrive of code 31 |
| RLAD[7:22], RLAD[23:30], RLAD[31:34], RLAD[35:36], RLAD37 | 16, 8, 4, 2, 1 | ladder[6] to ladder_tap | segments bypassed by MSW4 to MSW0 |
| RZS[1:10] | 10 | ref_top to ref_comp | servo nulling resistor, about 69 kohm |
| RZ1 to RZ3 | 3 | vwl to miller | main nulling resistor, about 21 kohm |

The kit offers res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um. A one-unit ngspice run at tt, 27 C with 0.1 V across the unit (the kit's combined models) gave 6876.3 ohm for the former W 1.00, L 20 unit, 471.0 ohm/um at W 0.69 and 230.3 ohm/um at W 1.41, so the same resistance needs L 13.485 um at W 0.69 (6876.8 ohm) or L 28.65 um at W 1.41 (6876.2 ohm). The narrow unit has a body of 9.3 um2 against 40.4 um2, which for the 130 units of the cell is 1,210 um2 against 5,250 um2 (2,600 um2 at the former 1 um, 2,665 um2 for the whole array). Its kit mismatch is 0.78% a unit against 0.36%, which puts a sigma of 0.86 mV on R(code)/Rref at code 0 and 0.30 mV at code 31 (0.40 and 0.14 mV at 1.41 um). Operating points of the whole cell with mismatch at tt, 1.62 V (seeds 1 to 20, run by hand) gave a sigma of 19.3 mV at code 0, 12.0 mV at code 15 and 6.0 mV at code 31, set by the current mirrors and the error amplifier's pair, whose currents are the same at either width. The narrow unit therefore costs no measurable accuracy, and it is used. Its width bias at the ss and ff corners moves the reference current by about 1.6% (0.8% at 1.41 um), which the ratio cancels.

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

`make top-codes` records vwl of codes 28 to 31 under the same pulses at 1.62 V, 0 C and 70 C for every process (`signoff sim benches/top_codes.toml top_codes`, then `python3 -m pgmeasure.topcodes --table`, results in build/signoff/top_codes). Each corner also runs codes 16 and 20, which share the top segment's bypass with the top codes and lie well inside the loop's range, and a top code whose underdrive sits more than half of that corner's step off the line through them is reported as off its step.

## Results

Schematic with 6 fixed units at W 0.69 um and the kit's nrd and nrs on every MOSFET, `signoff sim signoff/passive_guard.toml loop --corner tt,ss,ff,sf,fs -j 2` and the same for startup, at commit a924656.

| corner | lowest phase margin (deg) | main loop crossover (MHz) | servo margin (deg) | startup, code 31 (us) | step 31 to 0 (us) | step 0 to 31 (us) | idle current (uA) | retention leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.1 | 0.96 | 82.2 | 3.59 | 1.64 | 0.97 | 18.41 | 0.05 |
| ss | 63.0 | 0.81 | 88.6 | 5.54 | 1.93 | 1.25 | 16.0 | 0.03 |
| ff | 58.0 | 1.09 | 69.7 | 2.48 | 1.39 | 0.76 | 21.6 | 1.68 |
| sf | not measured | | | 4.12 | 1.63 | 1.62 | 19.5 | 0.04 |
| fs | 62.0 | 0.78 | 76.8 | 3.33 | 1.83 | 1.04 | 17.6 | 5.50 |

The same runs at commit 7829837 (9 fixed units of W 1.00 um, nrd = nrs = 0) gave the figures of the table below. The lowest margin is still the main loop at idle and code 0, within 0.3 deg of before. At code 31 the crossover falls (0.91 to 0.78 MHz at tt) and the margin there rises, with less drop across the pass device. Start-up at code 31 is 0.1 to 0.4 us slower and the step 0 to 31 at sf 0.6 us slower, all inside their limits and the 3.2 us settle count. The idle current at tt is 18.41 uA against 18.42 uA before. At sf (1.98 V, 0 C) the main loop has a gain of 0.62 at 10 Hz at code 31, so loop.phase_margin_deg is not printed and regulator_phase_margin has no value there (design failures, below).

| corner | lowest phase margin (deg) | main loop crossover (MHz) | servo margin (deg) | startup, code 31 (us) | step 31 to 0 (us) | step 0 to 31 (us) | idle current (uA) | retention leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.2 | 0.96 | 80.7 | 3.48 | 1.64 | 0.95 | 18.42 | 0.05 |
| ss | 63.2 | 0.80 | 87.7 | 5.39 | 1.94 | 1.20 | 15.9 | 0.03 |
| ff | 58.2 | 1.10 | 67.8 | 2.38 | 1.40 | 0.74 | 21.7 | 1.68 |
| sf | 60.7 | 1.06 | 86.1 | 3.70 | 1.61 | 1.00 | 19.5 | 0.04 |
| fs | 62.2 | 0.78 | 75.6 | 3.20 | 1.87 | 1.02 | 17.6 | 5.50 |

The nominal code step (`signoff sim signoff/passive_guard.toml margins --corner tt,ss,ff,sf,fs --samples 0 -j 2` at commits 7829837 and a924656, nominal cell) moved by the 3 codes of the window at every corner but sf. There the deepest code, 0, now writes every cell, so the code is 0 plus the 2-code guard band, 554 mV of underdrive against 600 mV before.

| corner | code before, after | code's vwl before, after (V) | read SNM before, after (mV) | writability before, after (mV) | code step CPU before, after (s) |
|---|---|---|---|---|---|
| tt | 10, 7 | 1.1431, 1.1420 | 395.9, 396.2 | 419.0, 418.9 | 10.1, 10.9 |
| ss | 14, 11 | 1.2051, 1.2049 | 407.6, 407.7 | 277.4, 277.4 | 11.3, 13.6 |
| ff | 6, 3 | 1.0798, 1.0797 | 335.2, 334.1 | 565.6, 570.2 | 9.4, 9.2 |
| sf | 2, 2 | 1.0197, 1.0660 | 352.4, 336.9 | 534.2, 577.5 | 10.6, 12.6 |
| fs | 19, 16 | 1.2831, 1.2845 | 407.9, 405.7 | 316.9, 321.8 | 9.1, 9.7 |

The idle supply current at tt stays inside the budget of 20 uA, and the leakage with en low at ff, 1.98 V, 70 C (1.7 nA) inside 20 nA. The worst code step at the corners, 1.93 us (31 to 0 at ss), stays inside the 64 cycles (3.2 us) of the trim's settle count. The crossings of the ranges were last run on the schematic with 9 fixed units, once with `--at vdd=...`:

| case | lowest phase margin (deg) | startup (us) | step 31 to 0 (us) |
|---|---|---|---|
| ff at 1.62 V, 70 C | 58.2 | 2.43 | 1.40 |
| ss at 1.98 V, 0 C | 63.2 | 4.65 | 1.97 |

### Top codes

`make top-codes` at commit a924656 (26.1 s of CPU, 15.6 s on two cores). Underdrive in mV at 1.62 V, with the error against the corner's staircase in parentheses; the step of every corner is 15.5 to 15.6 mV.

| corner | code 28 | code 29 | code 30 | code 31 |
|---|---|---|---|---|
| tt, 0 C | 147.4 (-1.5) | 132.1 (-1.2) | 116.3 (-1.4) | 101.1 (-1.1) |
| tt, 70 C | 148.5 (-1.2) | 133.3 (-0.8) | 117.5 (-1.0) | 102.3 (-0.6) |
| ss, 0 C | 147.5 (-1.6) | 132.2 (-1.4) | 116.4 (-1.8) | 101.3 (-1.4) |
| ss, 70 C | 148.6 (-1.5) | 133.4 (-1.2) | 117.6 (-1.4) | 102.4 (-1.1) |
| ff, 0 C | 147.0 (-1.4) | 131.8 (-1.0) | 116.0 (-1.3) | 100.8 (-0.9) |
| ff, 70 C | 148.1 (+0.1) | 133.0 (+0.6) | 117.2 (+0.5) | 102.2 (+1.1) |
| sf, 0 C | 112.9 (-35.0) | 94.2 (-38.1) | 83.5 (-33.2) | 77.8 (-23.3) |
| sf, 70 C | 145.7 (-3.8) | 128.9 (-5.1) | 110.3 (-8.1) | 93.0 (-9.8) |
| fs, 0 C | 147.7 (-1.3) | 132.4 (-1.0) | 116.7 (-1.2) | 101.4 (-0.9) |
| fs, 70 C | 148.0 (+3.5) | 132.9 (+3.9) | 117.6 (+4.2) | 102.6 (+4.8) |

Six codes are off their step by more than half a step: all four with sf transistors at 0 C (23 to 38 mV short) and codes 30 and 31 at sf, 70 C (8.1 and 9.8 mV short). Each error makes the word line higher than asked. Over all 32 codes at sf, 0 C (run by hand on the same folder) the steps widen from code 23 on (19 to 29 mV) and close up above code 28 (18.7, 10.7 and 5.7 mV), so the loop falls short from about 0.2 V of underdrive upward. At fs, 70 C the step from code 15 to 16 is 7.7 mV instead of about 15.5 mV, because the top segment's off switch now has only the 6 fixed units' drop on its gate, and every code below 16 sits about half a step shallow. The staircase stays monotonic.

### vwl against vdd

Recorded on the schematic with 9 fixed units of W 1.00 um, under 20 MHz word-line pulses, outside signoff, on the folders of `signoff sim signoff/passive_guard.toml loop --corner tt,ss,ff,sf,fs` at each corner's temperature:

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
| code steps 16% short at ff, 70 C (code 15 at 0.42 V instead of 0.46 V) | the bypass switch of the top segment sat at Vgs = 0 with its source at vdd and leaked a fraction of the ladder current | the fixed units moved above the switched segments, so every off switch has its gate at least the fixed units' drop (0.145 V with 9 units, 0.09 V with 6) above its source. Code 15 at ff then sat within 1 mV of tt |
| servo margin 36 deg at tt | 1 pF Miller capacitor with a 15 kohm nulling resistor left the right-half-plane zero near the crossover | nulling resistor raised to 75 kohm with a 1.8 pF capacitor (ff went from 44.9 deg at 45 kohm to 70 deg), then the capacitor cut back to 1 pF for start-up, leaving 67.8 deg or more at every corner |
| start-up 6.7 us and step 31 to 0 2.0 us at tt | slewing set by the 1 uA tail into 3 pF of Cc, and by the servo tail into 1.8 pF before the mirror turns on | Cc cut to 1.5 pF and the servo capacitor to 1 pF, giving 3.4 us and 1.7 us at tt with the main margin still 58 deg or more |
| bleeder drew 10.7 uA, idle current 21 uA at tt | the bleeder sits at vwl, far above the diode's drain voltage, so the 4:1 mirror ran high | bleeder W cut from 8 to 6 um, giving 8 uA and 18.4 uA in all |
| the trim raised trim_fail on 19 of 20 sampled fs dies (1 of 20 at ss) | with 13 fixed units, code 31 left 0.2 V of underdrive, and the weakest of 256 cells at fs needs a word line within 4 codes of that, so the 4-code guard band passed 31 | The fixed units were cut to 9, which moves the whole window 4 codes (60 mV) toward smaller underdrive, and the guard band was derived again as 2 codes (design notes, bitcell). With 10 units one fs die still landed on code 31 exactly (`signoff sim signoff/passive_guard.toml margins --corner fs --samples 20`). With 8 units the loop ran short of gain at code 31 with sf transistors at 0 C, giving 90 mV where 130 mV was asked at 1.62 V. |
| at fs the highest of 20 sampled dies trimmed to code 31, so a die one code weaker would raise trim_fail | with 9 fixed units code 31 left 0.145 V of underdrive | fixed units cut from 9 to 6, which moves the window 3 codes (45 mV) toward smaller underdrive; the nominal codes fell by 3 at tt, ss, ff and fs. The 20-sample runs were not repeated |
| every res_high_po unit was W 1.00 um, a width the kit does not offer | the generic res_high_po model takes any W, and DRC (a minimum width only) and LVS (no body comparison) pass any painted width, so nothing flagged it | every unit moved to the kit's 0.69 um width at L 13.485 um, the length at which a one-unit run at tt, 27 C gives the former 6.88 kohm |
| at sf, 1.98 V, 0 C the main loop's gain at code 31 is 0.62, and at 1.62 V, 0 C codes 28 to 31 sit 23 to 38 mV short (open) | with 6 fixed units the first stage's inputs sit within 0.1 V of vdd, the mirror load holds the pair's drains at 1.26 V and the tail rises to 1.24 V, so the slow nfet pair runs with 15 to 31 mV across it and has no gain | not applied yet, since it changes the amplifier's devices. On a copy, MALD and MALO at W 4 (from 1) gave 60.3 deg at sf (82.3 deg at code 31, 0.75 MHz), and 7 fixed units gave 60.5 deg with the code 31 crossover down to 0.18 MHz (8 units, 0.36 MHz) |

With 6 fixed units regulator_phase_margin has no value at sf. The two changes tried on a copy were run at sf only.
