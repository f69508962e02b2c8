# Integration and benches

These are the failures met while putting the macro together and making its benches run in CI time, each with its cause and fix. The block notes (bitcell, regulator, sense amplifier and timing) hold the failures met inside the blocks.

## Code step

The code step finds each cell's weak-write threshold as the first of 33 word-line levels (one below code 0, then the loaded level of each code) at which one weak write of a 20 MHz high phase writes the cell. A threshold deck holds pairs of cells, one written to 0 and one to 1, each with its own test-mode write driver, precharge, 21 fF on each bitline and a word-line source of its own. A transient releases precharge at 0.2 ns, raises every word line to its cell's level from 1.0 ns for 23.5 ns and wen at 1.2 ns, and judges each cell 2 ns after its word line has closed. One ngspice run bisects all cells at once: each transient writes every open cell at the middle of its bracket of level indices and parks each closed cell with its word line at 0 V, so a cell is settled in at most six transients. With mismatch, the 64 decks of four pairs keep their own seeds, which setseed applies before mc_source reloads the circuit. Only the worst cell of each direction sets the code, so from the second deck on every cell is first written at the worst level of its direction so far. A cell that this writes is closed there with that level as its bound, and only a cell that it leaves unwritten is bisected above it. The worst level of each direction and every cell that no level writes stay exact, and most decks take one transient. Without a maximum step ngspice keeps its step at the 0.1 ns tstep, about 300 points a write, so the step limit is 2 ns. With that limit and the default truncation-error tolerance, one cell just at its threshold (tt, seed 3, run by hand) flipped where 0.1 and 0.05 ns steps left it unwritten, and trtol 1 gave the outcome of 0.05 ns steps in every cell of that deck at half the CPU of 0.1 ns steps. The fall and rise code steps share one run, which gives the same waveforms as two decks.

The transient decks were first run by hand on the margins folder of tt, seed 3, before the bitline hold: 148 s of CPU for the threshold decks alone with every cell bisected and every model card, 62 s with only the cards of the used bins, and 17 s with the worst-level start, which gave the same worst levels (26 for the write of 0 and 22 for the write of 1) as the full bisection. In the full run at commit e29a29c, with eight simulations at once, the sampled steps took 24.1 to 32.4 s of CPU (27.4 s on average over the 100 samples) and the nominal steps 7.9 to 8.6 s. About 8 s of a sampled step is the 64 circuit loads (0.12 s each, timed on one deck by hand) and about 8 s the two regulator runs, which are nearly the whole nominal step. The rest is the transients. This is the fourth recorded attempt at the 20 s that a sampled step may take, so codestep_cpu stays in `signoff/pending` with this figure.

The static step that came before took each cell's threshold from operating points, with the idle bitline held at vdd through 100 ohm, and is kept below as the record of the earlier attempts at the budget.

`signoff sim signoff/passive_guard.toml margins --corner fs -j 3 --samples 3` at commit 6552b51 gave 19.9, 21.1 and 22.0 s of code_cpu_s for the three samples and 7.9 s for the nominal step. The same command, run while other simulations loaded the machine, gave 24.2 to 25.6 s, and `--corner tt` then gave 21.6 to 23.1 s. The per-level decks (commit 0531195, the same commands with `-j 1`) took 75.8 to 84.4 s at tt and 64.9 to 76.8 s at fs. About a third of a sample's time goes into the 64 circuit loads, at about 0.5 ms a MOSFET, a third into the two regulator runs, and the rest into the operating points. In the full run at commit adfba3e, with eight simulations at once, the sampled steps took 23.1 to 38.1 s (30.6 s on average over the 100 samples). This is the third recorded attempt at the 20 s that a sampled step may take, after four pairs to a deck (about 45 s) and the per-level decks solved from node sets (about 48 s, then 58 to 80 s in the full run), so codestep_cpu stays in `signoff/pending` with its best figure.

| run (margins) | code, per-level decks | code, bisection | cells whose level moved |
|---|---|---|---|
| tt nominal | 10 | 10 | 0 of 512 |
| tt samples 1, 2, 3 | 18, 18, 18 | 18, 18, 18 | 88, 88, 94, each one to five levels higher |
| fs nominal | 18 | 18 | 0 of 512 |
| fs samples 1, 2, 3 | 27, 27, 27 | 27, 27, 27 | 86, 64, 80, each one to three levels higher |

Every moved cell is one that the per-level decks read too early (see below). The nominal codes at commit 6552b51 are tt 10, ss 14, ff 6, sf 2 and fs 18 (`signoff sim signoff/passive_guard.toml margins --corner tt,ss,ff,sf,fs --samples 0 -j 3`), as before.

## Design failures met

**Whole-macro decks took minutes to load.** A deck of 1,500 kit MOSFETs took 40 s and 1.6 GB before the first timepoint, and the whole macro several minutes and gigabytes. Each sky130 MOSFET is a subcircuit that holds its binned model cards, and ngspice copies every card into every instance and finds models by a linear search. The fix is `pgmeasure/kit.py`, which moves the cards out to global scope at run time, one set for each value of the only instance parameter that they read (swx_nrds). Mismatch stays on the instance line, so each device still gets its own draw. `tests/test_kit.py` compares drain currents against the kit's own subcircuits and checks the spread of 40 mismatched twins.

