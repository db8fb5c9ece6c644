Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked
concrete cases through it (headroom, range, stability and start-up at the worst corner,
the wake-up sequence, the CPU time of the longest run) and reported only faults they
could show. A second reading of the plan added two cases (S1, S2). The plan was then
fixed. The table gives each failing case, its severity, the fix and the run that covers
it. Where the covering run is later work, it says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold and 1.62 V a transmission gate passing 0.9 V has both devices off, so
       the input, x1 sampling, reset and CMFB switches would not pass charge.
     - blocking
     - Switches are placed by the level they pass: bootstrapped NMOS for vin, x1, the
       CMFB output side and the reset clamps; every return to 0.9 V is a capacitor split
       in halves to vrefp and vrefn; virtual-ground switches are NMOS at vcmi.
     - switch_sweep rows at the four corners. Run once outside CI at ff, 1.62 V, 125 C:
       0.66 kohm bootstrapped, 378 ohm reference, 471 ohm virtual ground. The bootstrap
       terminal check reads 1.987 V at ff_hot against 1.98 V and is listed unmet.
       modulator_dc at ss_cold runs at +0.25 FS in CI; ``make corners`` runs it at 0 FS
       and -0.25 FS on the extracted integ1, decoding -0.00043 FS and -0.25043 FS (0.043%
       FS) with no decision lost.
   * - R2
     - The first integrator could not settle to 0.05% in 100 ns at ss with capacitors
       high: a 25 kohm reference switch, 0.7 pF of counted load and no wrong-way kick.
     - blocking
     - The p2 charge path is at most 2 kohm; OTA1 has a tail of at least 60 uA and a GBW
       of at least 35 MHz into 1.0 pF.
     - Row integ1_settle on integ1_step at the four corners with the real switches, the
       50 ohm references and the comparator and stage-2 load. Again on the extraction
       in signoff/integ1.toml (77.0 ns at ss_hot, the worst corner).
   * - R3
     - OTA2 sees a feedback factor near 0.9 in p1, so a margin read in p2 alone is
       optimistic.
     - costs margin
     - The AC benches freeze the switches in p1 and in p2 and print the lower margin.
     - ota1_ac and ota2_ac at the four corners.
   * - R4
     - With the SC CMFB frozen the control node has no DC path, so an AC operating point
       is false.
     - blocking
     - Each capacitor that holds a DC level gets a path to a bench source at its held
       voltage, and the deck prints the operating-point output CM. The path is a 1 GH
       inductor rather than 1 Tohm, because 1 pA of junction leakage through 1 Tohm
       moved the virtual grounds by 0.4 V.
     - ota1_ac and ota2_ac print cm_out_v at the four corners (0.902 V to 0.915 V). A
       clocked transient of OTA1 in an integrator landed within 1.2 mV of it; that deck
       is not part of the project.
   * - R5
     - A 10% error between the analog and digital stage-2 factor leaks e1 at about
       -80 dBFS, not below -85 dBFS.
     - costs margin
     - The stage-2 x1 path must hold its gain error within 1%.
     - Row stage2_x1_path: the stage-2 fit of modulator_dc holds the x1 gain over the
       v2 feedback gain at 2 within 1% at the four corners. The ideal model at -6 dBFS
       (+amplitude=0.5011872336) reads 85.3 dB, 84.8 dB with a2 1% high
       (+a2=0.505) and 76.7 dB with a2 10% high (+a2=0.55). The sndr row holds the
       fitted coefficients of each corner.
   * - R6
     - Whole-circuit benches at four corners plus faults exceed the 30-minute CI.
     - blocking CI
     - Faults are aimed at short benches, and long benches get a measured time limit.
     - The CPU record in doc/cpu.rst.
   * - R7
     - The locked limits had no configuration for the drawn first integrator.
     - blocking the extracted row
     - integ1 gets its own kind-analog configuration now that it is drawn.
     - `signoff run signoff/integ1.toml`: zero DRC errors, an LVS match and integ1_settle
       on the extraction at the four corners. The planted layout fault fails lvs.
   * - R8
     - A 140 fF MIM unit gives Cs1 below 0.5 pF at the low-capacitance corner.
     - minor
     - The unit is an 8.4 um square (146 fF nominal, 127 fF low), so Cs1 is 0.509 pF.
     - Row cs1_min on cs1_charge at the four corners (0.509 pF at ff_hot).
   * - S1
     - A reversed stage-2 input (x1 and v1 both swapped) doubles e1 instead of
       cancelling it, yet the DC decode, wake-up and OTA rows all still pass.
     - blocking SNDR
     - modulator_dc fits the sampled x2 steps to x1, v1 and v2 and fails on a wrong sign
       or a coefficient off by more than the row allows.
     - Rows stage2_x1_path (1.98 to 2.02) and stage2_feedback (0.45 to 0.55) on
       modulator_dc at the four corners. The model bench takes a2, d2 and b2 from the
       charge-ratio fit at each corner and sample, and the model's tests show that a
       reversed stage-2 input takes its SNDR below 60 dB.
   * - S2
     - The wake-up bench started on the easy side, so a dead integrator reset still
       passed.
     - blocking wake-up
     - wakeup starts with both integrators at their limit on the same side as the input
       and prints the differential residue just before reset is released.
     - Row reset_residue (at most 10 mV) on wakeup at the four corners, which now starts
       at +1.0 V differential on both integrators with +0.9 FS in.

