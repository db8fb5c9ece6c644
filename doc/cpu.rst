CPU record
==========

CPU time is a budget measured once, not a timed test. The figures below are the wall time
of each run, from the writing of its deck to the last line of its log, in one clean-clone
.ci/run of commit 2b702ef on this machine (8 cores, one thread a run, up to eight runs at a
time, nothing else running). Each run is single-threaded, so its wall time is its CPU time
plus what it loses to the runs beside it. Every bench that holds the first integrator
simulates its extraction, with each gate finger its own device and about 1,000 wiring
capacitors.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - wakeup (384 clocks)
     - 861 s
     - 867 s
     - 914 s
     - 827 s
   * - agreement (block decks, 256 clocks, model)
     - 651 s
     - 646 s
     - 680 s
     - 622 s
   * - modulator_dc (256 clocks)
     - 618 s
     - 591 s
     - 652 s
     - 570 s
   * - comparator_tran
     - 156 s
     - 161 s
     - 156 s
     - 153 s
   * - integ1_step (integ1.toml)
     - 113 s
     - 100 s
     - 116 s
     - 106 s
   * - integ1_step (modulator.toml)
     - 126 s
     - 124 s
     - 129 s
     - 115 s
   * - model (block decks, 65,536 clocks)
     - 74 s
     - 73 s
     - 77 s
     - 72 s
   * - clkgen_tran
     - 73 s
     - 75 s
     - 74 s
     - 72 s
   * - ota1_ac
     - 24 s
     - 21 s
     - 40 s
     - 13 s
   * - ota2_ac
     - 11 s
     - 9 s
     - 21 s
     - 9 s
   * - powerdown
     -
     -
     -
     - 8 s
   * - switch_sweep, cs1_charge
     - 1 s or less
     - 1 s or less
     - 1 s or less
     - 1 s or less

The model bench runs at the four corners and, for row sndr_mismatch, over 20 samples at
tt, 67 s to 76 s each and 1,411 s for the samples together. Of a run at tt, the
charge-ratio deck takes about 52 s, the comparator bisection 8 s, the OTA deck with .noise
4 s and the model itself, compiled and run for 65,536 clocks with its record read back,
about 9 s. The agreement bench spends about 75 s of its time on the same block decks and
the rest on its own 256-clock run of the whole circuit. charge_ratio runs only as the 20
mismatch samples of row e1_product_mismatch, 51 s to 67 s each (about 9,000 time points),
1,158 s in all. The combiner's OpenROAD flow took 55 s, its RTL bench under a second, and
the four planted faults of the modulator 148 s together, most of it the model bench at
four corners under the Cr2 fault.

Whole check
-----------

The whole .ci/run took 33.3 minutes of wall time, over the 30 minutes aimed at for CI on 8
cores. apt, the Python environment, the tests, the drawing of integ1 and
``signoff run signoff/integ1.toml`` (DRC, LVS, extraction and integ1_step at four corners)
took about 2.5 minutes, the specification rows of the modulator 28.5 minutes and its
planted faults 2.5 minutes. Clean-clone runs of commits d261955 and e382ed2, which tidy
the model bench's code and change documents, took 35.6 minutes each and gave the same
figures. The modulator's runs add up to about 217 CPU minutes, so the check is bound by the
sum of CPU time, not by its longest run (wakeup at ss_cold, 15 minutes). A 2-core machine
would need about four times the wall time.

This step added about 72 CPU minutes: the agreement bench's four runs (43 minutes), of
which the 256-clock run of the whole circuit repeats modulator_dc because benches share no
results, and the model bench's 24 runs (29 minutes), of which the charge-ratio deck is
about 70%. What was weighed:

- The agreement and modulator_dc runs cannot share one simulation, because each row takes
  its figure from one bench and benches share no results. Both are kept.
- The model bench takes its coefficients from the charge-ratio deck as it stands, 17
  clocks after reset at a 5 ns print step, because a shorter fit would give noisier
  ratios for both the model and row e1_product_mismatch.
- The OTA deck of the model solves one setup per OTA with one AC sweep for each
  injection and one .noise, 4 s at tt against 24 s for ota1_ac.
- signoff starts benches in the order of the rows, so the agreement runs start after the
  model's 24 runs, about 16.5 minutes into the modulator's check. The cores stay full until
  the last few minutes, so an earlier start would save little.

Whole-circuit decks
-------------------

modulator_dc takes 2.5 s to 3.2 s a clock at ss_cold, 652 s for 256 clocks in the run
above and 817 s in the clean-clone run of ab74fca, where other runs shared the machine
with it, against the 7 CPU minutes planned. What sets the cost, and what was tried:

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
