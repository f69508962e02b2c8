# Integration and benches

These are the failures met while putting the macro together and making its benches run in CI time, each with its cause and fix. The block notes (bitcell, regulator, sense amplifier and timing) hold the failures met inside the blocks.

## Design failures met

**Whole-macro decks took minutes to load.** A deck of 1,500 kit MOSFETs took 40 s and 1.6 GB before the first timepoint, and the whole macro several minutes and gigabytes. Each sky130 MOSFET is a subcircuit that holds its binned model cards, and ngspice copies every card into every instance and finds models by a linear search. The fix is `pgmeasure/kit.py`, which moves the cards out to global scope at run time, one set for each value of the only instance parameter that they read (swx_nrds). Mismatch stays on the instance line, so each device still gets its own draw. `tests/test_kit.py` compares drain currents against the kit's own subcircuits and checks the spread of 40 mismatched twins.

**Node sets slowed the code step's sweep.** Presetting 512 cells with `.nodeset` made every ngspice iteration of the sweep about 9 s. The cells are now preset by a first operating point with the idle bitline pulled to ground and the word line at vdd, and the sweep starts from that solution.

**One deck of 256 pairs took minutes.** The weak-write threshold sweep of 256 cell pairs ran more than 3.5 CPU-minutes a sample. Every cell that flips at a sweep point sends ngspice into gmin stepping over the whole circuit, so the cost grows with the square of the copies (8 pairs took 2.3 s, 32 pairs 167 s). The copies now run four pairs to a deck. The sweep also steps through the 32 code levels and one below, instead of every 5 mV, since a cell written between two codes passes from the upper one. A sample's code step fell to 45 s of CPU, which is still above the 20 s budget (listed in `signoff/pending`).

**All threshold decks drew the same cells.** Split into decks, every deck took the sample's seed, so 128 decks of two pairs held only two distinct pairs, and the code came out 14 where 256 distinct pairs give 27 (tt, sample 1 of the margins bench, run by hand). Each deck now takes a seed of its own, derived from the sample's seed and the deck's number, and `tests/test_codestep.py` checks that no two of them meet.

**A cell flipped at the first sweep point read as never written.** The crossing search looked only for a crossing between points, so a cell already written at the lowest level was taken as one that no code writes. The search now returns the first level for such a cell.

**The last weak write of a row sequence was strong.** The trim lowers test_weak with the last access of a probe, and the write driver took it straight from the pin while the data and address were flopped, so the last row was written with the normal driver. test_weak now passes through a flop in passive_guard_core beside the data that it goes with.

**Figures were not read.** The first benches printed `bench.name = value`, and signoff reads `name = value` under the bench's own name. `pgmeasure.spice.emit` prints the bare name.

**A missing kit made tests skip.** Two kit tests and the code-step aging test were marked to skip without the kit or the netlisted cells, so a broken build would have passed. They now fail, and `make test` builds the cells first.