**Node sets slowed the code step's sweep.** Presetting 512 cells with `.nodeset` in one DC sweep made every ngspice iteration of the sweep about 9 s. The cells were then preset by a first operating point with the idle bitline pulled to ground, and the sweep started from that solution (but see below).

**One deck of 256 pairs took minutes.** The weak-write threshold sweep of 256 cell pairs ran more than 3.5 CPU-minutes a sample. Every cell that flips at a sweep point sends ngspice into gmin stepping over the whole circuit, so the cost grows with the square of the copies (8 pairs took 2.3 s, 32 pairs 167 s). The copies now run four pairs to a deck. The sweep also steps through the 32 code levels and one below, instead of every 5 mV, since a cell written between two codes passes from the upper one. A sample's code step fell to about 45 s of CPU, which is still above the 20 s budget (listed in `signoff/pending`).

**All threshold decks drew the same cells.** Split into decks, every deck took the sample's seed, so 128 decks of two pairs held only two distinct pairs, and the code came out 14 where 256 distinct pairs give 27 (tt, sample 1 of the margins bench, run by hand). Each deck now takes a seed of its own, derived from the sample's seed and the deck's number, and `tests/test_codestep.py` checks that no two of them meet.

**A cell flipped at the first sweep point read as never written.** The crossing search looked only for a crossing between points, so a cell already written at the lowest level was taken as one that no code writes. The search now returns the first level for such a cell.

**The last weak write of a row sequence was strong.** The trim lowers test_weak with the last access of a probe, and the write driver took it straight from the pin while the data and address were flopped, so the last row was written with the normal driver. test_weak now passes through a flop in passive_guard_core beside the data that it goes with.

**Figures were not read.** The first benches printed `bench.name = value`, and signoff reads `name = value` under the bench's own name. `pgmeasure.spice.emit` prints the bare name.

**A missing kit made tests skip.** Two kit tests and the code-step aging test were marked to skip without the kit or the netlisted cells, so a broken build would have passed. They now fail, and `make test` builds the cells first.

**The code came out 4 at fs.** The full run of `signoff run signoff/passive_guard.toml` gave code 4 at fs, and writability 45.9 mV there. ngspice solves the first point of a DC sweep from scratch, not from the operating point before it, and again every point that fails to converge. At fs the nominal cell landed in its written state at the first level, stayed there by continuation, and so counted as written at every code, where its real threshold lies at code 25. The threshold decks now solve one operating point at each level, each from node sets on the unwritten state (cheap at four pairs a deck), and the threshold is taken after the last level at which the unwritten state is still found, since a write only gets easier up the levels. The nominal codes then came out tt 20, ss 24, ff 17, sf 12 and fs 29 (`signoff sim signoff/passive_guard.toml access --corner tt,ss,ff,sf,fs`), and a sample's code step takes about 48 s of CPU.

**The offset run read against the input.** After the output latch of the sense amplifier took hvt pull-ups, the offset run at tt stopped with a copy that read 0 at +60 mV. The operating point leaves the output latch at its metastable level, because both its set and reset inputs are high before sae. It then resolves while the StrongARM regenerates and kicks back into its outputs, which no read in the array sees. Each copy's output latch now starts from a read of 0. The offset then came out 4.7 mV sigma and 14.4 mV mean at tt; the mean is the kickback of a latch that flips from 0 to 1, and the access bench skews the latch by the mean plus 6 sigma.

**Standby at ff was over the row.** Attempt 1 at row 5 of the specification (standby at most 1000 nA at ff, 1.98 V, 70 C): the whole-macro run gave 1595 nA. An off pfet_01v8 of W 0.84 leaks 20.8 nA at ff and 70 C, and each sense amplifier held four of them off in its output latch, about 42 nA a column with sae low. The output-latch pull-ups, the output inverter and the write driver's data inverter became pfet_01v8_hvt (a lone amplifier then leaks 0.26 nA). The full run `signoff run signoff/passive_guard.toml` then gave 56.2 nA at ff, which meets the row and the 500 nA stretch row.


**Power and standby ran out of time.** In the full run of `signoff run signoff/passive_guard.toml` the power bench did not finish in its 30 minutes, and standby at tt did not finish in the run table. passive_guard holds the trim's 404 sc_hd cells beside the core, and ngspice's default sparse solver took 1,554 s of CPU for the power deck at tt (run by hand on the deck that signoff wrote). With `.option klu` the same deck took 525 s and gave the same supply current to seven digits (73.18 uA). Removing tmax changed neither figure nor time. The function deck fell from 374 s to 256 s with klu, with the same sampled outputs but one last digit of one sample time. klu is now set in the function, standby and power decks.