Review of the first cut
-----------------------

A second review read the landed netlists, benches, product code and CI, traced one
ss_cold run node by node, and ran the product code on made-up records.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - At ss_cold a regenerated StrongARM swapped its outputs across one long
       trapezoidal time step with pc high and its inputs still (57 decisions in 192
       clocks).
     - blocking the quantizer row
     - Every whole-circuit deck and charge_ratio include benches/step_control.inc, a
       breakpoint every 0.5 ns for 20 ns after each rise of clk, where pc can be high,
       with trtol 7 and KLU. trtol 1 also kept every decision but did not finish within
       40 minutes on the extracted integrator. The decision count is split into
       decisions against x and decisions changed while held, read after pc falls and
       again at the fall of clk, of p1e and of p2. comparator_tran is also clocked by
       clkgen's pc pulse.
     - Rows quantizer_against_x and quantizer_held on modulator_dc, and
       wake_quantizer_against_x and wake_quantizer_held on wakeup, 0 at the four
       corners; comparator_decisions on comparator_tran; tests in
       tests/test_stages.py.
   * - Q2
     - The first stage's error cancels only when 2 (Cs2/Cr2) (Cs1/Ci1) = 1, but the row
       checked Cs2/Cr2 alone, so a Ci1 of 15 units passed every row.
     - costs SNDR
     - The product is fitted and held within 1%.
     - Row e1_cancellation on modulator_dc at the four corners, and row
       e1_product_mismatch on the short charge_ratio deck over 20 mismatch samples.
   * - Q3
     - integ1_step drove v1 from ideal sources.
     - minor
     - v1 and v1b come from the project's nor2 and nand2 gates.
     - integ1_step at the four corners, schematic and extracted.
   * - Q4
     - The boost capacitor had its met3 plate on the boosted node.
     - minor
     - ``xboost top bottom``, and the layout follows it.
     - switch_sweep. The terminal-pair row stays unmet (1.987 V at ff_hot), with three
       attempts in doc/failures.rst.
   * - Q5
     - The decode read an unknown bit as 0, averaged impossible codes, and judged the
       wake window only against its own later window.
     - blocking the decode rows
     - Bits between 10% and 90% of vdd and codes outside +-1, +-3, +-5 after reset are
       rejected, and the settled wake-up decode is judged against the input.
     - Row wake_settled on wakeup, tests in tests/test_clock.py and tests/test_decode.py.
   * - Q6
     - The CM figure passed a CM pinned at 0.2 V, and wakeup started with the CM at
       0.9 V.
     - blocking wake_cm
     - A pd fall is required, each phase level must lie within 25 mV of vcm and the two
       phases within 10 mV of each other. wakeup starts from the power-down levels
       (outputs at vdd and vdd - 1 V, virtual grounds at 0 V).
     - Row wake_cm on wakeup, 4.59 us to 4.98 us at the four corners against 5 us, tests in
       tests/test_settling.py.
   * - Q7
     - Five mutations of the product code survived the tests.
     - minor
     - Cases that catch each, and garbled options that fail.
     - pytest.
   * - Q8
     - A pytest failure skipped the sign-off, PDK_ROOT was not exported, and pending was
       not printed on an early failure.
     - blocking CI
     - Independent steps with a combined status, a virtual environment, exported paths,
       the tools checked first and pending printed from a trap.
     - .ci/run.
   * - Q9
     - The README miscounted the wake clocks, and ``make typical VIN=-0.5`` printed an
       error against +0.25.
     - minor
     - The wake clocks count from the fall of pd, and the bench's decode takes its input
       from vin_fs.
     - ``make typical VIN=-0.5``.
   * - L1
     - combiner_tb covered reset with one random draw, and its reset in mid-run was its
       last event, with no clock after it. With primed left out of the reset branch of
       the combiner the bench still passed, because the committed seed draws v1 = 1 and
       v2 = 0 at the first clock, where the faulty RTL gives the right y.
     - minor
     - The bench now resets in mid-run twice for each (v1, v2) pair, once with the pair
       already on the inputs and once with both inputs flipped and reset held over two
       clocks. Each reset is followed by three clocks with the pair held and four that
       change one input at a time, checked against y = v1[n-1] + 2 (v2[n] - v2[n-1])
       with the first edge after reset using the new samples. The random run of 4000
       clocks is kept. The planted fault tests/faults/combiner_primed_not_reset.patch
       leaves primed set over reset.
     - Rows combiner_bench and combiner_reset, and ``make logic``. With the fault the
       new bench reports 6 failures, after both resets of the pairs (0, 0), (0, 1) and
       (1, 0). Pair (1, 1) equals the reset values and cannot show it. The old bench
       reported 0 failures with the same fault. The fault must fail combiner_bench.
   * - L2
     - The flow fed its timing script to OpenROAD on standard input, where an error does
       not stop it. With the SDC unreadable the log read INF slack and shelter.timing
       printed an infinite setup slack with exit status 0. With the SPEF missing the
       slack was timed without parasitics.
     - blocking the timing rows
     - The timing script is flow/timing.tcl, run as a file with ``openroad -no_init
       -exit``, which stops with exit status 1 at the first error. shelter.timing fails
       a log with a line that reports an error or contains "cannot", and a slack that is
       not finite. The flow script exits 1 and says why when the route log or its
       violation count is missing.
     - tests/test_timing.py. The timing script exits 1 with no SDC, with the SDC path a
       directory and with no SPEF. ``make logic`` and combiner_flow: 182.768 ns setup
       slack (ss_100C_1v60), 0.1065 ns hold slack (ff_n40C_1v95) and 0 route
       violations, from the routed layout with its extracted SPEF.

