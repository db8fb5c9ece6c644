Design failures
===============

Each failure met while the first cut was built and the first integrator drawn, with its
cause and the fix. Figures come from the schematic unless a note names the extraction.

Bootstrapped switch
-------------------

- **Discharge cascode overstressed at turn-off.** The first cut discharged the boosted
  gate through a vdd-gated cascode into vss. At ss_cold the cascode saw 2.18 V
  drain-source at turn-off with the input at 1.5 V, because its source node fell
  before the gate did. A low-Vt cascode let the node float to 3.1 V at ff_hot. Fix:
  the guard node is held at vdd by a PMOS while the switch is on, and the lower
  discharge device goes to the boost capacitor's bottom plate instead of vss, so no
  channel pair sees more than the boost voltage.
- **Boost charge drained by a short pull-up.** A 0.15 um pgate pull-up, tried for a
  faster turn-off, drained the boost capacitor at ff_hot. It went back to 0.5 um.
- **Power-down leakage of the top switch.** The top PMOS at W = 1, L = 0.15 leaked
  222 nA per switch at ff_hot with vdd across it (about 0.22 uA/um, against
  0.03 nA/um at L = 0.25). Fix: W = 1.5, L = 0.25, and every static-logic PMOS of the
  clock generator and the comparator is 0.25 um long.

- **Boost capacitor upside down.** cap_mim_m3_1 takes its top plate first, and the
  first cut wrote ``xboost bottom top``, which put the met3 plate and its substrate
  parasitic on the boosted node. Fix: ``xboost top bottom``. The terminal-pair figure
  at ff_hot did not move (1.987 V).
- **Terminal pairs read between time points.** switch_sweep ran at the default
  tolerances with a 1 ns step, and the terminal pairs peak for a few hundred
  picoseconds at each edge. bootstrap_stress read 1.987 V at ff_hot against 2.004 V
  with the edges resolved, and the boosted pairs read 75 mV low at ss_cold. Fix: the
  bench runs at reltol 1e-4 and trtol 1, within 3 mV of a run with a 5 ps step limit.
- **Terminal pairs past vdd (out of reach).** The bootstrap_stress row holds every
  device pair to 1.98 V, which at ff_hot is the supply itself. With the edges resolved
  the first cut reads 2.0037 V, gate to vdd at the turn-on edge: the falling onb puts
  the channel charge of xbottom, xguarddown and xguardup into bottom, guard and the
  gate, which rest at vss through a few kohm, and the gate dips 24 mV below vss. Three
  attempts are recorded in signoff/records:

  * the first cut, 2.0037 V;
  * the boost capacitor turned the right way up, 2.0037 V, since the kit's MIM model
    is a bare capacitor and the schematic cannot tell the two orientations apart;
  * charge-cancelling dummies on pgate and guard with a short xguardup, 1.9837 V,
    not kept because the short pull-up leaks about 90 nA a bootstrap at ff_hot in
    power-down.

  Plain gates pass the same limit at the same edge: through 50 ohm and a 1 ns edge at
  ff_hot the clock-driver inverter reaches 1.9925 V, nand2 1.998 V and nor2 1.999 V,
  and at ss_cold they pass their 1.62 V supply by up to 133 mV. A limit equal to the
  supply leaves no room for the charge of any switching edge, so the row is recorded
  out of reach, and row bootstrap_boosted_pairs holds the pairs that the boost itself
  stresses to the corner's vdd.
- **Boosted pairs past vdd at ss_cold (open).** bootstrap_boosted_pairs reads +11 mV
  at ss_cold. At turn-off, xbottom pulls the bottom plate to vss before the gate has
  discharged, and the top plate and gate follow only by the capacitor's share of the
  gate node (92%), so gate to bottom grows by about 8% of the input level, 0.12 V at
  1.5 V, and the edge adds 20 mV. With xbottom at 0.42 um the figure is -52 mV at
  ss_cold, but turn-off slows from 0.40-0.53 ns to 0.81-1.38 ns and the drawn integ1
  changes, so the change waits for the redrawn integrator.

Clock generator
---------------

- **Early phase margin at the fast crossing.** With two 1 um stages between p1e and
  p1, the early phase led by only 0.65 ns at ff, 1.98 V, -40 C. The two stages went to
  1.5 um and the four non-overlap stages to 1.25 um (1.35 ns there now).

Comparator
----------