**Standby measured the regulator's shut-down tail.** The standby bench averaged the supply over the last 2 us of 4 us in retention, and gave 56.7 nA at tt and 56.0 nA at ff, nearly equal where leakage should grow several times. A copy of the deck with each block on its own supply branch and ret held for 10 us (run by hand at tt and ff) showed the regulator drawing 4.3 uA in the first microsecond of retention, 17 nA (tt) in the fourth and 0.1 to 1.7 nA after the seventh, while the reservoir falls through the small output pull-down. Settled, the macro drew 8.5 nA at tt (trim 3.7 nA, array 2.8 nA) and 35 nA at ff (trim 18.5 nA, array 6.4 nA, write drivers and io most of the rest). The bench now holds retention for 10 us and averages the last 2 us, and waits the datasheet's 6 us after ret falls before reading back. `signoff sim signoff/passive_guard.toml standby --corner tt` and `--corner ff` then gave 8.46 nA and 34.9 nA with no read errors.

**Gmin stepping wrote cells that were not written.** The per-level threshold decks solved each level from node sets, but a solve that failed went on to gmin stepping, which starts every cell of the deck from scratch, and some cells then settled in their written state. At sample 1 of the margins bench, 88 of 512 cells at tt and 86 at fs read one to five levels low. A 20 us transient from the unwritten state, run by hand at each cell's level, left all of them unwritten there. The codes did not change, because the last cell to write was read correctly in every run compared. The threshold decks now run without gmin and source stepping and fall back to a transient. The bisection's levels agreed with the 20 us transients (at the first written level and the one below it) in all 1,536 cells checked, sample 1 at tt and samples 1 and 2 at fs.

