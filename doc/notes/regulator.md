# Word-line regulator

## Design

wl_regulator supplies vwl, the supply of the 16 word-line drivers, and holds it a fixed underdrive below vdd:

vdd - vwl = vref R(code) / Rref

A servo amplifier forces vref across Rref, a string of 80 res_high_po units (W = 1 um, L = 20 um, about 7.5 kohm each), so the reference current is about 2 uA. A PMOS mirror copies that current into an NMOS mirror, whose sink draws it through the ladder from vdd. The ladder holds 13 fixed units and then binary segments of 16, 8, 4, 2 and 1 units, each bypassed by a pfet_01v8_lvt switch when its code bit is high. The ladder current is the same at every code, each unit is one code step of vref/80 = 15 mV, and code 31 leaves 13 units (about 0.2 V) while code 0 leaves 44 units (about 0.69 V). Because R(code) and Rref are the same unit, the underdrive follows the resistor ratio and does not move with vdd.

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

pgmeasure.regulator.loaded_vwl runs all the codes it is given in one ngspice process, changing the code sources with alter between transients of four 20 MHz word-line cycles (one sc_hd buf_2 on vwl into 40 fF). Each transient starts from an operating point that already draws the pulses' average current, which is then handed to the real load over the first edge. The average of the last two cycles agrees with the average over the end of a 2 us run within 0.6 mV at tt (codes 0 and 31, 1.62 V), which is 4% of a code step. All 32 codes take 4.3 s of CPU at tt and 4.4 s at ss.

## Results

Schematic, `signoff sim signoff/passive_guard.toml loop --corner C` and `signoff sim signoff/passive_guard.toml startup --corner C`.

| corner | lowest phase margin (deg) | main loop crossover (MHz) | servo margin (deg) | startup, code 31 (us) | step 31 to 0 (us) | step 0 to 31 (us) | idle current (uA) | retention leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.1 | 0.96 | 80.7 | 3.38 | 1.66 | 0.94 | 18.4 | 0.05 |
| ss | 63.2 | 0.79 | 87.7 | 5.31 | 1.95 | 1.19 | 15.9 | 0.03 |
| ff | 58.0 | 1.10 | 67.8 | 2.28 | 1.41 | 0.73 | 21.7 | 1.68 |
| sf | 60.6 | 1.06 | 86.2 | 3.56 | 1.61 | 0.90 | 19.5 | 0.04 |
| fs | 62.3 | 0.77 | 75.6 | 3.09 | 1.90 | 1.01 | 17.6 | 5.50 |

The lowest margin is always the main loop at idle and code 0. Every row holds (at least 45 deg, at most 10 us). The idle supply current at tt is 18.4 uA against the budget of 20 uA, and the leakage with en low at ff, 1.98 V, 70 C is 1.7 nA against 20 nA. The datasheet's wait after code_load and the trim's settle count follow from the step times, whose worst is 1.95 us (31 to 0 at ss).

Crossings outside the corner list, run once with `--at vdd=...`:

| case | lowest phase margin (deg) | startup (us) | step 31 to 0 (us) |
|---|---|---|---|
| ff at 1.62 V, 70 C | 58.2 | 2.43 | 1.40 |
| ss at 1.98 V, 0 C | 63.2 | 4.65 | 1.97 |

### vwl against vdd

Recorded at tt, 25 C, under 20 MHz word-line pulses, outside signoff. The underdrive moves by at most 5 mV, a third of a code step, from 1.62 to 1.98 V.

    signoff sim signoff/passive_guard.toml loop --corner tt
    python3 benches/vwl_vs_vdd.py build/signoff/passive_guard.sim.loop/spec/loop/tt

| vdd (V) | vwl at code 0 (V) | underdrive (mV) | vwl at code 15 (V) | underdrive (mV) | vwl at code 31 (V) | underdrive (mV) |
|---|---|---|---|---|---|---|
| 1.62 | 0.9314 | 688.6 | 1.1588 | 461.2 | 1.4103 | 209.8 |
| 1.71 | 1.0253 | 684.7 | 1.2526 | 457.4 | 1.5020 | 208.0 |
| 1.80 | 1.1162 | 683.8 | 1.3435 | 456.5 | 1.5924 | 207.6 |
| 1.89 | 1.2057 | 684.3 | 1.4334 | 456.6 | 1.6824 | 207.6 |
| 1.98 | 1.2944 | 685.6 | 1.5227 | 457.3 | 1.7721 | 207.9 |

At 1.62 V and tt the 32 codes run from 688.6 mV (code 0) to 209.8 mV (code 31) in steps of 13.7 to 18.2 mV, with the widest steps where the upper bits change. The peak-to-peak ripple of vwl under the pulses is 6.4 mV at code 31 and 1.98 V, below half a code step.

## Design failures met

| failure | cause | fix |
|---|---|---|
| vwl stuck near 1.2 V at every code, pass gate at the bottom of the first stage's swing | pfet_01v8 needs about 1 V of gate drive in this kit, more than the first stage can give above its tail at 1.62 V | pass device, both amplifiers' mirror loads and the reference mirror made pfet_01v8_lvt, with an hvt header that keeps the retention leakage at 1.7 nA at ff |
| code steps 16% short at ff, 70 C (code 15 at 0.42 V instead of 0.46 V) | the bypass switch of the top segment sat at Vgs = 0 with its source at vdd and leaked a fraction of the ladder current | the fixed 13 units moved above the switched segments, so every off switch has its gate at least 0.2 V above its source |
| servo margin 36 deg at tt | 1 pF Miller capacitor with a 15 kohm nulling resistor left the right-half-plane zero near the crossover | nulling resistor raised to 75 kohm with a 1.8 pF capacitor (ff went from 44.9 deg at 45 kohm to 70 deg), then the capacitor cut back to 1 pF for start-up, leaving 67.8 deg or more at every corner |
| start-up 6.7 us and step 31 to 0 2.0 us at tt | slewing set by the 1 uA tail into 3 pF of Cc, and by the servo tail into 1.8 pF before the mirror turns on | Cc cut to 1.5 pF and the servo capacitor to 1 pF, giving 3.4 us and 1.7 us at tt with the main margin still 58 deg or more |
| bleeder drew 10.7 uA, idle current 21 uA at tt | the bleeder sits at vwl, far above the diode's drain voltage, so the 4:1 mirror ran high | bleeder W cut from 8 to 6 um, giving 8 uA and 18.4 uA in all |

No limit was missed, so no attempts are recorded.
