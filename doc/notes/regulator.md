# Word-line regulator

## Design

wl_regulator supplies vwl, the supply of the 16 word-line drivers, and holds it a fixed underdrive below vdd:

vdd - vwl = vref R(code) / Rref

A servo amplifier forces vref across Rref, a string of 80 res_high_po units (6.88 kohm each at tt, 27 C), so the reference current is about 2.2 uA. A PMOS mirror copies that current into an NMOS mirror, whose sink draws it through the ladder from vdd. The ladder holds 6 fixed units and then binary segments of 16, 8, 4, 2 and 1 units, each bypassed by a pfet_01v8 switch at L = 0.15 um when its code bit is high. The ladder current is the same at every code, each unit is one code step of vref/80 = 15 mV, and code 31 leaves 6 units (90 mV nominal, 100 mV measured at tt, 1.62 V, with the switches' drop) while code 0 leaves 37 units (555 mV nominal, 584 mV measured). Because R(code) and Rref are the same unit, the underdrive follows the resistor ratio and does not move with vdd.

An off switch has its gate at vdd, and its source sits only the fixed units' drop (90 mV) below that when every segment above it is bypassed. The standard-threshold switch leaks at most 0.42 nA there (ff and fs, 70 C), which moves no code by more than 0.05 mV. Each switch is as wide as its lowest source voltage needs, since a lower switch is on with more of the ladder above it. At ss, 1.62 V, 0 C the on-resistances are 0.21 to 0.48 kohm, at most a fourteenth of a unit.

| switch | segment | W/L (um) | lowest source voltage when on | on-resistance at ss, 1.62 V, 0 C (kohm) |
|---|---|---|---|---|
| MSW4 | 16 | 20/0.15 | vdd - 0.10 V | 0.21 |
| MSW3 | 8 | 30/0.15 | vdd - 0.35 V | 0.28 |
| MSW2 | 4 | 40/0.15 | vdd - 0.47 V | 0.40 |
| MSW1 | 2 | 60/0.15 | vdd - 0.53 V | 0.45 |
| MSW0 | 1 | 80/0.15 | vdd - 0.57 V | 0.48 |

The error amplifier is a two-stage Miller amplifier. Its first stage is an nfet_01v8 pair (W/L = 4/1) with a pfet_01v8_lvt mirror load and a 1 uA tail, its second stage is the pass device (pfet_01v8_lvt, W/L = 20/0.5) and its non-inverting input is the ladder tap. At the top codes both inputs sit within 0.1 V of vdd. The tail then sits a pair Vgs below the tap, the mirror load holds one drain a load Vsg below vdd and the pass gate holds the other a pass-device Vsg below vdd, so each input device has the underdrive plus its own Vgs, less that Vsg, across it. The pair is therefore a standard-threshold device, whose larger Vgs leaves 86 mV or more across each input at code 31 (sf, 1.62 V, 0 C) and still keeps the tail 0.38 V above vss at code 0 (ss, 1.62 V, 0 C). Cc (1.5 pF, cap_mim_m3_1) with a 21 kohm nulling resistor (3 units) runs from vwl to the pass gate. The reservoir on vwl is seven 30 um by 30 um cap_mim_m3_1 (12.8 pF), which sets the second pole at gm_pass/Cres. A bleeder of 7.6 uA (W/L = 5.8/4) from the same NMOS mirror keeps the pass device's transconductance up at idle and pulls vwl down after a code step toward deeper underdrive. The servo amplifier's tail comes from a long-channel PMOS (W/L = 0.42/8) that is on only while en is high, so the servo loop needs no start-up circuit. Its Miller capacitor is 1 pF with a 69 kohm nulling resistor (10 units) across the reference transistor.

With en low the bias PMOS is off, the servo output and the pass gate are pulled to vdd, the NMOS mirror gate and the bias gate are pulled to vss, and vwl is pulled to vss. A pfet_01v8_hvt header (W/L = 20/0.15, gate en_b) sits between vdd and the source of the pass device, because the lvt pass device alone leaks 86 nA at ff, 70 C with only 0.42 V across it. The five code bits and en are sc_hd logic levels at vdd, and each is inverted inside the cell.

Every resistor of the cell is the same unit, res_high_po at the kit's 0.69 um width and L = 13.485 um, so ladder, Rref and the nulling strings match unit for unit. The schematic is drawn by hand in xschem with the supplies at the top and bottom and the signal running from the servo on the left to the reservoir on the right. The long strings are vector instances (RREF[1:80] is one symbol whose pins carry the buses ref_top,ref[1:79] and ref[1:79],vss), which the netlister writes out as one instance a unit.

| string | units | nodes | role |
|---|---|---|---|
| RREF[1:80] | 80 | ref_top to vss | Rref |
| RLAD[1:6] | 6 | vdd to ladder[6] | fixed offset, the underdrive of code 31 |
| RLAD[7:22], RLAD[23:30], RLAD[31:34], RLAD[35:36], RLAD37 | 16, 8, 4, 2, 1 | ladder[6] to ladder_tap | segments bypassed by MSW4 to MSW0 |
| RZS[1:10] | 10 | ref_top to ref_comp | servo nulling resistor, about 69 kohm |
| RZ1 to RZ3 | 3 | vwl to miller | main nulling resistor, about 21 kohm |

The kit offers res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um. A one-unit ngspice run at tt, 27 C with 0.1 V across the unit (the kit's combined models) gave 6876.3 ohm for the former W 1.00, L 20 unit, 471.0 ohm/um at W 0.69 and 230.3 ohm/um at W 1.41, so the same resistance needs L 13.485 um at W 0.69 (6876.8 ohm) or L 28.65 um at W 1.41 (6876.2 ohm). The narrow unit has a body of 9.3 um2 against 40.4 um2, which for the 130 units of the cell is 1,210 um2 against 5,250 um2 (2,600 um2 at the former 1 um, 2,665 um2 for the whole array). Its kit mismatch is 0.78% a unit against 0.36%, which puts a sigma of 0.86 mV on R(code)/Rref at code 0 and 0.30 mV at code 31 (0.40 and 0.14 mV at 1.41 um). Operating points of the whole cell with mismatch at tt, 1.62 V (seeds 1 to 20, run by hand with the former lvt pair) gave a sigma of 19.3 mV at code 0, 12.0 mV at code 15 and 6.0 mV at code 31, set by the current mirrors and the error amplifier's pair, whose currents are the same at either width. The narrow unit therefore costs no measurable accuracy, and it is used. Its width bias at the ss and ff corners moves the reference current by about 1.6% (0.8% at 1.41 um), which the ratio cancels.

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

Schematic at commit 337b3e9 (6 fixed units at W 0.69 um, nfet_01v8 input pair, pfet_01v8 segment switches, bleeder W 5.8 um, the kit's nrd and nrs on every MOSFET), `signoff sim signoff/passive_guard.toml loop --corner tt,ss,ff,sf,fs -j 2` and the same for startup (33.8 and 65.3 s of CPU).

| corner | lowest phase margin (deg) | main loop crossover (MHz) | servo margin (deg) | startup, code 31 (us) | step 31 to 0 (us) | step 0 to 31 (us) | idle current (uA) | retention leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 59.8 | 0.93 | 82.2 | 3.61 | 1.77 | 0.98 | 18.11 | 0.05 |
| ss | 62.7 | 0.78 | 88.6 | 5.55 | 2.07 | 1.24 | 15.7 | 0.03 |
| ff | 57.9 | 1.05 | 69.7 | 2.49 | 1.49 | 0.78 | 21.3 | 1.68 |
| sf | 60.2 | 1.03 | 87.8 | 3.77 | 1.73 | 0.93 | 19.2 | 0.04 |
| fs | 62.1 | 0.75 | 76.8 | 3.35 | 1.98 | 1.08 | 17.3 | 5.50 |

The loop and startup benches in the sign-off of `.ci/run` at commit 5f7e4e0, where every regulator MOSFET carries nrd and nrs of 0.14/W, the model's default, instead of the 0.29/W of the symbol's default at 337b3e9, gave the figures of the table above within 0.2 deg, 0.01 us, 0.01 MHz and 0.02 uA: lowest margin 58.1 deg at ff, start-up 5.55 us at ss, step 31 to 0 2.07 us at ss, idle current 18.12 uA at tt and retention leakage 5.50 nA at fs.

The same runs at commit a924656, the redraw before the changes of the design failures below, gave the next table. The main loop at sf now has gain at code 31 (69.1 deg at 0.87 MHz idle), and its lowest margin, 60.2 deg, is at idle and code 0 as at every other corner. The lowest margin over the corners is 57.9 deg at ff against 58.0 deg. A trial with the new pair and switches at the former bleeder width gave 58.5 deg there, so the smaller bleeder took 0.6 deg. The idle current at tt is 18.11 uA against 18.41 uA. With 0.3 uA less bleeder the step 31 to 0 is 0.10 to 0.15 us slower at every corner (2.07 us at ss). Start-up is within 0.02 us of before except at sf, where it is 0.35 us faster.

| corner | lowest phase margin (deg) | main loop crossover (MHz) | servo margin (deg) | startup, code 31 (us) | step 31 to 0 (us) | step 0 to 31 (us) | idle current (uA) | retention leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.1 | 0.96 | 82.2 | 3.59 | 1.64 | 0.97 | 18.41 | 0.05 |
| ss | 63.0 | 0.81 | 88.6 | 5.54 | 1.93 | 1.25 | 16.0 | 0.03 |
| ff | 58.0 | 1.09 | 69.7 | 2.48 | 1.39 | 0.76 | 21.6 | 1.68 |
| sf | not measured | | | 4.12 | 1.63 | 1.62 | 19.5 | 0.04 |
| fs | 62.0 | 0.78 | 76.8 | 3.33 | 1.83 | 1.04 | 17.6 | 5.50 |

The same runs at commit 7829837 (9 fixed units of W 1.00 um, nrd = nrs = 0) gave the figures of the table below. The redraw at a924656 left the lowest margin at the main loop at idle and code 0, within 0.3 deg. At code 31 the crossover fell (0.91 to 0.78 MHz at tt) and the margin there rose, with less drop across the pass device. Start-up at code 31 was 0.1 to 0.4 us slower and the step 0 to 31 at sf 0.6 us slower. At sf (1.98 V, 0 C) the main loop had a gain of 0.62 at 10 Hz at code 31, so loop.phase_margin_deg was not printed and regulator_phase_margin had no value there.

| corner | lowest phase margin (deg) | main loop crossover (MHz) | servo margin (deg) | startup, code 31 (us) | step 31 to 0 (us) | step 0 to 31 (us) | idle current (uA) | retention leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.2 | 0.96 | 80.7 | 3.48 | 1.64 | 0.95 | 18.42 | 0.05 |
| ss | 63.2 | 0.80 | 87.7 | 5.39 | 1.94 | 1.20 | 15.9 | 0.03 |
| ff | 58.2 | 1.10 | 67.8 | 2.38 | 1.40 | 0.74 | 21.7 | 1.68 |
| sf | 60.7 | 1.06 | 86.1 | 3.70 | 1.61 | 1.00 | 19.5 | 0.04 |
| fs | 62.2 | 0.78 | 75.6 | 3.20 | 1.87 | 1.02 | 17.6 | 5.50 |

The nominal code step (`signoff sim signoff/passive_guard.toml margins --corner tt,ss,ff,sf,fs --samples 0 -j 2`, nominal cell) ran at commits 7829837, a924656 and 337b3e9 (68.6 s of CPU at 337b3e9). The redraw moved the code by the 3 codes of the window at every corner but sf. There the deepest code, 0, writes every cell, so the code is 0 plus the 2-code guard band, 554 mV of underdrive against 600 mV before. The changes of 337b3e9 moved no code, and no code's vwl by more than 0.8 mV. The fs die keeps code 16, whose step from code 15 is now whole.

| corner | code | code's vwl (V) | read SNM (mV) | writability (mV) | code step CPU (s) |
|---|---|---|---|---|---|
| tt | 10, 7, 7 | 1.1431, 1.1420, 1.1428 | 395.9, 396.2, 395.9 | 419.0, 418.9, 418.9 | 10.1, 10.9, 10.7 |
| ss | 14, 11, 11 | 1.2051, 1.2049, 1.2057 | 407.6, 407.7, 407.4 | 277.4, 277.4, 278.9 | 11.3, 13.6, 13.2 |
| ff | 6, 3, 3 | 1.0798, 1.0797, 1.0800 | 335.2, 334.1, 335.5 | 565.6, 570.2, 565.1 | 9.4, 9.2, 12.5 |
| sf | 2, 2, 2 | 1.0197, 1.0660, 1.0658 | 352.4, 336.9, 337.0 | 534.2, 577.5, 579.5 | 10.6, 12.6, 10.2 |
| fs | 19, 16, 16 | 1.2831, 1.2845, 1.2837 | 407.9, 405.7, 408.2 | 316.9, 321.8, 317.0 | 9.1, 9.7, 12.9 |

Each cell gives the figures at 7829837, a924656 and 337b3e9 in that order.

The idle supply current at tt stays inside the budget of 20 uA, and the leakage with en low at ff, 1.98 V, 70 C (1.7 nA) inside 20 nA. The worst code step at the corners, 2.07 us (31 to 0 at ss), stays inside the 64 cycles (3.2 us) of the trim's settle count. The crossings of the ranges were last run on the schematic with 9 fixed units, once with `--at vdd=...`, and have not been run since:

| case | lowest phase margin (deg) | startup (us) | step 31 to 0 (us) |
|---|---|---|---|
| ff at 1.62 V, 70 C | 58.2 | 2.43 | 1.40 |
| ss at 1.98 V, 0 C | 63.2 | 4.65 | 1.97 |

### Top codes

`make top-codes` at commit 337b3e9 (27.1 s of CPU, 15.2 s on two cores). Underdrive in mV at 1.62 V, with the error against the corner's staircase in parentheses. The step of every corner is 15.6 to 15.8 mV.

| corner | code 28 | code 29 | code 30 | code 31 |
|---|---|---|---|---|
| tt, 0 C | 147.2 (-1.1) | 131.5 (-1.1) | 115.7 (-1.3) | 100.0 (-1.4) |
| tt, 70 C | 148.1 (-0.9) | 132.4 (-0.9) | 116.6 (-1.0) | 100.9 (-1.1) |
| ss, 0 C | 147.4 (-1.2) | 131.7 (-1.3) | 116.0 (-1.5) | 100.3 (-1.6) |
| ss, 70 C | 148.2 (-1.0) | 132.5 (-1.1) | 116.7 (-1.2) | 101.0 (-1.3) |
| ff, 0 C | 146.8 (-1.0) | 131.1 (-1.0) | 115.3 (-1.2) | 99.6 (-1.2) |
| ff, 70 C | 147.8 (-0.6) | 132.1 (-0.6) | 116.3 (-0.7) | 100.6 (-0.6) |
| sf, 0 C | 146.8 (-1.3) | 131.0 (-1.5) | 115.1 (-1.8) | 99.3 (-2.0) |
| sf, 70 C | 147.8 (-1.0) | 132.0 (-1.1) | 116.2 (-1.3) | 100.4 (-1.4) |
| fs, 0 C | 147.4 (-1.0) | 131.8 (-1.1) | 116.0 (-1.3) | 100.3 (-1.3) |
| fs, 70 C | 148.1 (-0.7) | 132.5 (-0.7) | 116.8 (-0.7) | 101.2 (-0.6) |

Every top code lies within 2.0 mV of its corner's staircase, the word line slightly higher than asked. `make top-codes` on the tree of commit 5f7e4e0, with the regulator's nrd and nrs at 0.14/W (16.5 s of CPU, 9.7 s on two cores), gave every underdrive of the table within 0.2 mV and every error within 0.1 mV. At commit a924656 six codes were off their step, with sf transistors (design failures, below). All 32 codes at 1.62 and 1.98 V were run on two of the same folders (`python3 benches/vwl_vs_vdd.py FOLDER --every-code OUT`, 15 s of CPU each). At fs, 70 C every step lies between 15.1 and 16.4 mV, and the step from code 15 to 16 is 16.4 mV at 1.62 V. At sf, 0 C the steps lie between 14.0 and 17.2 mV. The largest steps are at the carries into bits 3 and 4, where the on-resistance of the lower switches leaves the ladder.

### vwl against vdd

Recorded at commit 337b3e9, under 20 MHz word-line pulses, outside signoff, on the folders of `signoff sim signoff/passive_guard.toml loop --corner tt,ss,ff,sf,fs` at each corner's temperature (five supplies from 1.62 to 1.98 V a corner):

    python3 benches/vwl_vs_vdd.py $PWD/build/signoff/passive_guard.sim.loop/spec/loop/tt

| corner | vdd (V) | underdrive at code 0 (mV) | at code 15 (mV) | at code 31 (mV) |
|---|---|---|---|---|
| tt, 25 C | 1.62 | 584.1 | 352.6 | 100.3 |
| tt, 25 C | 1.98 | 581.2 | 350.3 | 100.1 |
| ss, 0 C | 1.62 | 582.3 | 352.1 | 100.3 |
| ss, 0 C | 1.98 | 582.8 | 351.8 | 100.5 |
| ff, 70 C | 1.62 | 587.9 | 354.1 | 100.6 |
| ff, 70 C | 1.98 | 578.3 | 348.3 | 100.1 |
| fs, 70 C | 1.62 | 585.8 | 353.2 | 101.2 |
| fs, 70 C | 1.98 | 577.4 | 348.0 | 100.4 |
| sf, 0 C | 1.62 | 583.5 | 352.6 | 99.3 |
| sf, 0 C | 1.98 | 583.5 | 351.7 | 100.0 |

The underdrive moves by at most 10.3 mV over the supply range (ff, code 0, 1.62 against 1.89 V), less than a code step, and by at most 1.0 mV at code 31 at every corner. With the lvt pair and 9 fixed units, sf at 0 C had given 111 mV at code 31 and 1.62 V where 146 mV was asked.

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
| at sf, 1.98 V, 0 C the main loop's gain at code 31 was 0.62 at 10 Hz, so regulator_phase_margin had no value there | with 6 fixed units the error amplifier's inputs sit within 0.1 V of vdd. The mirror load held the nfet_01v8_lvt pair's drains at 1.26 V while its tail rose to 1.24 V, so the pair ran with 15 to 31 mV across it and had no gain | pair made nfet_01v8 at the same 4/1, whose larger Vgs puts the tail 0.12 V lower (133 and 165 mV across the inputs there), giving 60.2 deg lowest margin at sf and 69.1 deg at code 31. Mirror loads at W 4 restored the loop at 1.98 V on a copy but left vwl 23 mV too deep at code 31 at 1.62 V, 0 C (an operating point run by hand), because the pass device, with 0.1 V across it, then needed the pass gate below the swing that the lvt pair's high tail allows. 7 or 8 fixed units also restored it but give back the window |
| at 1.62 V with sf transistors codes 28 to 31 sat 23 to 38 mV short of their step at 0 C, and codes 30 and 31 8.1 and 9.8 mV short at 70 C, the word line higher than asked | the same loss of headroom. At 1.62 V, 0 C and code 31 the lvt pair had 7 and 14 mV across its two devices, so the loop gave up its gain from about 0.2 V of underdrive upward | the nfet_01v8 pair. sf codes 28 to 31 lie within 2.0 mV of their staircase at 0 C and 1.4 mV at 70 C, and at 1.62 V code 31 gives 99.3 mV against 100.0 mV at 1.98 V |
| at fs, 70 C the step from code 15 to 16 was 7.7 mV instead of about 15.5 mV, and every code below 16 sat about half a step shallow | with 6 fixed units an off switch has its gate only 90 mV above its source. The pfet_01v8_lvt 20/0.35 switch of the top segment leaked 141 nA there, 6% of the ladder current, across its 16 units, and the switches of the 8 and 4 unit segments leaked 95 and 63 nA while the top segment was bypassed | every segment switch made pfet_01v8 at L 0.15, which leaks at most 0.42 nA at ff and fs, 70 C, with W 20, 30, 40, 60 and 80 from the top segment down, so that each on-resistance at ss, 1.62 V, 0 C (0.21 to 0.48 kohm) stays at or below that of the switch it replaced (0.23 to 0.54 kohm). The step from 15 to 16 at fs, 70 C is 16.4 mV. The 6 fixed units stay |
| idle current 18.41 uA at tt, over the 18.4 uA of the datasheet | the 7.9 uA bleeder at W 6 | bleeder W cut to 5.8 um, giving 7.6 uA and 18.11 uA in all. The lowest margin is 57.9 deg (ff) against 58.5 deg in a trial at W 6, and the step 31 to 0 at ss 2.07 us |