**Fewer model cards moved the draws.** Most of a threshold deck's load time is ngspice's search of the 48 bins of each device. Keeping only the bins that hold the deck's sizes made the loads three times faster, but it changed the cells' operating points under mismatch, and without mismatch it changed nothing. The draws of a deck depend on every bin of each device that it uses, while the cards of devices that it does not use can go without effect. The decks first kept every card, so that they drew the same cells as before. With the transient code step every threshold changed anyway, and the leaf decks now keep only the cards whose bins hold a size that the netlists use (56 cards and 0.35 MB for passive_guard's cells, against 790 cards and 4.6 MB), which cut a threshold deck's load from about 0.42 s to 0.12 s. Every fixed-seed mismatch set of a leaf deck was drawn again. The kit tests compare the used-bin cards' currents with the kit's subcircuits and the spread of 150 mismatched twins with the kit's, and a 400-twin run by hand at three seeds gave the same spread of ln(I) for nfet_01v8 of 0.42/0.15 and pfet_01v8_hvt of 0.42/0.8 within 7%. The access bench's 100 copies of the aged cell at ss (seed 11) drew a current sigma of 18.6% of the mean with the used-bin cards and 16.9% with every card, and 16.9% to 20.6% over four seeds of either, and that redraw took the sense margin at ss below 6 sigma (see below).

**The weak write raced its own bitline.** The whole-macro trim on transistors (commit d5ed48e) failed codes 11 and 13 at tt, which the static code step passed, and a transient of the nominal cell at trim_tt wrote only at 1.21 V and above, where the static step wrote it at code 8 (1.113 V). Precharge is released for the whole high phase and the write driver pulled only the selected bitline, so the other bitline floated at vdd. In a weak write the selected cell's low node faces that bitline, and at the trim's word-line levels the cell discharged its 21 fF to about 0 V within a nanosecond, which clamped the low node and stopped the flip. A weak write then passed only where the cell flipped before its own bitline fell. Judged by transients on that driver, the nominal tt cell's threshold moved from code 8 to 14 and the sampled codes at tt from 15 to 21 to 25 to 28 (four samples), so most fs dies would have run past code 31. A keeper of two W 0.42 PMOS gated by the opposite bitline made it worse (code 23), because it turns on only after the driven bitline has fallen, when the floating one is already low. The write driver now holds the other bitline at vdd through two PMOS in series, one gated by wen_n and one by that side's data gate (design notes, bitcell), and the code step judges each cell by a transient. The nominal tt cell then wrote at code 8 again, with or without the time limit.

**Two W 1 PMOS could not hold the bitline at fs.** The full run at commit f88d705 raised trim_fail at fs sample 13, whose weakest cell wrote at code 30, two levels above its static threshold. A 60 ns window gave the same level, so time was not the cause. The held bitline sat 0.34 to 0.39 V below vdd at that level, because two W 1 PMOS in series with slow PMOS could not carry the cell's current. With W 2, run by hand on that sample's folder, its worst cells wrote at code 27 for the write of 0 and 26 for the write of 1, against 28 and 24 from the static step on the same draws. `signoff sim signoff/passive_guard.toml margins --corner fs --samples 20` then gave codes 24 to 31 and no trim_fail. The wider devices draw their mismatch afresh, so the samples' codes moved by a few codes either way, and sample 2 now lands on code 31, the top of the window.

**A data-gated hold device loaded the read.** In the same run the read at ss failed in four columns. The data-gated device sat at the bitline and is on in a read, so its inner node hung on the bitline, 4.4 fF against 0.7 fF for the old driver near vdd at ss. The device gated by wen_n now sits at the bitline, so a read sees only its off drain.

**KLU lost the read's time step with the drawn column circuits.** With the sense amplifier, the write driver and the regulator extracted, the access deck stopped with a time step below 1e-21 s at 0.98 ns at ss and at 18.0 ns at tt (`signoff sim signoff/passive_guard.toml access`), where the function deck on the same blocks ran through at every corner. A first suspect, the write driver's dout track, which signoff tied to ground through 1e15 ohm as a net floating in the driver alone, moved the failure at tt from 0.83 ns to 18 ns without removing it, and was moved into the column block anyway (design notes, layout). Run by hand on the deck that signoff wrote, gear integration and a 50 ps step limit were still stepping below 1 fs after minutes, while Sparse 1.3 ran the whole read in 57 s of CPU at tt and 60 s at ss. The read deck now uses Sparse 1.3, and the whole-macro decks keep KLU, which runs the function deck about twice as fast (both run by hand on the function deck at tt).

**A meter in series with each block's supply slowed retention eightfold.** The first breakdown of the retention current put a 0 V source between vdd and each block's supply pin. The standby deck then ran more than 30 minutes at ff, against about 4, and its operating point fell back from dynamic to true gmin stepping, which converged on a state with 2 A through the supply. The breakdown now runs only in the retention sweep, as its own bench, with each block on a grounded supply of its own at vdd and the operating point solved without the meters. At ff it took 222 s of CPU. CI's standby bench keeps its single supply.

## Whole-macro trim on transistors

`make whole-trim` runs the production trim on transistors and holds its code against the code step's. It runs `signoff sim benches/whole_trim.toml whole_trim --corner trim_tt`, a configuration that includes the models configuration and adds the corner trim_tt (tt, 1.62 V, 25 C, both aging shifts zero), so the bench gets the kit header and the same netlists as the other whole-macro benches, with the array extracted. The bench first runs the code step and prints its code as model_code. `rtl/trim.sv` then runs in Icarus under ngspice's d_cosim, inside the wrapper `benches/whole_trim.sv`, against passive_guard_core on transistors. Each trim output reaches the core through a dac_bridge and an sc_hd buffer on the bench supply, 0.8 ns after the clock edge, and the core's clock and outputs return through adc_bridges that switch at vdd/2. The run starts from reset with the cells holding the checkerboard, every output latch holding a read of 0 and the reset code 31, and it stops 4 cycles after the 2,184 cycles that the trim takes. It prints the code, trim_done and trim_fail read on the core's pins, the cycles from trim_start to trim_done from the RTL's own line in the log (which must agree with the pins), and the CPU time. A trim that does not finish fails the bench. The deck uses KLU, a 2 ns step limit as in the function deck, and saves vwl, the code pins and the two flags.

The RTL runs under d_cosim, not as the synthesised cells in passive_guard, because the core alone is much cheaper a cycle. The power deck, which holds the trim's 404 sc_hd cells, took 755 s of CPU at tt for 88 cycles, 64 of them with the clock stopped, where `whole_trim_start` (the first 101 cycles of the same deck, `signoff sim benches/whole_trim.toml whole_trim_start --corner trim_tt -j 1 --samples 0` at commit c3ea611) took 584 s of ngspice CPU, 5.8 s a cycle, 600 s for the whole command and 163 MB. The whole trim, 2,189 cycles, therefore takes about 3.5 CPU-hours on one thread, and the cells would take several times that.

| run | code | trim_fail | command | commit |
|---|---|---|---|---|
| code step at trim_tt, floating other bitline, static thresholds | 10 | 0 | `signoff sim benches/whole_trim.toml whole_trim_start --corner trim_tt` (model_code) | c3ea611 |
| trim on transistors at trim_tt, floating other bitline | not finished: codes 15 passed, 7, 11 and 13 failed | | `make whole-trim` | d5ed48e |
| code step at trim_tt, bitline hold, transient thresholds | 10 | 0 | `make whole-trim` (model_code) | 229096e |
| trim on transistors at trim_tt, bitline hold | 10 | 0 | `make whole-trim` | 229096e |

The code step reads the same conditions at both corners, since it runs at 1.62 V and 25 C without aging whatever the corner. The first run on transistors, started at commit c3ea611, ended without a result, and its log, still buffered, held only the operating point. The second, at commit d5ed48e, judged code 15 passing and code 7 failing in both polarities, as the model did, but then codes 11 and 13 failing in both, where the model passed them. That was the weak write's race with its own bitline (see Design failures met), which the bitline hold in the write driver removed. The model's trim on the code step of the run at 229096e judged code 15 passing, 7 failing, 11, 9 and 8 passing and 31 passing, so the code is 8 plus the guard band, 10, as before the hold. The run on transistors at that commit judged every probe as the model did, in both polarities: code 15 passing, 7 failing, 11, 9 and 8 passing and 31 passing, and it ended with trim_done, code 10 and no trim_fail on the core's pins after 2,184 cycles (109.29 us). It took 10,423 s of CPU (4.75 s a cycle, 2,189 cycles) on one thread, with vwl 1.4747 V at the first edge and 1.467 V at code 10 after the last probe. The commit after it lengthened the sense-enable chain, which moves sae by about 0.3 ns and leaves the writes alone, and reads at tt keep a sense margin of 35 sigma, so the run was not restarted for it.

### Failures met

**The RTL was not loaded.** With `sim_args=["whole_trim"]` d_cosim printed "Unable to open input file" and a count mismatch of its ports (19 and 30 against 0), and the run went on with every trim output low. The model now names the compiled file with its extension, and the bench fails on either message. `tests/test_whole_trim.py` runs the wrapper under d_cosim with ideal drivers and checks the first presets, the first probe's code and the first weak write on the core's pins, and a whole trim whose reads are all low, which must end in trim_fail with code 31 after 2,184 cycles.

**The operating point held code 0.** The operating point sees every XSPICE digital output low, because Icarus only runs from the first time step, so the core would have started at code 0 while the trim held 31. The code now leaves the wrapper inverted and reaches the core through an inverter, so the reset state is all low and the operating point gives code 31. vwl at the first edge was then 1.4747 V, where the code step gives 1.4715 V for code 31 under word-line pulses.

**ngspice lowered trtol.** A deck with XSPICE devices runs at trtol 1 unless `xtrtol` is set, so the deck sets it to the default 7 to control the core's steps as the function deck does. The first short run, at trtol 1, was stopped before it ended, so its time was not measured.

**The progress lines were held back.** The wrapper prints each probe's outcome as the trim judges it, but Icarus's output to a file is buffered, so the long run started at c3ea611 shows them only when it ends. The wrapper flushes them since commit a862000.

## CI time

The full run at commit adfba3e took 28 minutes on eight cores: signoff ran the five function corners first, for 13 minutes, and power at tt was the last bench to end, 15 minutes after the rest had started. Two step limits were then raised, each after a comparison with the old deck. The function deck at ss with a 2 ns limit read every bit and gave the same droop (8.861 mV) as with 1 ns, in 552 s of CPU against 635 s. The power deck at tt with a 5 ns limit gave 72.62 uA against 72.99 uA (0.5% lower), in 755 s against 1,018 s. `.ci/run` also starts the two configurations side by side, because the function stage leaves three cores idle. The first three runs of `.ci/run` in a fresh clone took 24.6, 33.7 and 28.3 minutes (commits 5297027, 374a28d and 2e5bfb9). Their folders show the schedule: signoff starts the five function corners, the read at ss and the margins samples at once, and standby and power only when the last of the 100 samples has ended, 12 to 15 minutes in, so the 10 to 18 minutes of standby at ff end the run. Listing standby and power first among the benches (2e5bfb9) left that schedule as it was. These are three recorded attempts at the 30 minutes, which stay open as ci_time in `signoff/pending`; a sampled code step within its 20 s would start standby and power about 3 minutes sooner.

The model bench, the flow bench and the model fault sense_chain_short were then added. `.ci/run` in a fresh clone at commit bd704e0 passed, with SIGNOFF PASS on both configurations, in 32.6 minutes on eight cores (163.8 CPU-minutes of sign-off), while one other simulation ran beside it. signoff's spec stage took 1,518 s and its faults stage 393 s, most of which is the access bench at five corners that sense_chain_short reruns, since its row sense_margin is held at every corner. A cheaper initial solution for the whole-macro decks was tried by hand. The transient's initial solution of passive_guard with the cells' .ic lines goes into dynamic gmin stepping and takes about 210 s at tt, where a plain operating point converges in 6 s but leaves every cell metastable. Node sets for every node but the cells, taken from that plain operating point, did not keep the initial solution out of gmin stepping, so the decks were left as they are and ci_time stays open. `.ci/run` at commit 0f50c7d, the same benches with only notes and one refactor of the model bench changed, then took 27.3 minutes (130.7 CPU-minutes, spec stage 1,255 s, faults 343 s), with the whole-macro trim running beside it.

With the transient code step and the bitline hold, `.ci/run` in a fresh clone at commit e16d9e9 passed, with SIGNOFF PASS on both configurations and 205 tests, in 35.2 minutes (138.7 CPU-minutes of sign-off, spec stage 1,784 s, faults 286 s), while the retention sweep took three cores for its first 22 minutes and the whole-macro trim and a model run took two more. At commit d80c97e, with only the whole-macro trim beside it, `.ci/run` passed the same way in 28.2 minutes (134.0 CPU-minutes of sign-off, spec stage 1,361 s, faults 292 s). At commit eadf7b1, with nothing beside it, it passed in 25.5 minutes (132.3 CPU-minutes of sign-off).

### Sign-off CPU against commit 7829837

The sign-off's CPU was then to fall to at most 60% of that of commit 7829837, measured on one machine, with `.ci/run` within 30 minutes. Both runs in the first table are `.ci/run` in a fresh clone with an empty HOME on the same eight-core machine on 2026-12-26, one after the other, with nothing else running. An earlier measurement of 7829837 on the same day, 181 CPU-minutes and 40.9 minutes, had other simulations beside it and is not compared.

| commit | `.ci/run` (min) | passive_guard sign-off (CPU-s) | spec stage (s) | faults stage (s) | sram_array (CPU-s) |
|---|---|---|---|---|---|
| 7829837, before | 22.1 | 6,955 | 1,028 | 247 | 129 |
| 5f7e4e0, attempt 1 | 15.0 | 5,648 (81%) | 802 | 58 | 106 |
| bf12fbc, the same benches | 16.2 | 5,600 (81%) | 835 | 86 | 189 |
| 4cb3d12, the same benches | 14.5 | 5,503 (79%) | 780 | 56 | 115 |

The run at bf12fbc, in which only the input timing bench (outside CI), the plots target and the notes had changed, gave every figure of values.csv and of the datasheet to the last printed digit as at 5f7e4e0, with 281 tests, and so did the run at 4cb3d12, whose only change to a bench was where margins reads the top code. 60% of 6,955 CPU-seconds is 4,173. Each job's time, from its folder (command file to log), summed by bench; eight jobs ran at once, so a job's time is close to its CPU:

| bench | jobs | 7829837 (s) | 5f7e4e0 (s) | what changed |
|---|---|---|---|---|
| margins samples | 100 | 2,424 | 2,394 | two pairs a threshold deck, a 5 us code-step run, no special-device cards in leaf decks; the kit's nrd and nrs |
| function | 5 | 1,988 | 1,494 | transient from the solved circuit with the written cells laid over it, device bypass |
| model | 5 | 659 | 587 | the same start in the front, column and retention decks |
| access | 5 | 467 | 418 | device bypass |
| power | 1 | 457 | 302 | the same start as function |
| standby | 1 | 427 | 254 | the same start as function |
| fault sense_chain_short | 5, then 1 | 419 | 56 | the fault reruns sense_margin at ss alone |
| flow | 1 | 142 | 138 | |
| nominal margins, loop, startup, logic, other faults | 22 | 114 | 117 | |

The sampled code step took 22.7 s of CPU on average at 7829837 and 22.4 s at 5f7e4e0 (18.4 to 26.9 s): two pairs a deck and the shorter run took about what the kit's nrd and nrs added, which is 12% of a threshold deck (one sample's deck run by hand, 15.2 s with them and 13.4 s without). In attempt 1 the 100 samples ended 513 s into the sign-off, standby and power started then and ended at 752 and 802 s, and the faults took 58 s, so `.ci/run` is well within its 30 minutes on this machine. A run of 7829837 on another machine took 64.8 minutes, so the same tree may take about 44 minutes there.

