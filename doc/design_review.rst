Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and
each fault below was worked through by hand on a concrete case before the
plan was fixed. A second reading of the fixed plan found five more cases
(S1 to S5). Each row gives the failing case, its severity, the fix, and the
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
       reads it back, for both polarities. The array model stores each cell.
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
       resistor from vwl, so the reservoir sets the second pole. An 8 uA
       bleeder sets the idle transconductance.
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
       step (still 58 to 80 s of CPU in a sampled run against 20 s,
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
       full-range fall (1.95 us at ss). The array model slews vwl at the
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
       still runs matched latches (pending)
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