Review of the first release
---------------------------

A third review ran .ci/run of the first release in a clean clone on a slower machine,
read the netlists, waveforms and model, and tried the README as a new user would. T8 and
T12 to T15 were taken first, and T1 to T7 and T9 to T11 in the step after.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T8
     - The powerdown bench started from an operating point with both comparator SR
       latches at mid-rail (259 uA at ff_hot). Its 0.026 uA figure held only because the
       integration's ringing tipped the latches before the 0.78 us window.
     - blocking powerdown_current
     - The bench wakes the modulator as a host does (pd falls, 8 clocks of reset, 8 of
       conversion), raises pd again and averages the supply current over 8 whole clocks
       from 8.75 clocks after pd rises. The starting point holds the latch nodes at one
       state, and a run whose latch nodes lie less than 90% of vdd apart fails.
     - Row powerdown_current on powerdown at ff_hot. Run once at tt, ss_hot and ss_cold
       as well: 0.0019, 0.055 and 0.0005 uA. The integrator levels that wakeup starts
       from are unchanged.
   * - T12
     - The whole check took 2 h 07 min on an 8-core machine 3.6 times slower per run
       than the one that recorded its CPU time, past the 120 minutes in which CI must
       finish. The 256-clock whole-circuit run cost 618 s to 652 s on the recording
       machine.
     - blocking CI on slower machines
     - See doc/cpu.rst. The charge-ratio deck runs once a sample, inside the model bench.
       integ1_step and clkgen_tran print less often, and the clock generator lost its two
       unused drivers. The whole-circuit decks keep their step control, because every
       cheaper one tried turned comparator decisions (doc/failures.rst). The 256-clock
       run is not yet at a third of its cost, and the whole check not yet within 100
       CPU minutes.
     - doc/cpu.rst, from the clean-clone .ci/run of this step. Listed in signoff/pending
       as cpu_budget.
   * - T13
     - wake_cm read 4.979 us at tt and ff_hot against 5 us, with the next half-clock step
       at 5.37 us, and at ff, 1.98 V, -40 C the extracted OTA1 settled 22 mV to 28 mV
       below vcm and the post step refused the run. Reset held ctl at vbp and the
       outputs at vcm, not the running state, and refr carried 4.4 fF to p1 against
       0.9 fF to p2.
     - blocking wake_cm
     - The CMFB switches and capacitors are drawn as one block with refr inside it,
       0.29 fF to p1 and 0.31 fF to p2. A two-step reset: clear holds the outputs at vcm
       and ctl at vbp up to the second p1 after the first p2, then a bootstrapped short
       holds the differential output while the CMFB sets the common mode. Estimated
       CMFB wire loads in ota2.sp and in the OTA1 loop-gain decks.
     - Rows wake_cm_short and wake_cm_fast_cold (benches/wake_cm.sp, 40 clocks, also at
       ff, 1.98 V, -40 C) and stretch rows at 2.5 us beside wake_cm.
   * - T14
     - At +0.25 FS the model and the transistors settle into the same repeating y
       pattern, so model_agreement and dc_error read exactly 0, and an input gain or leak
       error inside the dead zone around that input cannot be seen.
     - blocking model_agreement
     - The agreement bench runs the whole circuit and the model at -0.382 FS, set by
       replacing the deck's vin_fs, and prints both decodes and their difference to five
       digits. The run also counts its quantizer decisions. modulator_dc stays at
       +0.25 FS, so the agreement run gives a second DC point on transistors.
     - Row model_agreement at the four corners, rows agreement_quantizer_against_x and
       agreement_quantizer_held. tests/test_model.py shows that at -0.382 FS y does not
       repeat within the decode and that a 1.5% input gain error between circuit and
       model exceeds 0.5 %FS, which it does not at +0.25 FS.
   * - T15
     - Row bootstrap_stress holds every bootstrap pair to 1.98 V, the supply at ff_hot.
       Every pair above it is a logic pair kicked past a rail at an edge, as in any CMOS
       gate, and the 1 ns step of switch_sweep read those peaks low.
     - blocking a release
     - switch_sweep resolves the edges (reltol 1e-4, trtol 1). The row is recorded out of
       reach on three attempts (signoff/records). Row bootstrap_boosted_pairs holds the
       pairs that the boost itself stresses (gate to in, out and bottom, top to vdd,
       pgate to top) to the corner's vdd.
     - switch_sweep at the four corners. bootstrap_stress 2.004 V at ff_hot, open and out
       of reach. bootstrap_boosted_pairs -0.053, -0.008, +0.011 and -0.124 V at tt,
       ss_hot, ss_cold and ff_hot, open at ss_cold. ``signoff run --release`` on a
       scratch configuration shows the first row open and out of reach.

   * - T1
     - Row sndr rested on one 65,536-clock record with one set of noise seeds (81.49 dB at
       tt against an eight-seed mean of 81.01 dB), and the datasheet gave the ideal loop's
       scatter against the amplitude as about 0.5 dB.
     - figure unreliable
     - The model takes a seed (+seed), and the model bench prints the mean of seeds 1 to 8
       as sndr_db, with sndr_sd_db, sndr_lowest_db and sndr_highest_db. A stretch row
       prints the lowest seed. ``python3 -m shelter.model amplitudes`` measures the
       amplitude scatter (2.3 dB between neighbours 1e-4 FS apart, standard deviation
       0.65 dB), and the datasheet gives it.
     - Model bench at the four corners and 20 mismatch samples, row sndr_lowest_seed.
       tests/test_model.py and tests/test_noise.py: a seed reaches every noise input, and
       the mean and spread on known values in both orders.
   * - T2
     - The noise budget folded kT/C and OTA1's white noise into one term and blamed the
       small Cs1 at ff_hot, where OTA1's white noise is the largest in-band term at every
       corner.
     - wrong design direction
     - The model bench prints noise_ktc1_uv, noise_ota1_white_uv, noise_ota1_flicker_uv
       and noise_stage2_uv with their total, and ``python3 -m shelter.model budget``
       reruns a corner with the largest term halved in rms (+0.7 dB to +1.1 dB) and
       without noise. The datasheet gives the budget by corner.
     - tests/test_noise.py: each term against a hand-computed value, and the halving.
   * - T3
     - make typical printed nothing for the 35 minutes of its transient, the README gave
       no duration, and the last line was a bare figure.
     - minor
     - make typical prints what runs and where its log is, and shelter/progress.py reports
       the clock count every 32 clocks. The count comes from combiner_progress, a monitor
       compiled into the co-simulation image beside combiner_cosim, because signoff starts
       ngspice with its own progress lines off. The monitor schedules no event, and the
       256-clock wave at tt was byte for byte the wave without it. The last line gives
       the input, the decode, the error, the limit of dc_error_tt and PASS or FAIL.
     - tests/test_typical.py. make typical at tt: 1,227 s of CPU, last line "DC input
       +0.25 FS: decoded +0.24893 FS, error 0.1074 %FS, limit 1 %FS (dc_error_tt), PASS".
       Each target's CPU time is in the README.
   * - T4
     - make typical VIN=2 ran for 32 minutes before it failed, and VIN=abc or an empty
       VIN opened with a Python traceback and still started ngspice.
     - minor
     - shelter/checks.py checks VIN while make reads the Makefile: a plain finite number
       from -1 to 1, or the line names VIN and its range and make stops.
     - tests/test_checks.py and tests/test_make.py: abc, an empty value, nan, inf and 2
       each stop within a second, start no tool and write no file.
   * - T5
     - In a fresh clone without PYTHON_EXE the layout step failed on a missing klayout
       module, and a missing kit surfaced as a Magic error that never named PDK_ROOT.
     - minor
     - The same check names PDK_ROOT (a sky130A kit under it), FLOW_HOME (the flow's
       Makefile) and PYTHON_EXE (a full path that imports klayout) for each target that
       needs them. .ci/run sets PYTHON_EXE where the machine has not, and checks it.
     - tests/test_checks.py and tests/test_make.py, with the made-up kit nokit. The
       README lists each variable and what a missing one prints.
   * - T6
     - make plots overwrote four tracked PNGs before it found a missing run folder, and
       every make typical emptied the run folder of the previous input.
     - minor
     - doc/plots.py checks every input before matplotlib is installed, names the command
       that makes a missing one, draws every plot in memory and writes a PNG only when
       its bytes change. make typical writes into build/typical/vin_fs_VIN. The layout
       picture gave the same bytes in ten renders here, and integ1_png.py now writes it
       the same way.
     - tests/test_make.py: a missing run folder, a garbled input and the same input twice,
       each checked for the files it leaves.
   * - T7
     - The datasheet had no wake-up timing diagram, no current drawn from vrefp, vrefn
       and vcm, no input load for the driver, and no statement of what happens beyond
       ±1 FS.
     - minor
     - The power testbench runs the whole circuit for 64 clocks from power-down with one
       supply source per block and prints the reference, vcm and input currents, with
       the sampled capacitance fitted from the charge of each clock. doc/plots.py draws
       the wake-up diagram from its run at tt. The overload testbench runs 120 clocks
       with 32 clocks at +1.2 FS and prints the integrator extremes and the clocks to
       recovery.
     - power and overload in sweeps/sweeps.toml at the four corners, tests/test_loads.py
       and tests/test_overload.py. vrefp 1.8 µA to 2.3 µA, input 0.63 pF to 0.80 pF
       sampled, recovery within 13 to 17 clocks of a return to +0.5 FS, with y held at
       +1 through the overload.
   * - T9
     - The agreement decode stays within its 0.5 %FS for large model errors (with the tt
       parameters, a stage-2 x1 gain error of ±50%, OTA1 gain down to 26 dB, a comparator
       offset anywhere within ±0.5 FS), so row model_agreement cannot see stage 2, noise
       or nonlinearity.
     - blind check
     - The agreement bench predicts x1 and x2 of each clock from the clock before by the
       model's equations with the corner's parameters and prints the rms and largest error
       for the transistor record and for the model's own record. Stretch rows
       agreement_x1_step and agreement_x2_step print the transistor figures.
     - Agreement at tt in a separate run: 0.58 mV rms for x1 and 1.08 mV for x2 against
       0.07 mV and 0.14 mV on the model's record. A fit of the x1 error shows 0.25% of
       each DAC step carried into the next clock, which the model lacks. tests/test_model.py:
       a model record predicts with no error, a 1% coefficient error and a swapped v1 sign
       are caught.
   * - T10
     - Every interdigitated row of the drawn integ1 ends on the same device at both ends,
       and the top-plate tracks are not mirrored (vgp to x1p 4.95 fF against vgn to x1n
       0.51 fF, x1p to vss 89.3 fF against x1n 56.4 fF).
     - known, for the redraw
     - Recorded in the First integrator layout note with the twelve largest P and N
       differences, listed by shelter/symmetry.py. The fix belongs to the compact
       redraw.
     - charge_ratio at tt on the extraction and on a copy with mirrored means, at ±0.6 FS:
       -0.95 mV against +0.05 mV of input-referred offset, gain within 0.03%, the e1
       product within the fit's own repeatability. tests/test_symmetry.py.
   * - T11
     - The bias network drew as much as OTA2, the vcmi leg ran 10 µA only to recharge
       its decoupling at each wake, and the datasheet gave no breakdown.
     - minor
     - The power testbench gives each block's current at the four corners, and the
       datasheet names the quiet currents that buy no figure (the vcmi leg, the vbp and
       vbn legs, the vbpc and vbnc diodes, 20 µA to 25 µA in all) as candidates for the
       redesign. No circuit was changed.
     - power at tt: bias 39.5 µA, clkgen 6.3 µA, integ1 145.2 µA, integ2 42.4 µA,
       comparators 0.55 µA, 233.9 µA and 0.421 mW. At ff_hot 241.5 µA and 0.478 mW.