Attempt 2 ran the function deck of attempt 1 at tt by hand with gear integration: 6,918 time points and 319 s against 4,217 and 218 s with the trapezoidal rule, so it was not adopted. Attempt 3 raised the function deck's step limit from 2 to 5 ns, by hand on the decks of attempt 1 at tt and ss, run side by side: 3,842 and 3,664 time points against 4,217 and 3,972, every sampled output within 50 mV of the 2 ns run and the droop within 0.05 mV, but 185 s against 190 s at tt and 182 s against 183 s at ss, so it was not adopted either.

Where the rest goes. A function deck spends about 190 s of its corner's 300 s in the whole-macro transient: 21,765 Newton iterations over 4,217 time points, 64% of it in evaluating the 1,755 kit MOSFETs, 1,536 of them the array's (rusage of the tt deck). A sampled code step spends about 12 s in the 166 transients of its 128 threshold decks (100 time points and 70 ms each) and 3 s in their loads, and about 7 s in the regulator's two runs. The sense-amplifier offset decks take about 45 s of each function and access job and 15 s of each model job (39 or 13 decks of about 0.9 s, a third of it loading). Loading the offset decks once a measurement would save about 140 s in all. The 60% are therefore open as signoff_cpu in `signoff/pending`, with these three attempts, and codestep_cpu stays open with its fifth.

