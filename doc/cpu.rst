CPU record
==========

CPU time is a budget measured once, not a timed test. The figures below are the wall time
of each ngspice run, from the writing of its deck to the last line of its log, in one
clean-clone .ci/run of commit ab74fca on this machine (8 cores, one thread a run, up to
eight runs at a time, nothing else running). Each run is single-threaded, so its wall time
is its CPU time plus what it loses to the runs beside it: integ1_step took about 130 s
alone and 122 s to 189 s in CI. Every bench that holds the first integrator simulates its
extraction, with each gate finger its own device and about 1,000 wiring capacitors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time points at ss_cold
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - wakeup (384 clocks)
     - 145,228
     - 1106 s
     - 1116 s
     - 1181 s
     - 1055 s
   * - modulator_dc (256 clocks)
     - 97,418
     - 786 s
     - 768 s
     - 817 s
     - 745 s
   * - comparator_tran
     - 185,157
     - 189 s
     - 189 s
     - 187 s
     - 183 s
   * - integ1_step (integ1.toml)
     - 16,076
     - 140 s
     - 122 s
     - 141 s
     - 124 s
   * - integ1_step (modulator.toml)
     - 16,076
     - 170 s
     - 140 s
     - 180 s
     - 189 s
   * - clkgen_tran
     - 214,985
     - 92 s
     - 89 s
     - 85 s
     - 85 s
   * - ota1_ac
     -
     - 34 s
     - 31 s
     - 63 s
     - 23 s
   * - ota2_ac
     -
     - 12 s
     - 11 s
     - 27 s
     - 11 s
   * - powerdown
     -
     -
     -
     -
     - 13 s
   * - switch_sweep, cs1_charge
     -
     - 1 s or less
     - 1 s or less
     - 1 s or less
     - 1 s or less

charge_ratio runs only at tt, as the 20 mismatch samples of row e1_product_mismatch: 62 s
to 84 s each (8,936 time points), 1,410 s in all. The combiner's OpenROAD flow took 70 s,
its RTL bench under a second, and the three planted faults 31 s together.

Whole check
-----------

The whole .ci/run took 26.6 minutes of wall time, within the 30 minutes aimed at for CI on 8
cores. apt, the Python environment, the tests, the drawing of integ1 and
``signoff run signoff/integ1.toml`` (DRC, LVS, extraction and integ1_step at four corners)
took 2.5 minutes, and ``signoff run signoff/modulator.toml`` 24.2 minutes. A clean-clone
run of the next commit, which changed only comments, took 24.1 minutes and gave the same
figures. The modulator's
runs add up to about 185 CPU minutes, 23 minutes on 8 cores, so the check is bound by the
sum of CPU time, not by its longest run (wakeup at ss_cold, 20 minutes). A 2-core machine
would need about four times the wall time.

The next step adds the model bench at each corner and over 20 samples, and the agreement
bench's four 256-clock runs of the whole circuit. At today's cost the four runs alone add
about 53 CPU minutes, which would take the check to about 32 minutes of wall time before
the model's own block decks are counted.

Whole-circuit decks
-------------------

modulator_dc takes about 3.2 s a clock at ss_cold, 13.6 minutes for 256 clocks against the
7 CPU minutes planned. What sets the cost, and what was tried:

- ngspice caps the time step at the print step, so the whole-circuit decks and the
  charge-ratio deck print every 5 ns. The charge-ratio deck at a 1 ns print step took
  about 200 s a sample in CI, three times what it takes now.
- The combiner's XSPICE devices set trtol to 1. At trtol 1 and a 0.5 ns print step, 256
  clocks on the schematic took 34 minutes, and on the extracted integrator modulator_dc at ss_cold had not
  finished after 40 minutes, nor wakeup at ff_hot after 75.
- At trtol 7 alone the time step grew to about 1 ns while pc was high, and regenerated
  comparators swapped their decisions (doc/failures.rst). benches/step_control.inc puts
  a breakpoint every 0.5 ns for the first 20 ns of each clock, where pc can be high, so
  trtol stays at 7 elsewhere. A 1 ns spacing still lost a decision at ss_cold; a 0.25 ns
  spacing kept every decision at 1.6 times the time points of 0.5 ns.
- Gear integration at trtol 1 kept every decision on the schematic at about twice the run
  time (doc/failures.rst); with reltol 1e-4 as well, a run at ss_cold had not finished after
  22 minutes.
- KLU factors the same matrix in less time than the default solver and is set in every
  whole-circuit deck.
- wakeup runs 384 clocks, 64 fewer than the 448 before, which is enough for its settled
  decode of clocks 256 to 383.

Part of the cost left is the extraction's size: at trtol 3, before the step control,
modulator_dc at ss_cold took 836 s in CI on the schematic and 1,066 s alone on the
extraction. The long benches keep ``minutes`` of 45 (modulator_dc) and 70 (wakeup), about
two and a half times their longest runs in an earlier clean-clone run of this step, which
shared the machine with other simulations at low priority (1,058 s and 1,779 s at ss_cold).