- **Wrong decision after a large opposite input.** With the NAND SR latch driven
  straight from the StrongARM nodes, a 1 mV input that followed a 0.6 V input of the
  other sign was decided wrongly at tt (2 of 8), because the NAND input load depends
  on the held state. Two inverters between each latch node and the NAND removed it
  (no wrong decision at the four corners).

OTAs and bias
-------------

- **OTA1 gain 59 dB.** The low-Vt sinks (1 um) sat at 0.26 V, and the pair and the
  cascodes were 0.5 um long. The sinks went to 2 um, the pair and both cascodes to
  1 um, which gives 67 dB to 69 dB over the corners.
- **Mirror ratios 12% low.** A 5 um reference was mirrored into 35 um single devices.
  Every mirrored device now uses the finger width of its replica (nf).
- **No cascode headroom at ss_cold.** Regular-Vt PMOS cascodes needed vbpc at 0.05 V.
  They are low-Vt now, with a vbpc diode of 0.9 um and lower-density top sources, so
  every device keeps at least 50 mV of saturation margin at 0.65 V and 1.15 V.
- **Tail squeezed at ss_cold.** A regular-Vt diode put vcmi at 0.68 V and left the tail
  0.21 V. The vcmi diode and the input pair are low-Vt.
- **CMFB control switch without overdrive.** With the CMFB acting on the sinks, the
  control node rested at 0.62 V at ss_cold, where a plain NMOS has 0.04 V of
  overdrive. A bootstrap cannot serve there, because it takes its boost charge from a
  driven terminal. The CMFB now acts on part of the top PMOS sources, so the node
  rests at vbp (0.40 V at ss_cold) and the low-Vt switches have 0.41 V of overdrive.
- **Slow vcmi after power-down.** vcmi took 2.2 us at ss_cold with 5 uA charging 6.4 pF
  and the reset loads. The branch is 10 uA now (1.2 us).
- **False operating point in the AC bench.** 1 Tohm hold paths let about 1 pA of gate
  and junction leakage pull the virtual grounds to 0.1 V, so the output CM read 1.6 V
  and the gain 15 dB. The held levels are fed through 1 GH inductors instead, a short
  at DC and open from the 100 Hz start of the sweep.
- **Fake doublet in the loop gain.** The five setups of the AC bench shared one 50 ohm
  reference feed, and the current-injection setup leaked into the voltage one (14 deg
  near 3 MHz). Each setup has its own feeds now.
- **Reset clamps dead from t = 0.** With rst high from the start the bootstrap clamps
  never charged their boost capacitors, and the output CM stayed at 1.34 V (the first
  integ1_step showed x1 saturated before the step). Every bench now starts in
  power-down with rst low and raises rst when pd falls, as the host does.

Whole modulator
---------------

- **Kit transistors as M devices.** The integrators first wrote the kit's FETs as M
  elements, and ngspice stopped with "could not find a valid modelname". The kit's
  devices are subcircuits, so they are X instances.
- **Whole-circuit run four times slower than planned.** 256 clocks took 34 minutes at
  tt. Two causes: the 0.5 ns print step also capped the time step (ngspice takes the
  smaller of the step and a fiftieth of the run), and the combiner's XSPICE devices
  cut trtol from 7 to 1. Fix: a 5 ns print step and `set xtrtol=7` in the
  whole-circuit benches. The same run took 8.5 minutes and decoded within 0.07% FS.
- **Wrong stage-1 decisions near full scale.** In the first full run, wakeup at ss_hot
  decoded the settled window at 0.913 FS against 0.900, so wake_error read 1.33% FS.
  The stage-1 comparator made 21 wrong decisions in 448 clocks with x1 up to +0.15 V.
  The comparator clock rose 0.6 ns after p1, just as the stage-2 sampling and CMFB
  bootstraps pulled their boost charge from x1p and x1n, each in proportion to its
  level. A first fix fired the comparators when p2e fell. That changed v1 while p2
  still held the DAC switches closed behind an open virtual-ground switch, so the
  reference swapped under a floating top plate. The decode at ss_cold and 0 FS read
  0.060 FS, and the stage-2 fit read 2.12. A second fix fired them when p2 fell and
  held pc through p1. The decisions were then right when made, but held decisions
  flipped, one of them as the p1 edges swung x2 by 0.2 V (stage-2 fit 2.08 and
  wake_error 2.49% FS at ss_cold). A later trace showed a flip with no input change
  (the last entry below), so some or all of these may be the same simulator effect. Fix: pc is a pulse in the gap before p1, from the fall of p2
  to the rise of p1e, 3.6 ns to 8.8 ns wide, and the comparators are in precharge
  with their SR latches holding whenever the p1 switches move (row comparator_window).