### With every analog block drawn

The array, the sense amplifiers, the write drivers and the regulator were then simulated from their drawings in every bench that names them, and four configurations of kind analog joined the one of the array. `.ci/run` in a fresh clone with an empty HOME at commit a35091e, on the same eight-core machine with nothing else running, took 32.8 minutes and ended with passive_guard at SIGNOFF FAIL (code_room at fs and the fault sense_chain_short, both now on the pending list), the five drawn blocks' configurations at SIGNOFF PASS, and 316 tests passed.

| configuration | CPU (s) | wall (s) |
|---|---|---|
| passive_guard | 11,541 | 1,923 |
| sram_column | 597 | 409 |
| write_driver | 515 | 295 |
| sense_amp | 297 | 187 |
| sram_array | 208 | 219 |
| wl_regulator | 72 | 58 |

After those two went on the pending list and the fault sense_chain_half was added, `.ci/run` at commit 6e1bd8d passed in 31.5 minutes, with passive_guard at SIGNOFF OPEN (11,196 CPU-seconds, 1,838 s wall), the other five at SIGNOFF PASS (1,409 CPU-seconds together) and every figure of values.csv as at a35091e. passive_guard's CPU doubled from 5,503 s at 4cb3d12, and the CI time is over its 30 minutes (ci_time). Its spec stage took 1,701 s and its faults stage 221 s. The sampled code step took 49 s of CPU on average, against 22.4 s, in fs sample 2 about 10 s for the regulator's vwl sweep, 3 s for its code steps and 31 s for the threshold decks (file times of its folder). Every threshold deck holds eight write drivers, each now with the 43 units of its divider, every unit a kit subcircuit of two voltage-dependent resistors, where the driver had two resistors before, and the regulator carries its extracted wiring. Each function job took about 495 s of CPU against 300 s, with 32 offset copies on the sae gates against 24 on an ideal edge and the drawn blocks in the transient. No attempt at the CPU rows was made with the blocks drawn, so signoff_cpu, codestep_cpu and ci_time stay open with the attempts recorded above.

