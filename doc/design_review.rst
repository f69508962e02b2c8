Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and
each fault below was worked through by hand on a concrete case before the
plan was fixed. A second reading of the fixed plan found five more cases
(S1 to S5). The change that made the write driver hold the idle bitline and
the code step judge each cell by a transient was read the same way (W0 to
W5). The macro with every locked row met and its array drawn was then read
against the plan's next steps, and the findings that this work addresses
are E1 to E7 and E11. Each row gives the failing case, its severity, the fix, and the
test or run that covers it. Where a covering run is not yet in place the row
says so, and the open item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Each search step wrote the inverse of the last pattern, so a cell that
       failed at one step already held the next step's data and passed
       untested. One weak cell needing code 26, with the rest below 12, ended
       the search at 21.
     - blocks writability
     - Every probe presets the complement with the normal driver at code 31,
       writes the pattern through the weak driver at the candidate code and
       reads it back, for both polarities. The real-number model stores each cell.
     - logic bench cases ``one_weak_cell``, ``array_holds_first_pattern`` and
       ``array_holds_second_pattern``
   * - R2
     - Five probes resolve 32 outcomes, and "no code passes" is a 33rd, so
       the search ended on an untested 31 and never flagged a failure. A guard
       band past 31 saturated silently.
     - blocks writability
     - A sixth probe tests code 31. ``trim_fail`` rises when nothing passes
       or when the guard band would pass 31, and the code stays at 31.
     - logic bench cases ``no_code_passes``, ``only_code_31_passes``,
       ``every_code_passes``, ``guard_saturates``, ``guard_reaches_31``
   * - R3
     - An absolute word-line level made the pull-up strength at the write
       trip point grow 1.5 to 2.8 times from 1.62 to 1.98 V, so the guard
       band needed 15 to 45 codes.
     - likely miss of read SNM and writability
     - The regulator holds the underdrive, vdd - vwl = vref R(code)/Rref, with
       the ladder current set by a servo on Rref.
     - margins at sf and fs; recorded run of vwl against vdd at codes 0, 15
       and 31 at tt (underdrive moves at most 5 mV, doc/notes/regulator.md)
   * - R4
     - A separate pass device behind a Miller amplifier put two low poles in
       the loop, about -25 degrees of margin.
     - blocks regulator_phase_margin
     - The pass device is the amplifier's second stage, with Cc and a nulling
       resistor from vwl, so the reservoir sets the second pole. A bleeder of
       about 8 uA (7.6 uA in the redrawn regulator) sets the idle
       transconductance.
     - loop bench at every corner, idle and full load, codes 0 and 31
   * - R5
     - Thresholds taken at the corner's supply, temperature and aging build
       those terms into the code, so the guard band is never tested.
     - likely miss of writability
     - The code step runs at the corner's process, 1.62 V, 25 C and no aging.
       Only the measuring decks apply the corner and the shifts.
     - ``tests/test_codestep.py`` checks that the code step does not read
       the aging parameters; margins prints ``code`` and ``trim_vdd_v``
   * - R6
     - A trim over 16 cells sees about 1.8 sigma of spread, the array of 256
       about 2.8 sigma, so the code came out 2 to 3 steps low.
     - likely miss of read SNM
     - The code step sweeps 256 one-cell copies in each direction, each with
       its own mismatch draw in a sampled run. The copies run four pairs to a
       deck, each deck with its own seed, solved at each of the 32 code levels
       from the unwritten state.
     - margins samples; the whole-macro trim on transistors is not yet run
       (pending)
   * - R7
     - Without ``rst_n`` the trim's outputs were unknown after power-up, and
       without code ports the trimmed code was lost at every power cycle.
     - blocks logic_reset
     - Ports ``rst_n``, ``code_in``, ``code_load`` and ``code_out``. Reset
       turns test mode off and loads code 31.
     - logic_reset in Icarus; logic bench ``code_load_restores``,
       ``reset_mid_search_outputs``, ``rerun_after_reset``
   * - R8
     - After a code step toward deeper underdrive vwl fell about 12 mV a
       cycle, and the rows written next saw a level above the code under
       test. An access during wake-up saw a half-risen vwl.
     - likely miss of writability on silicon
     - Bleeder, a settle count after every code change, and a wake-up time
       bounded by the start-up bench.
     - startup bench (settle and code steps in both directions); logic bench
       ``slow_word_line_fall``
   * - R9
     - One access takes about 53 fC from vwl, which drooped a 5 pF reservoir
       by more than half a code step.
     - likely miss of function and writability
     - 12.8 pF reservoir, and vwl(code) taken under 20 MHz word-line pulses.
     - function prints ``vwl_droop_mv``; loop rerun with the final reservoir
   * - R10
     - The trim's cells leak about 170 nA at ff, 70 C and draw current on the
       clock, but standby and power held only the core.
     - blocks standby and active_current as measured
     - ``passive_guard`` holds the trim's sc_hd netlist, its clock is gated
       outside test mode, and the standby and power benches run it.
     - standby and power benches on ``passive_guard``; logic bench
       ``clock_gated_when_idle``
   * - R11
     - A macro of about 3,100 MOSFETs at 31 ms a timepoint made the function
       bench 11 to 19 CPU-minutes a corner, and a 10 ps step without tmax
       took gigabytes.
     - likely miss of CI time
     - Coarse tstep with tmax of 1 ns (10 ns in standby), a written initial
       state, only measured nodes saved, the KLU solver in the whole-macro
       decks, a short code
       step (still 23 to 34 s of CPU in a sampled run against 20 s,
       pending). The kit's binned model cards are
       also moved out of their subcircuits at run time, because ngspice
       copies them into every instance and expanded the whole macro in
       minutes and gigabytes.
     - CPU time and peak memory of each bench in the README's run table
   * - S1
     - Each probe waited once and then changed the code twice (to 31 for the
       preset, back to the candidate), so with 11 cycles of fall most rows of
       a weak write saw vwl too high and a weak cell passed falsely.
     - likely miss of writability on silicon
     - The settle count restarts after every code change, including 31 to
       candidate and back, and is 64 cycles against the slowest simulated
       full-range fall (1.95 us at ss). The real-number model slews vwl at the
       simulated rate.
     - logic bench ``slow_word_line_fall``, which fails with a settle count
       of one cycle; planted fault ``settle_skipped``
   * - S2
     - No bench measured the sense amplifier's offset, so an early
       sense-enable could leave 1.5 sigma of margin while every row passed.
     - likely miss of function on silicon
     - The access bench measures the offset sigma in a fixed-seed mismatch
       run, skews the latch by its mean plus 6 sigma against the data and
       reads the weakest aged cell.
     - access bench (``offset_sigma_mv``, ``sae_dv_mv``); the function bench
       skews every latch by its offset target against the data
   * - S3
     - Margins applied an assumed word-line level instead of the regulator's
       level at the corner's supply and temperature.
     - likely miss of read SNM
     - The margins bench simulates the regulator at the selected code under
       word-line load at the corner's supply and temperature, and applies
       that vwl to the cell.
     - margins bench (``vwl_v``)
   * - S4
     - After ``rst_n`` or ``code_load`` the next accesses could use a level
       far from the loaded code.
     - likely miss of read margin in the field
     - The reset code is 31. No access is allowed until the code-step wait of
       the datasheet has passed after ``rst_n``, ``code_load`` or the fall of
       ``ret``.
     - startup bench ``code_step_down_us`` and ``code_step_up_us``; power
       and standby load the code and wait the datasheet's 64 cycles before
       accessing
   * - S5
     - The servo amplifier that sets vref across Rref had no stability check.
     - blocks regulator_phase_margin as stated
     - The loop bench also opens the servo loop with its real mirror load and
       reports the lower margin.
     - loop bench (``pm_servo_deg``)