- **Slow OTA1 common mode after reset.** wake_cm read 5.18 us at ff_hot. At reset
  release the OTA1 output CM stepped by 25 mV and then moved to its resting level,
  15 mV above vcm, by a factor of 0.745 a clock, set by 100 fF of refresh against
  292 fF of sense capacitance. Fix: the refresh capacitors were doubled to 200 fF
  (0.59 a clock).
- **Common-mode settling read 120 us at ff_hot.** With the refresh doubled, the OTA2
  output CM at ff_hot alternates by 8 mV between the end of p1 and the end of p2 in
  steady state, about a level 13 mV above vcm. Measured against one settled value,
  samples of both phases sat 4 mV from it for the whole run, and one at 119.7 us
  crossed 5 mV. The measurement now judges the ends of p1 and of p2 each against its
  own settled value (4.2 us at ff_hot). The CM offset itself, from the tail running
  at a larger drain voltage than its mirror reference, is still there.
- **Comparator decisions lost to the time step.** With the comparator clock in the
  quiet non-overlap gap, modulator_dc at tt made 8 stage-1 and 16 stage-2 decisions
  against the sign of an integrator output up to 0.12 V from zero, and the stage-2
  fit read 2.33. Runs of 111 clocks gave about 3.5 such decisions at trtol 7, one or
  two with a 1 ns step cap or gear integration, and none at trtol 3 or 1. The time
  step there grew past the latch's regeneration, and ngspice settled the bistable in
  either state. Fix: `set xtrtol=3` (25% more run time), and the row
  quantizer_decisions counts such decisions in every modulator_dc run.
- **Held decisions swapped by the integration method.** With the comparator clock as
  a pulse before p1, modulator_dc still counted decisions against the sign of x1 or x2
  (53 at ss_cold at trtol 3). Under trapezoidal integration the time step grew to
  about 1 ns in the quiet part of the pc pulse, the latch nodes rang by +-0.6 mV from
  one point to the next, and the regenerated StrongARM jumped to its other state in
  the following shorter step with its inputs still. A comparator-only deck showed both
  comparators swap in the same step. trtol 2 still lost 25 decisions at ss_cold,
  damping the trapezoidal rule (xmu 0.4) made it worse (21 at trtol 1), and Gear at
  trtol 1 kept every decision at twice the run time. Fix: ``set xtrtol=1`` in every
  whole-circuit deck, which is what the combiner's XSPICE devices would set anyway,
  at 1.5 times the run time of trtol 3. The rows quantizer_against_x and
  quantizer_held count both kinds of loss at every corner.
- **trtol 1 too slow on the extracted integrator.** With integ1 extracted, modulator_dc
  at ss_cold at trtol 1 had not finished after 40 minutes, with KLU or without, and
  wakeup at ff_hot had not finished after 75 minutes. Fix: trtol stays at 7, and
  benches/step_control.inc puts a breakpoint every 0.5 ns for 20 ns after each rise of
  clk, where pc can be high, so the step cannot grow past the latch's regeneration
  there. With a breakpoint every 1 ns, ss_cold still made one stage-2 decision against
  x2 = -6.3 mV; every 0.25 ns kept every decision at 1.6 times the points of 0.5 ns.
  The whole-circuit decks also use KLU.
- **Power-down current under Gear integration.** pc never fires in the powerdown
  bench, so both comparator SR latches keep the metastable point of the operating
  point (latq = latqb = 0.827 V at ff_hot) and the bench read 259 uA. Only the ringing
  of the trapezoidal rule tips them over, so powerdown stays trapezoidal.
- **First transfer after reset in the charge-ratio fit.** Under mismatch the fitted
  Cs2/Cr2 spread by 0.7% (one sample at 1.970), far more than the capacitors allow.
  The first transfer after reset release carried an extra 11 mV into x2, the charge
  that moves the virtual grounds from their clamp at vcmi to the level that the
  OTA's offset sets, and the fit traded it against the x1 gain. Fix: the record
  starts one clock after release. The same samples then read 1.998 to 2.001.