### code_room at fs

In the same run fs sample 2 trimmed to code 29, two codes below the top of the window, where the project's row holds at least three. The 20 fs dies trimmed to codes 23 to 29, against 23 to 28 on the schematic write driver and regulator at commit 5f7e4e0, and every other die of the run kept 3 codes or more. Two runs by hand then separated the blocks, each `signoff sim CONFIG margins --corner fs --samples 20 -j 4` on the tree of commit 1b968fb with a copy of passive_guard.toml that left one block's layout key out. With the write driver on its schematic and the regulator drawn, the fs dies trimmed to codes 23 to 29 (least room 2), and with the regulator on its schematic and the write driver drawn to codes 24 to 27 (least room 4). The drawn regulator gives a slightly higher staircase (code 24 at 1.4063 V against 1.3975 V, code 29 at 1.4843 V against 1.4754 V in sample 2), which alone would lower the codes, yet sample 2 trimmed to code 29 with it and to code 25 without it. The leaf decks keep only the model cards whose bins hold a size that the netlists use (see Fewer model cards moved the draws above), and the regulator's drawn fingers bring other bins into them, so the cells of every sample are drawn afresh. The miss at fs is therefore a redraw of the fixed-seed dies, whose highest fs code moves by one or two either way between draws, and not a shift of the code by the drawing.

Attempt 1 at code_room, on a copy of the tree of commit 1429162, not adopted: the ladder's fixed string cut from 6 units to 5, which moves the window by one unit toward smaller underdrive (code 31 at 75 mV of nominal underdrive instead of 90 mV). In the schematic RLAD[1:6] became RLAD[1:5] from vdd to ladder[6]; in the drawing the first ladder unit (unit 51 of the row) is tied to vdd at both ends by one more descent, so LVS drops it as a shorted dummy and the row keeps its order and its end dummies; `regulator.FIXED_UNITS` became 5. `signoff run signoff/wl_regulator.toml --only drc,lvs` passed, and `signoff sim signoff/passive_guard.toml margins --corner fs,ss --samples 20 -j 8` gave fs codes 22 to 28 (least room 3, sample 2 at code 28, nominal code 15) and ss codes 17 to 23 (nominal code 10), with the same nominal vwl within 0.6 mV, writability at ss 278.96 mV against 278.93 mV, and the read SNM means at fs and ss 324.1 and 328.0 mV. The row was met there. It was not adopted, because the tests that hold the ladder's constants and the regulator's redraw (test_regulator, test_schematics, test_topcodes) name six fixed units and needed more changes than were left time for a `.ci/run` after them; adopting it means those tests, the top-codes table and the notes of the regulator, and a full run. The window was moved before by taking fixed units out of the ladder (design notes, regulator), which would now change the drawn ladder as well. The row is open in `signoff/pending`.

## Crossings of the ranges

Each block's shortest bench was run once, outside CI, at the four crossings of the specification's ranges in `benches/crossings.toml`, by `make crossings` on the tree of commit d80c97e, with the bitline hold and the longer sense chain (nominal cells, no mismatch samples; the first run, at commit 5737c67, met every row too). The regulator is held by loop and startup, the cell and the trim by margins, and the read path (decoder, word-line drivers, timing, sense amplifier, precharge and the extracted array) by access. The function, standby and power benches of the whole macro were not run there.

| crossing | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_high_supply | ss | 1.98 | 0 | high |
| ff_low_supply | ff | 1.62 | 70 | low |
| ff_passives_high | ff | 1.98 | 70 | high |
| ss_passives_low | ss | 1.62 | 0 | low |

