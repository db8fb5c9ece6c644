CPU record
==========

CPU time is a budget measured once, not a timed test. Every figure here was measured on
one machine (nproc 8, model name AMD EPYC). A run's CPU time moves by up to 40% with what
else runs beside it: three copies of the same 30-clock deck took 68 s to 99 s each when
run one or two at a time and 113 s to 118 s when run side by side. Where two variants are
compared, the counts that ngspice prints (accepted and rejected time points, Newton
iterations) are the figures to trust, and the CPU times are a guide.

Whole check
-----------

The clean-clone .ci/run of commit bec2ba2 on this machine took 3,756 s (63 minutes) and
24,143 s of CPU (402 minutes, user plus system, measured around the whole run): apt, the
Python environment and the tests about 2 minutes, signoff/integ1.toml and
signoff/integ2.toml about 4 minutes, and signoff/modulator.toml 3,233 s for its rows and
309 s for its four planted faults, with up to eight runs at a time. The model bench's 20
mismatch samples took 174 s each on average, and the combiner's flow 82 s. The table
gives the wall time of each run, from the writing of its deck to its last file. With eight
runs side by side a run's wall time is its CPU time plus what it loses to the others, 1.5
to 2 times the time of the same run alone. The whole check is four times the 100 CPU
minutes set for it, so a machine three to four times slower would not land within 120
minutes (cpu_budget in signoff/pending).

The run ends on the four agreement runs, which start after the model bench and leave most
cores idle for their last 20 minutes. Against the run of commit 745886f, this step adds
eight noise seeds to each model run (about 35 s a run, 14 CPU minutes in all) and the
combiner_progress monitor, whose cost is within the scatter of a run (wake_cm at ss_cold
with and without it: 426 s and 385 s for two runs side by side, with identical waves).
The power and overload testbenches run in sweeps/sweeps.toml alone, outside CI (about 340 s
and 470 s to 670 s a corner).

.. list-table:: Wall time of each run in the clean-clone .ci/run of commit bec2ba2 (seconds)
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - wakeup
     - 1509 s
     - 1739 s
     - 1867 s
     - 1622 s
   * - modulator_dc
     - 1112 s
     - 1145 s
     - 1264 s
     - 1151 s
   * - agreement
     - 1117 s
     - 1152 s
     - 1193 s
     - 1124 s
   * - model (corner, 8 seeds)
     - 173 s
     - 149 s
     - 181 s
     - 181 s
   * - wake_cm
     - 157 s
     - 158 s
     - 155 s
     - 140 s (209 s at -40 C)
   * - comparator_tran
     - 187 s
     - 172 s
     - 184 s
     - 164 s
   * - integ1_step (modulator.toml)
     - 150 s
     - 143 s
     - 134 s
     - 139 s
   * - integ1_step (integ1.toml)
     - 142 s
     - 127 s
     - 153 s
     - 121 s
   * - powerdown
     - 
     - 
     - 
     - 138 s
   * - clkgen_tran
     - 20 s
     - 17 s
     - 21 s
     - 19 s
   * - ota1_ac
     - 71 s
     - 28 s
     - 54 s
     - 28 s
   * - ota2_ac
     - 46 s
     - 8 s
     - 51 s
     - 15 s

Where the time of a whole-circuit run goes
------------------------------------------

We profiled the first 30 clocks of modulator_dc at tt on the first-release tree with
``rusage all`` appended to the deck, alone on the machine: 94.7 s of CPU, 11,532 accepted
and 1,342 rejected time points and 49,788 Newton iterations. Device evaluation took 67% of
the analysis, factoring 13%, solving and truncation 3% each.

The time points fall on the phase edges, counted from the time column of the wave file
over clocks 10 to 28:

.. list-table:: Accepted time points a clock, modulator_dc at tt
   :header-rows: 1

   * - Part of the clock
     - First release
     - Without step_control.inc
   * - clk rise to pc rise (the p2 family falls)
     - 82.0
     - 22.6
   * - pc high (both comparators regenerate)
     - 62.5
     - 19.3
   * - pc fall to 20 ns after p1e rises (the p1 family rises, Cs1 and Cs2 sample)
     - 90.1
     - 26.5
   * - rest of p1
     - 35.9
     - 35.6
   * - clk fall to p2 rise (the p1 family falls, the non-overlap gap)
     - 49.0
     - 48.4
   * - 50 ns after p2 rises (charge transfer and OTA settling)
     - 25.8
     - 25.4
   * - rest of p2
     - 30.9
     - 28.9
   * - whole clock
     - 376.2
     - 206.6

The breakpoints of step_control.inc hold 170 of the 376 points a clock, because ngspice
cuts the step to a tenth of the breakpoint interval after each breakpoint. Those points are
cheap: without them the run took 34% less CPU with 25% fewer iterations. The quiet parts of
both phases hold about 65 points a clock, set by the 5 ns print step, which ngspice also
takes as its largest step. The rest belong to the phase edges themselves.

The devices that switch at those edges are:

.. list-table:: Devices in the whole-circuit run
   :header-rows: 1

   * - Block
     - MOSFETs
     - Capacitors
   * - integ1, extracted (first release)
     - 271, of which 148 are the fingers of OTA1's 13 devices
     - 1,011 wiring, 58 MIM
   * - integ1, extracted (this step)
     - 332
     - 1,283 wiring
   * - integ2 with OTA2, schematic
     - 179
     - 77 MIM, 90 wire loads
   * - clkgen
     - 86, now 78
     -
   * - two comparators
     - 62
     -
   * - bias
     - 24
     - 8 MIM

The 18 bootstrapped switches of the first release held 198 of the MOSFETs, and the two
reset shorts of this step add two more. The combiner's co-simulation costs nothing that we
can measure: without it the same deck ran 11,175 accepted points and 47,603 iterations
against 11,173 and 47,408 with it, in 67.4 s against 67.1 s.

What was tried
--------------

Each variant below ran the same 30-clock deck at tt unless it says otherwise. Only
changes that kept every figure and every quantizer row were kept.

.. list-table::
   :header-rows: 1

   * - Variant
     - Points (accepted / rejected), iterations
     - CPU
     - Result
   * - First release (breakpoints, 5 ns print step, trtol 7)
     - 11,532 / 1,342, 49,788
     - 94.7 s
     - reference
   * - No step control
     - 6,331 / 1,570, 37,424
     - 62.6 s
     - turns decisions (doc/failures.rst)
   * - 20 ns print step
     - 10,095 / 1,346, 46,313
     - 76.1 s
     - 2 stage-2 decisions turned in 90 clocks at ss_cold; not kept
   * - A 1 ns sine gated by pc in place of the breakpoints, 20 ns print step
     - 5,622 / 1,925, 36,639
     - 52.5 s
     - with the 5 ns print step still 4 (ss_cold) and 8 (tt) decisions turned in 256
       clocks; a 0.5 ns sine gave 7 and 9, and a 0.25 ns sine while the latches
       regenerate gave 18 and 14; not kept
   * - The same with every block on its schematic
     - 5,505 / 1,852, 36,738
     - 35.8 s
     - 2,820 circuit equations against 3,495 with the extraction
   * - The same with the extraction's parallel fingers merged into one device each
       (measurement only, the netlist edited by hand)
     - 5,673, 36,657
     - 36.3 s against 48.2 s
     - the fingers of the drawn OTA1 cost about a quarter of the run
   * - The same with the extraction's wiring capacitors removed (measurement only)
     - 5,485, 36,659
     - 46.4 s against 48.2 s
     - the wiring capacitors cost little
   * - Device bypass (``.options bypass=1``) on the sine-gated deck
     - 5,619 / 1,930, 36,352
     - 36.2 s against 48.2 s
     - 21 (ss_cold) and 15 (tt) decisions turned in 256 clocks; not kept
   * - trtol 10 and 15 on the sine-gated deck
     - 4,449 and 3,150 accepted, 29,645 and 22,492
     - 36.9 s and 28.9 s against 48.2 s
     - with the breakpoints, trtol 15 turned 8 decisions in 90 clocks at ss_cold and
       trtol 10 none, for 10% fewer points; not kept
   * - Gear integration on the sine-gated deck
     - 10,153 / 4,028, 63,225
     - 80.1 s against 48.2 s
     - slower
   * - clkgen without the drivers of p1eb and p2eb, which nothing used
     - 11,173 / 1,145, 47,408
     - 67.1 s
     - kept: 5% fewer iterations and 8 fewer devices
   * - Bootstrap cores shared by the two switches that pass the same node (integ2's x1
       sampling, OTA2's refresh), 4 cores fewer
     - 11,153 / 1,146, 47,300
     - 117.9 s against 119.1 s side by side
     - no measurable gain; not kept

The short benches were cheaper to cut, each checked against its figures:

- integ1_step prints every 2 ns in place of every 0.5 ns: 64.5 s against 105.4 s at
  ss_hot, settling 75.14 ns against 75.40 ns.
- clkgen_tran prints every 100 ps in place of 20 ps: 17 s against 68 s at tt, the
  edge timing within 14 ps.
- comparator_tran keeps its 20 ps step, because at 100 ps the square-wave-clocked
  comparator turned 12 decisions.
- The charge-ratio deck runs once a mismatch sample, inside the model bench, which now
  prints the ratios as well. Row e1_product_mismatch reads model.e1_product, and the 20
  separate charge_ratio runs of the first release (1,158 s) are gone.

What is left
------------

The whole-circuit decks keep the breakpoints, trtol 7 and the 5 ns print step, because
every cheaper step control turned comparator decisions. The 256-clock run is therefore not
at a third of its first-release cost, and the whole check is not within 100 CPU minutes;
both stand in signoff/pending as cpu_budget. The measured levers are the devices that
switch at each edge: the drawn OTA1's 148 fingers, which a layout with fewer and wider
fingers would cut to a few tens, and the bootstrap cores.