Review of the first circuit
---------------------------

A review of the landed circuit found six faults (D1 to D6), each with a failing
case from a run. The read path was then replanned, and its plan alone was read
by one reviewer who had only the requirements and that plan. A record of a
review of the plan before it was built was not kept, so the findings P1 to P8
below come from a reading of the plan as built, made before the extracted
column was simulated. Each row gives the case, its severity, the fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - In the 20-sample run the weakest of 256 cells at fs needed code 28 or
       more, so code plus the 4-code guard band passed 31 and trim_fail rose
       on 19 of 20 dies (1 of 20 at ss).
     - blocks production at fs and ss
     - The ladder's fixed units were cut from 13 to 9, so code 31 is an
       underdrive of 0.145 V, and the guard band was derived from the aged
       writability as 2 codes (design notes, bitcell, guard band).
     - project row ``trim_yield`` on the margins samples at every corner,
       with ``margins.code`` beside it; logic bench ``guard_saturates``
   * - D2
     - The bitline difference at sae was 1.44 to 1.92 V, over 300 sigma of
       the offset, and read access was 6.07 ns at ss.
     - likely miss of the design intent
     - The sense-enable chain is the shortest tried that meets a joint
       six-sigma budget of the latch's offset and the weakest aged cell's
       read current at ss (design notes, sense and timing).
     - access prints the difference at sae, the budget and the margin at
       every corner; project row ``sense_margin``; function reads with every
       latch skewed by the target against the data
   * - D3
     - The high bitline fell from 1.80 to 1.05 V under an open word line for
       about 20 ns, and the offset had a mean of 14 to 21 mV.
     - likely miss of function with retimed sae
     - Matched inverters before a NOR output latch, a 1/0.5 input pair, and
       a word line that closes once sae has risen.
     - access prints the kickback, the dip of every read cell's stored-high
       node, and the offset after a read of 0 and after a read of 1
   * - D4
     - The full run took 31 minutes on 8 cores; margins took 1,580 s of CPU
       a corner because each sample's code step took 58 to 80 s.
     - likely CI refusal on a 2-core machine
     - The code step bisects every cell's first written level at once, each
       cell on its own word-line source, in one ngspice run without gmin
       stepping. A sampled step fell from 58 to 80 s to 17 to 26 s of CPU
       (design notes, integration, code step).
     - .ci/run prints the sign-off's CPU time; README run table; pending row
       ``codestep_cpu``, since a sampled step still exceeds 20 s
   * - D5
     - Only the regulator had been run at the crossings of the ranges.
     - open item of the specification
     - Each block's shortest bench was run at the four crossings
       (``make crossings``).
     - the crossings section of the design notes (integration)
   * - D6
     - Read access stood on a schematic column with estimated loads.
     - open row
     - The array with its precharge is drawn in Magic and the access bench
       reads the extracted array.
     - ``signoff/sram_array.toml`` (DRC, LVS, ``precharge_restore``);
       read_access on the extracted array at ss; planted layout fault
       ``bitline_via_wrong_edge``
   * - P1
     - A read after a write: wen started with the clock while we_q still
       held the write, so the write drivers could pull a bitline of the read
       after precharge had let go.
     - likely miss of function on silicon
     - wen starts with clk_late, after the flops have settled.
     - access writes before its measured read and fails when wen rises
       above 0.1 vdd in the read
   * - P2
     - ret reaches the enable unflopped, and sae was armed without the
       enable, so ret rising in a read could still fire sae on bitlines
       being equalized.
     - likely corruption of dout on entry into retention
     - sae is armed only while the access is enabled, and the datasheet asks
       that ret change only with cen low over the edges around it.
     - not simulated across a ret edge; datasheet timing of ret
   * - P3
     - The weakest cell had no mismatch, and the critical column was not
       named.
     - unproven sense budget
     - The access bench ages every far cell and gives each column a point of
       a joint six-sigma budget of cell current and offset. The cell's read
       current sigma comes from a fixed-seed run of 100 aged cells. Column
       15's bitline carries as much wiring as any inner column, and the
       extraction has no resistance, so no column is farther than another.
     - access ``sense_margin_sigmas`` and project row ``sense_margin`` at
       every corner
   * - P4
     - The chain was sized at ss alone.
     - unproven at the other corners
     - The budget is printed and held at every corner and at the crossings.
     - project row ``sense_margin`` at every corner; access at the crossings
   * - P5
     - The offset run measured a history that cannot matter, and left out
       the aging of the latch by ten years of reads of the same data, and
       loaded each input with 40 fF where the bitline has about 18 fF.
     - sense target possibly too small
     - A third offset run ages the devices that sae holds on after a read of
       0 by the full static shifts, and the drift (-50 mV at ss, -65 mV at
       tt) joins the target whole. The inputs sit on 15 fF. The two
       histories stay in, as measured evidence that the output latch no
       longer loads the StrongARM. A copy outside the bisection bracket
       already fails the bench. The function bench's injected skew is a
       threshold shift of the bl input device, the same kind of source as
       the aging shifts of the cell, so it moves the flip point by the same
       amount at every corner.
     - access ``latch_drift_mv``; function prints the drift and the target
   * - P6
     - Kickback reaches the read cell while its word line is still open after
       sae, and the dip of its stored-high node had no check.
     - unproven read disturb
     - The word line still closes after sae, because the budget needs the
       development up to sae. The dip of every far cell is printed at every
       corner, and every cell of the far row is the aged cell.
     - access ``cell_dip_mv`` and ``kickback_mv`` at every corner; access
       fails when a read cell no longer holds its data at the end of the run
   * - P7
     - The state of the word lines and of dout in retention and at power-up
       was not stated.
     - unproven retention
     - standby prints the highest word-line level over the retention window,
       and reads the data back after it. The datasheet states dout as
       undefined until the first read.
     - standby ``word_line_retention_mv``, ``errors`` and ``supply_na``
   * - P8
     - Both inputs of the output latch could be set at once during a slow
       decision, so dout could glitch.
     - unproven output
     - The bench checks it in every column.
     - access fails when the two inverter outputs of any column are both
       above half vdd
   * - W0
     - A weak write left the other bitline floating from its precharge. At
       the trim's word-line levels the selected cell discharged it within
       1 ns, which clamped the cell's low node, so the weak write became a
       race. The trim on transistors failed codes 11 and 13 that the static
       code step passed, and a nominal tt cell wrote six codes above its
       static threshold.
     - likely miss of rows 3 and 4 on silicon
     - The write driver holds the other bitline at vdd through two PMOS in
       series (wen_n and that side's data gate). The code step judges each
       cell by one transient weak write of a high phase.
     - ``make whole-trim``; code step tests of the transient deck
   * - W1
     - With the hold stack's data-gated device at the bitline, that device is
       on in a read and its inner node loads the bitline (4.4 fF against
       0.7 fF at ss near vdd). The read at ss failed in four columns.
     - blocks row 2
     - The device gated by wen_n sits at the bitline, so a read sees one off
       drain.
     - access at every corner
   * - W2
     - Two W 1 PMOS in series could not carry the cell's current at fs: the
       held bitline sat 0.34 to 0.39 V below vdd at the weak-write level, and
       one fs die's weakest cell needed code 30, so the guard band passed 31
       and the trim failed.
     - blocks trim_yield
     - W 2 for both devices; that cell then writes at code 29.
     - margins at fs, 20 samples
   * - W3
     - Keeping only the model cards of the used bins re-draws every
       fixed-seed mismatch set. On the new draws the cell's current sigma at
       ss rose by about 10% and the sense margin fell below 6 sigma with the
       old chain.
     - blocks row 2 and sense_margin
     - The redraw is kept, with a test that the spread of the used-bin cards
       matches the kit's. The chain gained delay so that the margin at ss
       survives a redraw.
     - kit tests; access at ss
   * - W4
     - In a sampled code step most cells are closed at the running worst
       level, so their stored levels are bounds, while a plot and the
       datasheet called them every cell's threshold.
     - minor
     - The plot shows only the worst level, and the notes say which levels
       are exact.
     - ``make plots``
   * - W5
     - The model measured the bitline's capacitance over a 2 V fall that
       missed the swing of a read near vdd, where the hold's junction adds
       most.
     - minor
     - The pull current is cut so the fall spans about 0.3 V below vdd.
     - model bench at every corner
   * - E1
     - The 20 sampled fs dies trimmed to codes 24 to 31, so a die one code
       weaker than the highest would raise trim_fail. A larger step only
       deepens code 31.
     - yield at fs
     - The ladder's fixed offset is 6 units instead of 9, which moves the
       window three codes toward smaller underdrive (code 31 about 100 mV at
       1.62 V). The error-amplifier pair became nfet_01v8 and the segment
       switches pfet_01v8, so that the top codes keep their step.
     - margins row code_room (at least 3 codes over the 20 samples, every
       corner); ``make trim-dies`` (100 dies at fs and ss, no trim_fail);
       ``make top-codes``
   * - E2
     - With code 31 at about 100 mV of underdrive, a read after rst_n and before
       code_load runs on an aged cell with little read margin.
     - data loss in the field
     - After rst_n the trim holds the core's cen low until code_load, or a
       trim that ends without trim_fail, has set a code.
     - logic bench cases read_refused_after_reset,
       read_granted_after_code_load and read_after_code_load_returns_data;
       flow rows
   * - E3
     - The offset decks drove sae from a 60 ps source edge through 200 ohm
       shared by every copy, while in the macro sae rises in 1.03 ns (10 to
       90%) at ss from the timing block's o21a_4 into 16 latches, and a
       StrongARM's offset and kickback depend on how fast its tail turns on.
     - likely miss of the sense margin
     - The offset decks, the latch drift and the sense amplifier's own
       latch bench drive sae as the macro does: the sense chain's last cell
       (clkdlybuf4s50_1) into the o21a_4, each pair into 16 copies of the
       extracted sense amplifier, with 32 copies in two groups for the
       offset. The access bench prints the macro's sae rise beside the
       decks'.
     - deck and rise-time tests in ``tests/test_access.py`` and
       ``tests/test_latch.py``; access at every corner prints sae_rise_ns
       and offset_sae_rise_ns, and sense_margin and sense_margin_corners
       hold on that offset
   * - E4
     - The latch skew, the latch drift and the loop's break found their
       devices by schematic name, which an extracted netlist renumbers and
       splits into fingers.
     - blocks function, access and the loop once drawn
     - Each hook finds the devices of its schematic device by gate and
       channel nets and kind, takes every finger, moves all their gates to
       one node, and fails unless the widths add up to the schematic's.
     - tests on hand-written extraction-shaped sense_amp and wl_regulator
       netlists (fingers, dummies, a missing finger); loop and access at tt
       unchanged
   * - E5
     - All 133 res_high_po units were W 1.00 um, a width the kit does not
       offer, which DRC and LVS do not catch.
     - a regulator that cannot be built
     - Every unit is W 0.69 um at L 13.485 um, the same 6.88 kohm at tt, and
       the regulator is drawn by hand in xschem with its devices in their
       topology.
     - schematic test against the netlist before the redraw; loop and
       startup at every corner
   * - E6
     - CI had no room: ``.ci/run`` at commit 7829837 took 64.8 minutes and
       358 CPU-minutes of sign-off on one machine, and 22.1 minutes and 115.9
       CPU-minutes on the machine of this work, with the sampled code step at
       22.7 s against its 20 s.
     - likely CI refusal
     - Whole-macro decks start from the solved circuit with the written
       cells laid over it instead of a gmin-stepped operating point, device
       bypass in those decks, two cell pairs a threshold deck and a shorter
       code-step run, and the model fault reruns the sense margin at ss
       alone.
     - ``.ci/run`` in a fresh clone at commits 7829837 and 5f7e4e0 on one
       machine: 15.0 minutes and 94.1 CPU-minutes (81%) against 22.1 and
       115.9. The 60% is open as signoff_cpu and the code step as
       codestep_cpu, each with its attempts in the integration notes
   * - E7
     - With the sense amplifier and the write driver drawn as blocks that
       abut the array, no DRC or LVS saw the joins: the array's bottom tap
       row leaves an n-well strip flush with its edge in every column, and a
       bitline pin a track off at a join is invisible to each block's own LVS.
     - likely DRC errors and a miswired column on silicon
     - ``layout/sram_column.tcl`` assembles the array, the sense amplifiers
       and the write drivers from their drawings into ``sram_column``, whose
       configuration runs DRC and LVS on the assembly and repeats the
       precharge restore with the drawn column circuits. The whole-macro
       benches simulate the parts.
     - ``signoff/sram_column.toml``: DRC clean, LVS matched and
       column_restore met in ``.ci/run``
   * - E11
     - Every leaf device set nrd=0 and nrs=0, so the schematic cells lacked
       the source and drain resistance that the extracted array carries, and
       the aged read SNM read up to 11.6 mV high.
     - systematic error in the margins and the code
     - Every leaf MOSFET carries nrd and nrs of 0.14/W, the model's default
       that an extracted device gets.
     - schematic test (no zero nrd or nrs); nominal margins and code step
       at every corner with and without them (design notes, bitcell)
   * - T1
     - The datasheet's setup of we held for the we flop but not the data
       register, so a write timed to it stored a wrong word.
     - wrong data
     - The we sweep also judges the data flops.
     - ``make input-timing``, five corners