| crossing | phase margin (deg) | start-up, code 31 (us) | step 31 to 0 (us) | code | read SNM (mV) | writability (mV) | clock to q (ns) | sense margin (sigma) | cell dip (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_high_supply | 63.2 | 4.72 | 1.95 | 14 | 426.9 | 532.1 | 3.12 | 59.0 | 65.4 |
| ff_low_supply | 58.4 | 2.53 | 1.39 | 6 | 360.1 | 294.3 | 3.62 | 13.3 | 41.6 |
| ff_passives_high | 60.1 | 3.71 | 2.28 | 6 | 336.6 | 562.4 | 2.53 | 75.0 | 57.8 |
| ss_passives_low | 61.4 | 3.70 | 1.19 | 14 | 406.9 | 279.0 | 5.47 | 7.0 | 40.8 |

Every row that these benches carry is met at every crossing: the lowest phase margin is 58.4 deg (at least 45), the slowest start-up 4.72 us (at most 10), the lowest writability 279.0 mV (at least 250), the slowest read 5.47 ns (at most 8) and the lowest sense margin 7.0 sigma (at least 6). The slowest code step, 2.28 us with ff transistors and high resistors and capacitors, stays inside the 64-cycle (3.2 us) settle count. ss_passives_low is within 0.03 ns of ss itself, because the array is extracted with fixed capacitors and the sc_hd cells carry no resistor or capacitor models. No block stopped working, so no crossing is kept as a project row. The run took 489 s of CPU and 137 s on four cores, beside the whole-macro trim.

## Retention against temperature

The retention current of the whole macro was measured once, outside CI, at 0, 25, 50 and 70 C at tt, 1.8 V and at ff, 1.98 V (low resistors and capacitors, as the ff corner), with the corners of `benches/retention.toml`. Its bench, retention, is the standby deck with each block of passive_guard_core on a supply of its own (`python3 -m pgmeasure.standby --by-block`). `make retention-sweep` on the tree of commit d3b588c, with the array, the sense amplifiers, the write drivers and the regulator extracted, ran

    signoff sim benches/retention.toml retention --corner tt_0c,tt,tt_50c,tt_70c,ff_0c,ff_25c,ff_50c,ff -j 3 --samples 0 --out build/signoff/retention

| temp (C) | tt, 1.8 V (nA) | ff, 1.98 V (nA) |
|---|---|---|
| 0 | 9.73 | 19.94 |
| 25 | 12.10 | 29.91 |
| 50 | 18.80 | 42.25 |
| 70 | 29.04 | 61.76 |

Every run read its 48 bits back without error after retention. The datasheet gives the share of each block at 0 and 70 C. The write drivers carry most of the rise with temperature, 0.81 to 18.83 nA at tt and 7.22 to 27.43 nA at ff, and the array 2.54 to 2.90 nA at tt. In retention the bitlines float with precharge off, and each driver's bitline-hold PMOS, off with its gate at vdd, leaks into its bitline. A lone driver, run by hand at ff and 70 C from the run's header, drew 0.08 nA with its bitlines at 1.98 V, 3.5 nA at 1.5 V and 16.2 nA at 0.9 V, the extracted driver and its schematic within 0.1% of each other, so the share follows how far the floating bitlines sink in the 10 us. The total still falls by 2.3 to 5.5% from the first to the second microsecond of the window at these four points, so the figures are a few percent above the settled current.

The sweep before the column circuits and the regulator were drawn (commit 5f7e4e0, standby bench, schematic sense amplifier, write driver and regulator) gave 9.92, 11.70, 13.97 and 15.31 nA at tt and 16.03, 17.68, 21.37 and 36.80 nA at ff. The sweep took 13 minutes on three cores, beside other simulations, and its CPU time was not recorded. The CI standby row (ff, 70 C) measures the same deck without the block supplies.

## Datasheet curves

`make plots` draws the datasheet's curves into doc/plots from the folder of a full run (RUN, by default build/signoff/passive_guard) and the two sweeps beside it. It runs `benches/vwl_vs_vdd.py RUN/spec/loop/tt --every-code build/signoff/vwl_sweep` (all 32 codes at 1.62 and 1.98 V, 11 CPU-seconds), then `doc/plots/plot_main_curves.py`, which reads every input before it draws and stops on a missing file or a line that it cannot read, and then `doc/plots/plot_layout.py`. The retention sweep is not rerun, so `make retention-sweep` must come first after a change to the macro. Each PNG names its source folder in its own metadata, and the script prints each one's corner and figures.

| file | shows | source |
|---|---|---|
| read_butterfly.png | aged read butterfly of the nominal cell at the corner of the lowest mean read SNM, at its trimmed code | RUN/spec/margins/CORNER, spec/values.csv |
| read_cycle.png | clk, word line 15, sae, dout, bl and blb of the measured read at ss, in the column whose output falls last | RUN/spec/access/ss/access.dat |
| vwl_codes.png | vwl against code under 20 MHz word-line pulses at 1.62 and 1.98 V, tt, 25 C | build/signoff/vwl_sweep/vwl_codes.csv |
| retention_current.png | retention current against temperature at tt and ff | build/signoff/retention/spec/retention |
| trim_tt.png | the code step of mismatch sample 1 at tt, with the weak-write threshold of each cell | RUN/spec/margins/tt_sample_1 |
| array_layout.png, sense_amp_layout.png, write_driver_layout.png, sram_column_layout.png, wl_regulator_layout.png | each drawn block, drawing layers only (and the capacitor outlines) | build/layout/CELL.gds |

The committed PNGs come from the sign-off of passive_guard in `.ci/run` at commit 6e1bd8d (`make plots RUN=` its folder), the retention sweep above at d3b588c, and the layouts as built at commit 1b968fb. The worst corner for read stability there is ff (mean 252.3 mV, the nominal cell 321.4 mV at code 4), the slowest column at ss is column 14 (6.25 ns), and the underdrive changes by at most 3.0 mV from 1.62 to 1.98 V over all codes. The code step's plot shows only the worst weak-write level of the sample, because in a sampled step the other cells' levels are bounds. `make plots` installs matplotlib, which only the plots import.