- **Power-down bench from metastable latches.** The powerdown bench started from the
  operating point with pd high, where ngspice put both comparator SR latches at
  mid-rail, drawing 259 uA at ff_hot. The 0.026 uA figure held only because the
  integration's ringing tipped the latches before the 0.78 us window. Fix: the starting
  point holds the latches in a real state, and the bench wakes the modulator as a host
  does. pd rises again after 16 clocks, and the current is averaged over 8 whole clocks
  from 8.75 clocks later. A run whose latch nodes lie less than 90% of vdd apart fails.
- **Agreement point that could not fail.** At +0.25 FS the model and the transistor loop
  both settle into a y pattern of 32 clocks whose triangular average is exactly 0.25, so
  model_agreement read 0 at every corner, and input errors within about 1e-4 FS left the
  decode unchanged. Fix: the agreement bench runs at -0.382 FS, where y does not repeat
  within the decode and a 1.5% input gain error between circuit and model exceeds the
  0.5 %FS limit.
- **Longer time steps turned comparator decisions.** Three ways of running the
  whole-circuit decks with fewer time points kept every figure but the decision counts.
  A 20 ns print step (ngspice's largest step) gave 2 stage-2 decisions against x2 = 16 mV
  and 24 mV in 90 clocks at ss_cold. A 1 ns sine on a capacitor, gated by pc, held the
  step under 0.27 ns while pc was high in place of the breakpoints of step_control.inc
  and gave 4 (ss_cold) and 8 (tt) wrong decisions in 256 clocks, and 7 and 9 with a
  0.5 ns sine, so the short steps before pc rises matter as well. trtol 15 with the
  breakpoints gave 8 in 90 clocks at ss_cold. Bypass of unchanged devices gave 21 and 15
  in 256 clocks, most of them stage-1 decisions at x1 = 5.3 mV to 6.8 mV. Fix: none of
  them was kept. The decks keep the breakpoints, trtol 7 and the 5 ns print step.
- **A low comparator output counted as a missed measure.** With the clock generator's
  unused p1eb and p2eb drivers removed, comparator_tran printed missed_measures = 1 at
  tt: its twin output read -4.3 nV, and the bench took any negative value for the -1 of
  a measure that found nothing. Fix: only a value below -0.5 counts as missed, and rows
  clkgen_measures and comparator_measures now hold both benches' counts to 0.

Wake-up common mode
-------------------

- **Extracted CMFB settled below vcm at the fast cold crossing.** A 40-clock wake-up on
  the extracted integ1 at ff, 1.98 V, -40 C left OTA1's common mode 21.6 mV (end of p2)
  and 28.0 mV (end of p1) below vcm, the post step refused the run, and wake_cm read
  4.979 us at tt and ff_hot. The schematic settled 10 mV to 14 mV above vcm. During
  reset the clamps held the outputs at vcm and ctl at vbp, which is not the running
  state, so after release the refresh walked the sense capacitors 29 mV to 36 mV at
  0.6 a clock. The layout added most of that shift: refr carried 57 fF of wiring, 4.4 fF
  of it to p1 against 0.9 fF to p2, because it ran beside the p1 track in the amplifier
  channel. Fix: the CMFB switches and capacitors became one block with refr inside it,
  beside ctl and vbp only (25 fF, 0.29 fF to p1, 0.31 fF to p2). Reset became two-step:
  clear holds the outputs at vcm and ctl at vbp up to the second p1 after the first p2,
  and a bootstrapped short then holds the differential output at zero while the CMFB
  sets the common mode. wake_cm read 1.464 us to 1.854 us at the four corners and the
  fast cold crossing.
- **Clear released during the vcmi ramp.** With clear ending at the first p1 after the
  first p2, the Ci current of the virtual grounds following vcmi up displaced ctl by
  about 20 mV, and the error walked out at 0.7 a clock (2.245 us at ff_hot). Fix: two
  more latches end clear one clock later, once vbp and most of vcmi have come up.
- **Shorting outp to outn alone is not enough.** On the schematic at ff_cold the CMFB then
  pulls the common mode down from the power-down level at 0.6 a clock and reads 4.98 us.
  The short is used only after the clamp phase.

First integrator layout
-----------------------

These were met while layout/integ1.py was drawn. Figures come from the extraction.

- **Common-mode settling of 149 us on the first extraction.** wakeup read wake_cm at
  149 us against 5 us. Signal tracks in the CMFB channel ran beside the control node
  and the refresh nodes, and a coupling that one side's control node has and its twin
  lacks turns the differential output swing into a common-mode ripple. Fix: only bias
  tracks run beside ctl and refr, and the CMFB capacitor channel is shielded.
- **A port stub shorted to a neighbouring track.** A block's port stub crossed a
  channel track of another net, and LVS found the two nets merged. Fix: every stub ends
  on the lower edge of its channel, and the ports leave on met3.
- **Floating sink sources.** The sources of the folding sinks were drawn without their
  strap to vss, and LVS did not match. Fix: the shared source strips are strapped to
  the vss track.
- **Poly end caps too close (poly.2).** Gate end caps of neighbouring fingers sat
  closer than the poly spacing rule allows. Fix: the end caps are spaced to the rule.
- **Diffusion too far from a tap (LU.3).** Long device rows had diffusion farther
  from the nearest well or substrate tap than the latch-up rule allows. Fix: tap
  strips within the rule's distance along each row.
- **Floating dummy capacitors.** The ring of dummy MIM units first had its plates
  unconnected. Fix: each dummy's top plate goes down to its own bottom plate beside the
  capm, and both sit on vss.
- **via4 landing.** The via4 cuts from the met4 plate tracks to the met5 buses lacked
  the enclosure that the rules ask of their landing. Fix: larger met4 and met5 landing
  pads around each via4.

- **Offset from an unmirrored layout.** The top-plate and phase tracks of the drawn
  integ1 are not mirrored about the differential path (x1p to vss 89 fF against x1n 56 fF,
  p1e to vgn 1.5 fF against vgp 0.08 fF, p2b to v1 4.1 fF against v1b 0.26 fF). The
  charge-ratio testbench on the extraction reads -0.95 mV of input-referred offset at tt,
  and +0.05 mV on a copy with every coupling and its mirror set to their mean, so the
  layout causes most of the 0.107% FS dc_error. Fix: the compact redraw mirrors the
  tracks (First integrator layout note, Known asymmetries). Not fixed in this step.

Behavioural model
-----------------

These were met while the model and its block decks were built. Figures come from the
schematic.

- **OTAs at a rail in the model's gain deck under mismatch.** The first model_ota held the
  virtual grounds at vcmi through 1 GH inductors, as ota1_ac and ota2_ac do, so the OTA
  had no feedback at DC. A mismatch sample's offset then drove OTA2 to a rail, at 21 dB to
  28 dB of gain in place of 65 dB, and OTA1 to 42.7 dB. Fix: the held level is vcmi less
  half the differential output, as in ota_offset, so the OTA sits at its offset. The
  figures without mismatch did not move. ota1_ac and ota2_ac keep the old hold, because
  they run without mismatch.

- **SNDR from one noise draw.** Row sndr read one 65,536-clock record with fixed seeds.
  Eight seeds scatter with a standard deviation of 0.35 dB to 0.51 dB, and the single
  record sat 0.48 dB above the mean at tt and 0.61 dB below it at ff_hot. Fix: the model
  takes a seed, and the bench prints the mean of seeds 1 to 8 with its spread.
- **Flicker noise building up during the record.** The six flicker sections started at
  zero, and the 10 Hz section has a time constant of about 40,700 clocks, so its
  low-frequency power was still growing through the record. Fix: each section starts from
  a draw of its settled variance.
- **Noise budget with one white term.** The model folded kT/C and OTA1's white noise into
  one term, and the datasheet put ff_hot's noise down to Cs1 and temperature. OTA1's white
  noise is the largest term at every corner. Fix: separate terms for kT/C (noise1) and
  OTA1's white noise (amplifier1), each printed by the bench.
- **Amplitude scatter understated.** The datasheet gave about 0.5 dB for the ideal loop
  against the fourth digit of the amplitude. Over 0.49 FS to 0.51 FS in 1e-4 FS steps,
  neighbouring amplitudes differ by up to 2.3 dB (standard deviation 0.65 dB). Fix: the
  figure is corrected, and ``python3 -m shelter.model amplitudes`` measures it.

Testbenches
-----------

- **Supply ammeters slowed the whole circuit over tenfold.** The first power testbench
  split the supply with zero-volt sources in series with one source. At tt, 64 clocks
  did not finish within 30 minutes, and a 2 µs cut had not finished after 7 minutes of
  CPU, against 25 s for the same cut with one supply source per block. Fix: each block
  has a supply source of its own.
- **Supply currents ring between time points.** An ideal source driving a capacitive
  node rings from one time point to the next under the trapezoidal rule, by ±50 µA
  through p2. A median of the points read -12 µA and +35 µA for the clock generator at
  ss_hot. Fix: every supply figure is taken from the integrated charge, in which the
  ringing cancels.
