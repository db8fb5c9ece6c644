Shelter-sigma datasheet
=======================

Shelter-sigma is a fully differential MASH 1-1 switched-capacitor delta-sigma modulator in
SKY130. It converts a ±1.0 V differential input at a 0.9 V common mode in a 10 kHz band at a
2.56 MHz clock (OSR 128), from 1.62 V to 1.98 V and -40 °C to 125 °C. Each of its two stages
is a first-order loop with a single-bit StrongARM quantizer, so each stage is stable for any
in-range input and any starting state, and wake-up is a reset followed by a fixed 64 clocks.
The coefficients are power-of-two capacitor ratios (Cs1/Ci1 = 1/4, Cs2/Ci2 = 1/2,
Cd2/Ci2 = 1/8, Cr2/Ci2 = 1/4), and the digital combiner forms
y[n] = v1[n-1] + 2 (v2[n] - v2[n-1]), in which the first stage's quantization error cancels.

Ports
-----

The analog core is the subcircuit ``modulator`` (circuit/modulator.sp).

=============  ==========  =================  =====================================================
Port           Direction   Level              Function
=============  ==========  =================  =====================================================
vinp, vinn     input       0.4 V to 1.4 V     signal, ±1.0 V differential full scale at 0.9 V
vrefp, vrefn   input       1.4 V, 0.4 V       reference, 1.0 V differential
vcm            input       0.9 V              signal and OTA output common mode
ibias          input       10 µA              bias current into a diode-connected NMOS
clk            input       2.56 MHz, 50%      sampling (p1) while high, integrating (p2) while low
pd             input       CMOS               power-down, active high
rst            input       CMOS               integrator reset, active high
v1, v2         output      CMOS               quantizer decisions of stages 1 and 2
vdd, vss       supply      1.62 V to 1.98 V
=============  ==========  =================  =====================================================

The combiner is the SystemVerilog module ``combiner`` (rtl/combiner.sv). In the testbenches
it runs inside ngspice through XSPICE d_cosim and Icarus, with rst_n driven as the
complement of rst.

=============  ==========  ==========================================================================
Port           Direction   Function
=============  ==========  ==========================================================================
clk            input       v1 and v2 are sampled on the falling edge
rst_n          input       asynchronous reset, active low, sets y to +1
v1, v2         input       high reads as +1, low as -1
y[3:0]         output      two's complement, y[n] = v1[n-1] + 2 (v2[n] - v2[n-1]), so ±1, ±3 or ±5
=============  ==========  ==========================================================================

Operating conditions
--------------------

=============================  ==========================================================
Item                           Value
=============================  ==========================================================
Supply (vdd)                   1.62 V to 1.98 V, 1.8 V typical
Temperature                    -40 °C to 125 °C
Clock                          2.56 MHz (390.625 ns), 50% duty cycle
Signal band                    10 kHz, OSR 128
Input full scale               ±1.0 V differential at a 0.9 V common mode
Source impedance               1 kohm a side at the input, 50 ohm at the references
Bias current                   10 µA, from a supply of its own
=============================  ==========================================================

Sign-off runs every row at the four corners below. The slow corners also take the kit's
resistors and capacitors high and ff_hot takes them low.

=========  =======  ======  ===========  =========================
Corner     Process  Supply  Temperature  Resistors and capacitors
=========  =======  ======  ===========  =========================
tt         tt       1.8 V   27 °C        typical
ss_hot     ss       1.62 V  125 °C       high
ss_cold    ss       1.62 V  -40 °C       high
ff_hot     ff       1.98 V  125 °C       low
=========  =======  ======  ===========  =========================

Timing
------

The clock generator derives every phase from clk:

==============  ======================================  =======================================================================
Phase           Stage 1                                 Stage 2
==============  ======================================  =======================================================================
p1 (clk high)   Cs1 samples the input                   Cs2 samples x1 and Cd2 samples -v1
p2 (clk low)    Cs1 goes to ±ref by v1 into Ci1         Cs2 and Cd2 return to the mid-point and Cr2 goes to ±ref by v2 into Ci2
==============  ======================================  =======================================================================

- The comparators fire on the pc pulse in the gap before p1, when x1 and x2 are final, and
  their SR latches hold v1 and v2 until the next pulse.
- p1e and p2e fall at least 1 ns ahead of p1 and p2 (bottom-plate sampling), and the two
  families never overlap, with a gap of at least 2 ns.
- The combiner samples v1 and v2 on the falling edge of clk, about 190 ns after they settle.
  On the first edge after reset it uses the new samples in place of the stored ones, so y
  starts at v1 without a false v2 step.

Wake-up follows the same sequence whatever the input or the state left by power-down:

- The host lowers pd and raises rst together, and lowers rst after 8 clocks (3.1 µs). While
  rst is high the OTA inputs are switched to vcmi. Up to the second p1 after the first p2
  (two to three clocks) each OTA's outputs are also switched to vcm and its CMFB control
  node to its bias. For the rest of reset a switch holds the two outputs together while the
  CMFB runs, so the output common mode is at its running level when rst falls.
- Clocks 0 to 63 after pd falls are wake clocks, and data are valid from clock 64.
- A DC input is decoded as a triangular average of 192 samples of y from clock 64, with
  weights rising from 1 to 96 and falling back to 1.

.. image:: plots/wakeup.png

The wake-up plot comes from the wakeup testbench at tt in the clean-clone CI run of commit
bec2ba2, with the drawn first integrator extracted and every other block as schematic. Both
integrators start at full scale from the state that a long power-down leaves, and the input
is +0.9 FS. The upper panel shows the OTA output common modes at the end of each phase
against their settled levels, and the lower one the decode of 192 clocks from each clock
against the settled decode of clocks 256 to 383, with its 1% FS band shaded.

Wake-up timing
~~~~~~~~~~~~~~

.. image:: plots/timing.png

The diagram comes from the power testbench at tt (integ1 extracted, other blocks
schematic, +0.25 FS), drawn by doc/plots.py from the run folder of
``signoff sim sweeps/sweeps.toml power --corner tt``. The modulator starts from the state
of a long power-down, and the host lowers pd and raises rst together.

==============================================  ==========================================
Event                                           Time from the fall of pd (tt)
==============================================  ==========================================
pd falls, rst rises                             0
First pc pulse and p1                           at the first high level of clk
rst falls                                       8 clocks (3.125 µs)
First y other than the reset value +1           8.26 clocks, the first fall of clk after
                                                rst falls
First decisions after reset (clock 8)           8.77 clocks, 8.0 ns after the rise of clk
Data valid for the decode                       clock 64 (25 µs)
==============================================  ==========================================

- In this run pd falls while clk is high, so the clock generator starts at once with a
  p1 of a quarter clock and a pc pulse. A host may lower pd at either level of clk.
- The comparators fire at every pc from the first clock, also during reset, so v1 and
  v2 toggle while rst is high. Their decisions then come from integrator outputs held
  at zero and carry no information. The combiner holds y at +1 while rst_n is low.
- The combiner takes v1 and v2 at each fall of clk, and y changes 2.7 ns later in the
  testbench (the XSPICE bridges add 1 ns each). The first y after reset uses the
  decisions of clock 7, made while rst was still high, which is one more reason why the
  first 64 clocks are not decoded.

Results by corner
-----------------

The figures below come from ``signoff run`` on signoff/modulator.toml and
signoff/integ1.toml in the clean-clone CI run of commit bec2ba2. Every testbench that holds
the first integrator simulates its Magic extraction (capacitance only), because
signoff/modulator.toml gives integ1 its layout, and the blocks around it are schematics with
estimated wire loads. The Source column marks these rows as "integ1 extracted". Note that
signoff's own table for the modulator configuration labels every transistor row "met on the
schematic", although the netlist of each of these testbenches carries the extraction.

==================================================  ============  =======  =======  =======  =======  =================
Figure                                              Limit         tt       ss_hot   ss_cold  ff_hot   Source
==================================================  ============  =======  =======  =======  =======  =================
integ1 settling to 0.05% after a 0.5 V step (ns)    at most 100   56.7     75.9     65.2     54.7     extracted layout
OTA1 DC gain (dB)                                   at least 60   68.8     67.9     67.4     67.9     schematic
OTA1 differential phase margin in p2 (deg)          at least 60   79.7     81.3     82.5     78.4     schematic
OTA1 common-mode phase margin (deg)                 at least 45   86.5     86.7     88.7     85.8     schematic
OTA2 differential phase margin in p2 (deg)          at least 60   80.6     81.4     80.5     80.8     schematic
OTA2 common-mode phase margin (deg)                 at least 45   82.3     81.5     83.0     81.9     schematic
Decoded +0.25 FS DC error (%FS)                     at most 1     0.1074   0.0859   0.0859   0.0430   integ1 extracted
Active analog power (mW)                            at most 0.8   0.421    0.379    0.367    0.478    integ1 extracted
Common modes within 5 mV after enable (µs)          at most 5     1.854    1.269    1.464    1.854    integ1 extracted
Common modes within 5 mV, 40-clock bench (µs)       at most 5     1.854    1.854    1.464    1.464    integ1 extracted
Decode at clock 64 against settled (%FS)            at most 1     0.0283   0.0231   0.0017   0.0017   integ1 extracted
Settled decode against the +0.9 FS input (%FS)      at most 1     0.1442   0.0962   0.0962   0.0962   integ1 extracted
Integrator outputs before reset release (mV)        at most 10    0.009    0.059    0.014    0.011    integ1 extracted
Cs1, one side (pF)                                  at least 0.5  0.585    0.667    0.667    0.509    schematic
Bootstrapped input switch, 0.4 V to 1.4 V (kohm)    at most 23    0.504    0.879    0.560    0.512    schematic
Reference switch to vrefp (ohm)                     at most 975   474      479      568      396      schematic
Virtual-ground switch at vcmi (ohm)                 at most 975   261      566      496      260      schematic
Bootstrap device terminal-pair voltage (V)          at most 1.98  1.832    1.734    1.847    2.004    schematic
Boosted pairs less vdd (V)                          at most 0     -0.053   -0.008   0.011    -0.124   schematic
Gap between the p1 and p2 families (ns)             at least 2    5.38     8.55     7.92     4.27     schematic
Lead of p1e and p2e over p1 and p2 (ns)             at least 1    2.42     4.01     3.30     2.07     schematic
Comparator clock pulse (ns)                         at least 2    5.43     8.70     7.98     4.34     schematic
Stage-2 x1 gain over v2 feedback, fitted            1.98 to 2.02  1.9900   1.9910   1.9910   1.9882   integ1 extracted
2 (Cs2/Cr2) (Cs1/Ci1), fitted                       0.99 to 1.01  0.9957   0.9961   0.9960   0.9952   integ1 extracted
Stage-2 v1 feedback over v2 feedback, fitted        0.45 to 0.55  0.4995   0.4996   0.4995   0.4995   integ1 extracted
==================================================  ============  =======  =======  =======  =======  =================

- The bootstrap device's terminal-pair voltage reads 2.004 V at ff_hot against 1.98 V and is
  recorded out of reach, and the boosted pairs pass vdd by 11 mV at ss_cold. Both are
  listed in signoff/pending.
- The 40-clock wake-up bench also ran at ff, 1.98 V, -40 °C, where the common modes settle
  within 5 mV in 1.854 µs.
- The active-power limit applies at tt alone. The other corners' figures are printed by the
  same testbench and are given for reference.
- The input-switch row is the switch alone, held to 23 kohm so that the path with the 1 kohm
  source stays within 24 kohm. The reference and virtual-ground rows are each held to half of
  the 2 kohm p2 charge path, less the 50 ohm source for the reference switch.
- At every corner the comparators made no wrong decision over inputs from 1 mV to 0.6 V of
  both signs, and every phase was held low in power-down with the clock running (schematic).
- In modulator_dc (clocks 64 to 255) and wakeup (clocks 64 to 382) no decision disagreed with
  the sign of an integrator output 5 mV or more from zero, and none changed while held, at
  every corner (integ1 extracted).
- Over 20 mismatch samples at tt, 2 (Cs2/Cr2) (Cs1/Ci1) ranges from 0.99418 to 0.99892
  against 0.99 to 1.01 (integ1 extracted, charge-ratio deck inside the model bench).

.. image:: plots/integ1_settling.png

The settling plot comes from integ1_step at ss_hot in the clean-clone CI run of commit
bec2ba2 (signoff/integ1.toml), the extracted first integrator at its slowest corner, with
a settle_ns of 75.887 ns. The step starts at the fall of clk that opens a
stretched p2, so the time to settle includes the delay from clk to p2.

The combiner was checked on its RTL and on its routed netlist:

=====================================================  ==========  ==========  ===============
Figure                                                 Limit       Result      Source
=====================================================  ==========  ==========  ===============
Self-checking bench failures                           at most 0   0           RTL
Unknown outputs after reset                            at most 0   0           RTL
Setup slack, slow and fast corners, 5% derate (ns)     at least 0  182.77      routed combiner
Hold slack, slow and fast corners, 5% derate (ns)      at least 0  0.1065      routed combiner
Detailed-route violations                              at most 0   0           routed combiner
=====================================================  ==========  ==========  ===============

Power-down current
------------------

With pd high and the clock running, the supply current is 0.042 µA at ff_hot (1.98 V,
125 °C) against a limit of 5 µA, from the powerdown testbench of the clean-clone CI run of
commit 745886f with integ1 extracted. The testbench wakes the modulator as a host does, runs
it for 8 clocks after reset, raises pd again and averages the current over 8 whole clocks
from 8.75 clocks later, so every latch holds a real state. The figure excludes the bench
bias supply and the combiner. The current falls slowly as the floating integrator nodes
charge toward vdd, to 0.022 µA after a long power-down. Just after entry it is higher at
ss_hot (0.055 µA in a separate run of this step), and after a long power-down it is highest
at ff_hot.

Supply current by block
-----------------------

The power testbench instantiates the blocks of the modulator subcircuit with one supply
source each and runs 64 clocks from the fall of pd at +0.25 FS. Each current is averaged
over clocks 32 to 63, after the common modes have settled. The quiet current is the mean
over the settled part of every phase, from 100 ns after each clk edge to 5 ns before the
next, and the rest of the average is drawn at the switching edges.

======================================  =======  =======  =======  =======
Block, average supply current (µA)      tt       ss_hot   ss_cold  ff_hot
======================================  =======  =======  =======  =======
bias (bias network)                     39.54    39.47    38.26    40.48
clkgen (clock generator)                6.25     5.76     5.40     7.91
integ1 (OTA1, switches, DAC gates)      145.19   145.30   140.94   148.52
of which quiet                          139.64   138.86   135.23   142.51
integ2 (OTA2, switches, DAC gates)      42.38    43.08    41.07    43.90
of which quiet                          39.92    39.89    38.93    40.54
Both comparators                        0.55     0.52     0.48     0.64
Total                                   233.91   234.15   226.15   241.45
Analog power (mW)                       0.421    0.379    0.366    0.478
======================================  =======  =======  =======  =======

The figures come from ``signoff sim sweeps/sweeps.toml power`` at each corner (integ1
extracted, other blocks schematic). The total at tt agrees with the active_power row of
modulator_dc (0.420 mW). The 10 µA of ibias comes from the host's own supply and is not
included. The clock generator and the comparators draw no more than 0.01 µA between the
edges. 94% of the current is quiet, so the power hardly changes with the clock rate.

From the netlists, the quiet currents divide as follows:

- OTA1, 140 µA: 70 µA in the input-pair tail and 35 µA in each folded branch (25 µA
  from the fixed top source and 10 µA from the source under CMFB control).
- OTA2, 40 µA: 20 µA in the tail and 10 µA in each branch (5 µA fixed, 5 µA under CMFB
  control).
- Bias network, 40 µA: five legs mirrored from ibias, the vbp stack (10 µA), the vbpc
  diode (5 µA), the vbn replica (10 µA), the vbnc diode (5 µA) and the vcmi diode
  (10 µA).

Currents that buy no figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are the candidates for a redesign that lowers power. Each is a quiet current.

- **The vcmi leg, 10 µA.** In power-down vcmi is pulled to ground, and the leg is sized
  to recharge the 6.4 pF decoupling and the reset clamps within 2 µs of each wake. While
  the modulator runs, vcmi only serves as the level of the top plates and the OTA input
  clamps, and the decoupling holds it across each sampling edge. A leg of 1 µA to 2 µA
  with a boost during reset, or a vcmi kept charged in power-down, would do the same.
- **The vbp and vbn legs, 10 µA each.** They set gate voltages and carry no load. Each
  runs at the current density of the OTA devices, which a diode of half the width at
  half the current keeps. Their noise reaches every OTA as common mode, because the tail
  and both top sources share vbp and both sinks share vbn, so halving them costs no
  differential noise. This saves 10 µA.
- **The vbpc and vbnc diodes, 5 µA each.** They set the cascode gates. A longer diode at
  a lower current gives the same level, with the headroom trim of vbpc repeated at
  ss_cold and ss_hot.

Together the bias network could give up 20 µA to 25 µA of its 40 µA, 9% to 11% of the
total. The other currents each buy a figure:

- OTA1's 140 µA sets the settling of integ1 (75.4 ns at ss_hot against 100 ns) and the
  white noise of OTA1, which leads the in-band noise. It can be traded against those
  margins (SNDR 81.0 dB against 72 dB at tt), not removed.
- OTA2's 40 µA sets the settling of the second stage, which the fitted stage-2 ratios
  and the e1 cancellation rows hold within 1%. Its noise is shaped to first order, so
  the rows and not the noise bound a cut.
- The switching currents (clkgen 5.4 µA to 7.9 µA, integ1 5.5 µA to 6.4 µA, integ2
  2.1 µA to 3.4 µA, comparators 0.5 µA) charge the switch gates and capacitors, and buy
  the switch resistance, non-overlap and edge rows.

Reference and common-mode currents
----------------------------------

Average currents are over clocks 32 to 63 of the power runs, and the wake figures over
the reset, from the fall of pd to the ninth rise of clk. A positive current flows out of
the host's source into the pin. The peaks come from the testbench's 50 ohm sources and
are given at the resolution of the run. A source of lower impedance gives higher and
shorter peaks for the same charge.

=====================================  ========  ========  ========  ========
Current                                tt        ss_hot    ss_cold   ff_hot
=====================================  ========  ========  ========  ========
vrefp, average (µA)                    2.03      2.28      2.25      1.81
vrefp, peak (mA)                       0.80      0.62      0.62      0.92
vrefn, average (µA)                    -1.82     -2.08     -2.09     -1.60
vrefn, peak (mA)                       -0.59     -0.45     -0.41     -0.72
vcm, average (µA)                      0.000     0.000     0.000     0.000
vcm, peak (mA)                         0.066     0.025     0.051     -0.075
vrefp during reset, average (µA)       2.08      2.02      2.00      1.65
vcm during reset, average (µA)         -4.67     -4.22     -4.07     -5.07
vcm during reset, peak (mA)            0.38      0.19      0.30      -0.54
=====================================  ========  ========  ========  ========

- The references carry the charge of the stage-1 and stage-2 DACs and of the CMFB
  refresh capacitors, about 2 µA from vrefp into the circuit and back out through vrefn.
  The peaks fall at the start of p2, when Cs1 is switched to a reference.
- vcm carries no average current while the modulator runs (below 1 nA). Its peaks of
  25 µA to 75 µA are the charge that the moving OTA outputs couple through the off
  reset clamps. During the first clocks of
  reset the clamps pull both OTAs' outputs from their power-down levels to vcm, so a vcm
  source must sink about 5 µA on average and peaks of up to 0.54 mA.

Input load
----------

The driver sees each input's sampling capacitor (Cs1 with the parasitics of its bottom
plate) charged at the start of every p1 from the reference level that the previous p2
left on it, plus a small charge drawn by the bootstrapped switch whatever the step. The
power runs fit the charge drawn in each clock against that step over clocks 32 to 63:

==========================================  ========  ========  ========  ========
Input load, +0.25 FS                        tt        ss_hot    ss_cold   ff_hot
==========================================  ========  ========  ========  ========
Sampled capacitance, vinp (pF)              0.706     0.786     0.786     0.630
Sampled capacitance, vinn (pF)              0.715     0.798     0.796     0.640
Charge drawn whatever the step, vinp (pC)   0.106     0.102     0.091     0.109
Largest charge in a clock, vinp (pC)        0.547     0.606     0.585     0.506
Peak current, vinp, 1 kohm source (mA)      0.33      0.23      0.20      0.35
Average current, vinp (µA)                  0.272     0.260     0.233     0.278
Average current, vinn (µA)                  0.242     0.236     0.201     0.242
==========================================  ========  ========  ========  ========

- The sampled capacitance follows the corner of the MIM capacitors (0.63 pF to 0.80 pF).
- The loop returns the charge of Cs1 on average, because the mean reference level that
  v1 selects equals the input. So the average input current is the charge drawn
  whatever the step, about 0.1 pC a clock (0.2 µA to 0.3 µA a side), and the input
  has no equivalent resistance in the usual sense. Each clock still draws a kick of up
  to 0.71 pF × 1 V, about 0.8 pC, at the ends of full scale, which the driver must
  settle within p1 (about 185 ns). Through the 1 kohm source and the input switch the
  time constant is 1.1 ns to 1.5 ns.
- At +0.5 FS, the peak of a -6 dBFS sine, the overload runs read 0.286 µA and 0.221 µA
  average at tt, a sampled capacitance of 0.706 pF and 0.715 pF, and a largest charge
  of 0.64 pC in a clock. A -6 dBFS sine at 10 kHz moves by at most 1.2% of full scale
  in a clock, so each clock draws as at DC at the input of the moment, and the average
  current lies between the figures at 0 and ±0.5 FS. The sine was not run on
  transistors, because one period is 256 clocks.

Overload
--------

Beyond ±1 FS the first stage cannot balance its input. v1 stays at one level, x1 ramps
by 0.25 (u - 1) V a clock (0.05 V at 1.2 FS) until OTA1 runs out of swing, and x2
follows to its own limit. Once both stages have saturated, y is +1 at every clock (from
clock 47 at tt), so the output holds full scale and neither wraps nor changes sign. The
32-clock decode of the overload clocks reads above 1 only because it includes the
clocks before saturation. When the input returns, x1 ramps
back by 0.25 (1 - u) V a clock, and the modulator has recovered once both integrator
outputs are back within ±0.5 V, the swing to which the coefficients were scaled. From
then on the loop is in a state that it also reaches in normal operation, so a decode
started there is valid.

The overload testbench runs 120 clocks from the fall of pd: +0.5 FS up to clock 39,
+1.2 FS for clocks 40 to 71 (vinp at 1.5 V and vinn at 0.3 V, the ends of the range
over which the switches are checked), and +0.5 FS again from clock 72.

===================================================  ======  ======  =======  ======
Overload at +1.2 FS for 32 clocks, back to +0.5 FS   tt      ss_hot  ss_cold  ff_hot
===================================================  ======  ======  =======  ======
v1 high in the overload (% of clocks)                100     100     100      100
Largest x1 (V, differential)                         1.673   1.471   1.530    1.750
Largest x2 (V, differential)                         1.756   1.532   1.553    1.936
Clocks until x1 stays within ±0.5 V                  11      9       10       11
Clocks until v1 first falls                          15      13      14       15
Clocks until x2 stays within ±0.5 V (recovery)       15      13      14       17
32-clock decode before the overload (FS)             0.4853  0.4853  0.4853   0.4779
32-clock decode of the overload clocks (FS)          1.0294  1.0441  1.0441   1.0294
32-clock decode from the recovery (FS)               0.4706  0.4706  0.4706   0.4706
===================================================  ======  ======  =======  ======

- The 32-clock triangular decode at +0.5 FS reads within 3% of the input whatever the
  state, so the two decodes show that the output returns to the input's level, not the
  decode's 1% accuracy. Both stages decided no clock against their integrator outputs
  and changed none while held.
- The recovery time grows with the level after the return, as x1 ramps back by
  0.25 (1 - u) V a clock. From the saturated 1.7 V it takes about 5 clocks at 0 FS,
  10 at +0.5 FS and 48 at +0.9 FS, plus about 2 clocks for OTA1 to leave saturation
  and 4 to 6 for x2. Output from the clocks before the recovery must be left out of a
  decode. Only the return to +0.5 FS was run on transistors.
- x1 still grows by 0.01 V a clock at the end of the 32 overload clocks at tt, so a
  longer overload adds up to a clock.
- The input of ``make typical VIN=2`` puts vinn at -0.1 V and vinp at 1.9 V, outside
  the range over which the switches are checked. It is not a rated condition. The
  loop does the same as at 1.2 FS.

Layout
------

Only the first integrator is drawn: integ1 with OTA1, its CMFB, the bootstrapped and
reference switches, the DAC gates and the Cs1 and Ci1 array of 8.4 µm cap_mim_m3_1 units. The
other blocks remain schematics with estimated wire loads. The First integrator layout note
describes the floorplan, the matching and the known asymmetries. In the clean-clone CI
run of commit 745886f, signoff/integ1.toml gave:

- DRC with no violation in the kit's KLayout deck and Magic's rules. Density and antenna
  rules were not run.
- LVS matched.
- An area of 89,671 µm² (integ1.area_um2) and 3,101 fF of extracted wiring capacitance.
- The planted fault (a Cs1 unit on the wrong top-plate track) caught by LVS.

The top-plate and phase tracks are not yet mirrored about the differential path. On the
charge-ratio testbench at tt this costs about 1 mV of input-referred offset, most of the
dc_error at tt, and the compact redraw is to mend it.

.. image:: integ1_layout.png

Model results
-------------

The main figure, SNDR at -6 dBFS in the 10 kHz band, comes from the behavioural model
(model/modulator.sv), because a 65,536-clock spectrum is far beyond a transistor run. The
model is real-number SystemVerilog that steps both stages' difference equations and the
combiner's once a clock in Icarus. At each corner and mismatch sample the model bench
first simulates the blocks on transistors, with the same header and cells as every other
bench, and the model then runs on what they measured:

=====================================  ==================  ===============================================
Parameter                              Block deck          Use in the model
=====================================  ==================  ===============================================
OTA1 and OTA2 DC gain                  model_ota           integrator leak and charge loss
Differential loop crossover in p2      model_ota           linear settling left after 190 ns of p2
OTA1 and OTA2 input offset             ota_offset          offset at each stage's input
Comparator offsets                     model_comparators   quantizer thresholds
OTA1 white and 1/f input noise         model_ota           white noise per clock, 1/f noise in band
Cs1 and Cs2, one side                  model_capacitors    kT/C at the corner's temperature
a1 = b1, a2, d2, b2                    charge_ratio        coefficients, fitted over 16 clocks
=====================================  ==================  ===============================================

The fitted coefficients already carry the loss of finite gain and any incomplete settling,
so the bench divides both out and the model applies them again. Linear settling leaves
less than 1e-10 of each transfer at every corner. Slewing is not modelled; the extracted
first integrator settles to 0.05% in 75.4 ns at ss_hot (row integ1_settle), well inside p2.

The model draws its noise from three seeded generators (stage-1 white noise, stage-2 kT/C
and OTA1 flicker noise). One record gives one draw of that noise, and SNDR moves by up to
1.6 dB from one seed to the next. The bench therefore runs the -6 dBFS record with the
eight seeds 1 to 8, the same at every corner and sample, and row sndr reads their mean.
The bench also prints the sample standard deviation over the eight records (sndr_sd_db)
and the lowest and highest record (sndr_lowest_db, sndr_highest_db).

==========================================  ============  =======  =======  =======  =======
Figure                                      Limit         tt       ss_hot   ss_cold  ff_hot
==========================================  ============  =======  =======  =======  =======
SNDR at -6 dBFS, mean of 8 seeds (dB)       at least 72   81.01    80.40    81.69    79.95
Standard deviation over the seeds (dB)                    0.35     0.43     0.51     0.38
Lowest seed (dB)                                          80.54    79.76    80.78    79.42
Highest seed (dB)                                         81.67    80.93    82.38    80.51
In-band input-referred noise (uV rms)                     24.2     26.6     20.0     29.8
Noise-limited dynamic range (dB)                          89.3     88.5     91.0     87.5
Largest x1 over the seeds, of reference                   0.375    0.375    0.375    0.375
Largest x2 over the seeds, of reference                   0.374    0.374    0.374    0.374
==========================================  ============  =======  =======  =======  =======

The figures come from ``signoff sim`` of the model bench at each corner without mismatch,
in separate runs of this step, with
the block parameters measured on integ1 extracted and the rest schematic. The mean is the
mean of the eight figures in dB. With a single record from the generators' old fixed seeds,
the same blocks gave 81.49, 80.46, 81.64 and 79.34 dB (the bench of the previous step), so a
single record could sit 0.6 dB from the mean either way.

Over the 20 mismatch samples of row sndr_mismatch at tt (a separate run of this step), the
mean of the eight seeds lies between 80.59 dB and 81.06 dB against the stretch limit of
70 dB. The samples' comparator offsets reach 25 mV, OTA2's offset 12 mV and OTA1's 4.3 mV,
and the mean stays within 0.42 dB of its value without mismatch.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The model adds at stage 1's input, each clock, the
differential kT/C of Cs1 over both phases (4kT/Cs1) and OTA1's white input noise from
.noise, sampled with a noise bandwidth of pi/2 times the loop crossover. OTA1's flicker
noise K/f is fitted to its input-referred density at 1 kHz and 1 MHz and enters as six
first-order sections a decade apart, each started from its settled variance. Stage 2 takes
the kT/C of Cs2 at its x1 sampling. In band, the white terms keep 1/128 of their power, K/f
is integrated from the record's third bin (117 Hz) to 10 kHz, and the stage-2 term reaches
y through the combiner's factor of 2, a2/b2 = 2 and first-order shaping, which leaves
(pi^2/3)/128^3 of its power in band. The dynamic range compares the total with a
full-scale sine.

Noise budget
~~~~~~~~~~~~

The model bench prints each term of the in-band input-referred noise (noise_ktc1_uv,
noise_ota1_white_uv, noise_ota1_flicker_uv, noise_stage2_uv) and their total (noise_uv).
The runs are those of the table above.

======================================  =============  =============  =============  =============
Term (uV rms, share of the power)       tt             ss_hot         ss_cold        ff_hot
======================================  =============  =============  =============  =============
OTA1 white noise                        16.96 (49%)    18.98 (51%)    13.90 (48%)    21.24 (51%)
kT/C of Cs1                             14.88 (38%)    16.05 (36%)    12.28 (38%)    18.37 (38%)
OTA1 flicker noise                      8.70 (13%)     9.39 (12%)     7.46 (14%)     9.95 (11%)
Stage 2 (kT/C of Cs2), input-referred   1.44 (0.4%)    1.52 (0.3%)    1.17 (0.3%)    1.80 (0.4%)
Total                                   24.23          26.62          20.03          29.84
======================================  =============  =============  =============  =============

======================================  ========  ========  ========  ========
Block figure                            tt        ss_hot    ss_cold   ff_hot
======================================  ========  ========  ========  ========
OTA1 white input noise (nV/rtHz)        21.94     27.50     16.83     29.32
OTA1 loop crossover in p2 (MHz)         48.73     38.83     55.55     42.75
Cs1, one side (pF)                      0.585     0.667     0.667     0.509
Temperature (C)                         27        125       -40       125
======================================  ========  ========  ========  ========

OTA1's white noise is the largest term at every corner, with about half of the in-band
power, and kT/C of Cs1 comes second with 36% to 38%. Flicker noise gives 11% to 14%, and
stage 2 less than 0.5%, so its OTA and capacitors need no change for noise. ff_hot has the
most noise because both large terms grow there. OTA1's white density rises from
21.9 nV/rtHz at tt to 29.3 nV/rtHz, which the lower loop crossover offsets only in part,
and kT/C grows with the smallest Cs1 (0.509 pF) and 125 C. Each of the two terms grows by
about 25% in rms from tt.

The next gain in SNDR therefore lies in OTA1's white noise. Its term is the white density
squared times pi/2 times the loop crossover, so halving the term in rms needs a quarter of
that product. ``python3 -m shelter.model budget`` reruns the model on a corner's
parameters.txt with the eight seeds, as measured, with OTA1's white term halved in rms
(its power quartered) and without any noise:

==========================================  =======  =======  =======  =======
SNDR at -6 dBFS, mean of 8 seeds (dB)       tt       ss_hot   ss_cold  ff_hot
==========================================  =======  =======  =======  =======
As measured                                 81.01    80.40    81.69    79.95
OTA1 white term halved                      82.08    81.42    82.37    80.94
Gain                                        1.07     1.02     0.68     0.99
Without noise                               83.83    85.66    85.29    84.81
==========================================  =======  =======  =======  =======

Halving the largest term buys about 1 dB at every corner (0.7 dB at ss_cold), and removing
every noise source buys 2.8 dB to 5.3 dB. The figures come from ``python3 -m shelter.model budget`` on the parameters.txt of the
model bench runs above. Note that the row without noise is a single deterministic record, so it carries
the pattern scatter of the noise-free loop described below. The budget added to its
quantization power predicts the seeded means to within 0.7 dB.

Sensitivity to the amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single-bit loop without noise falls into idle patterns that change with the input, so its
SNDR moves with the fourth digit of the amplitude. ``python3 -m shelter.model amplitudes``
runs a 65,536-clock sine record at each amplitude of a sweep. The noise-free loop has the
circuit's coefficients and no other non-ideality, and each point of the tt sweep is the mean
of the eight seeds. All figures are in dB:

==============================  =======  ======  =================  ============
Loop, 0.49 FS to 0.51 FS        Mean     SD      Range              Largest step
==============================  =======  ======  =================  ============
No noise, 1e-4 FS steps         84.89    0.65    83.36 to 86.89     2.30
tt, 8 seeds, 1e-3 FS steps      80.85    0.16    80.44 to 81.12     0.44
==============================  =======  ======  =================  ============

The largest step is the largest change between neighbouring amplitudes. The noise-free
loop moves by up to 2.3 dB between amplitudes 1e-4 FS apart (0.5075 FS to 0.5076 FS), and
by 84.43 dB to 85.84 dB between 0.4999 FS and 0.502 FS. With the noise of the tt corner and
the mean of eight seeds, the figure stays within 80.44 dB to 81.12 dB over the same range,
a spread close to the 0.12 dB that eight seeds with a 0.35 dB standard deviation leave in
their mean. Differences between corners or samples of a few tenths of a dB therefore carry
no meaning, and single noise-free records over 0.49 FS to 0.51 FS span 3.5 dB. The runs are
``python3 -m shelter.model amplitudes`` without noise and on the tt parameters.

The same sweep of the rounded set of Coefficient scaling (a2 = 1, d2 = 1/4, factor 1), also
without noise, gives a mean of 88.31 dB with a standard deviation of 0.61 dB, from 86.70 dB to
90.04 dB, and steps of up to 2.46 dB. The circuit's set therefore costs 3.4 dB against the
rounded one on the mean over amplitude, where the single records at -6 dBFS gave 3.8 dB.

.. image:: plots/spectrum_model.png

.. image:: plots/sndr_level.png

Both plots come from ``make model-sndr`` at tt on commit bec2ba2, which runs the model
bench and then the model on its parameters at levels from -90 dBFS to 0 dBFS in 5 dB steps,
one seed a level. SNDR reads 81.01 dB at -6 dBFS as the mean of eight seeds, 86.74 dB at
0 dBFS, and crosses 0 dB near -89 dBFS.

Coefficient scaling
~~~~~~~~~~~~~~~~~~~

The coefficients follow the histogram method. The unscaled loop (every coefficient 1 and a
digital factor of 1) runs a 60% FS sine for 65,536 clocks with no other non-ideality. Each
integrator is scaled so that the largest magnitude of its output over the record, the 100%
quantile of its histogram, reads 0.5, and each scale is then rounded down to a power of two
so that the swing stays within 0.5. ``make model-sndr`` prints the result and the histograms:

===========  ======  ======  ======  ======  ======  ==============  ======  ======
Set          a1=b1   a2      d2      b2      Factor  Spread          x1      x2
===========  ======  ======  ======  ======  ======  ==============  ======  ======
Unscaled     1       1       1       1       1       1               1.600   1.991
Exact        0.3126  0.8033  0.2511  0.2511  1       3.98
Rounded      1/4     1       1/4     1/4     1       4 (Ci1 : Cs1)   0.400   0.498
Circuit      1/4     1/2     1/8     1/4     2       8 (Ci2 : Cd2)   0.400   0.374
===========  ======  ======  ======  ======  ======  ==============  ======  ======

The spread is the largest over the smallest capacitor of a stage. The circuit keeps stage
1 as rounded but halves a2 and d2. The rounded set puts x2 at 0.498, at the edge of its
range, where OTA2 would need its whole output swing at 1.62 V. With a2 = 1/2 the largest
x2 is 0.374, and the combiner's digital factor becomes b2/(a2 b1) = 2, which doubles the
weight of the shaped stage-2 error in y. With no other non-ideality ``make model-sndr``
reads 85.3 dB at -6 dBFS for the circuit's set against 89.1 dB for the rounded one, so the
margin costs about 4 dB, less than the 6 dB that the doubled weight alone would give. Note that these ideal figures move with the fourth digit of the amplitude, as a single-bit
loop's pattern noise does. Over 0.49 FS to 0.51 FS in 1e-4 FS steps the circuit's set reads
84.89 dB on average with a standard deviation of 0.65 dB, and the rounded set 88.31 dB with
0.61 dB, so the margin costs 3.4 dB, and neighbouring amplitudes differ by up to 2.5 dB. The price in area is a spread of 8 instead of 4.

.. image:: plots/histograms.png

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agreement bench runs the whole modulator on transistors at -0.382 FS for 256 clocks and
the model for 256 clocks on the block parameters that the same run measured at that corner.
Both outputs go through the same triangular decode of 192 clocks from clock 64. At this
input y does not repeat within the decode, so a gain or offset error between model and
circuit moves the two decodes apart.

The decode is blind to much of the model, though. Rerun on the tt parameters of the
agreement bench with one change at a time, the model's decode stays within the 0.5 %FS of
row model_agreement for an input offset from -0.57% to +0.44% FS, an input gain error from
-1.15% to +1.49%, OTA1 gain down to 26 dB, a comparator offset anywhere within ±0.5 FS, a
stage-2 x1 gain error anywhere within ±50%, or 780 times the stage-1 white noise. The bench
therefore also checks the model clock by clock. From clock 64 on, x1 and x2 of each clock
(read at the end of p2) are predicted from the clock before (x1, x2, v1, v2 and the input)
by the model's equations with the corner's parameters, without noise, and the bench prints
the rms and largest error of each prediction in mV (1 V differential is full scale). The
same figures for the model's own record show the size of its noise.

==============================================  ============  ========
Figure                                          Limit         tt
==============================================  ============  ========
Transistor decode (FS)                                        -0.38295
Model decode (FS)                                             -0.38252
Difference (%FS, row model_agreement)           at most 0.5   0.04296
x1 one-step error, transistors, rms (mV)                      0.583
x1 one-step error, transistors, largest (mV)                  0.804
x2 one-step error, transistors, rms (mV)                      1.076
x2 one-step error, transistors, largest (mV)                  1.433
x1 one-step error, model, rms (mV)                            0.068
x1 one-step error, model, largest (mV)                        0.190
x2 one-step error, model, rms (mV)                            0.140
x2 one-step error, model, largest (mV)                        0.400
==============================================  ============  ========

These figures come from the agreement bench at tt (a separate run of this step, integ1
extracted, rest schematic). The transistor errors are about ten times the model's noise,
and a least-squares fit of them shows what the model leaves out:

- The error of x1[n+1] is 0.076 mV + 0.228 mV v1[n] + 0.633 mV v1[n-1], to 3 uV rms. The
  first integrator thus carries 0.25% of each DAC step (0.63 mV of 250 mV) into the clock
  after, which the model, with its single feedback coefficient b1, does not have.
- The x2 error is mostly a constant -1.03 mV a clock, and a fit on x1, v1, v2 and the v1
  of the clock before leaves 15 uV rms. The constant is an offset of about 2 mV at stage
  2's x1 sampling, where the OTA2 offset deck reads none without mismatch. The combiner
  takes the difference of v2, so a stage-2 offset does not reach y.

A stage-1 coefficient error of 1% would give an x1 error of 2.5 mV rms, and a reversed
v1 in either stage an error of hundreds of mV, so the one-step figures see what the decode
cannot.

Later work
----------

- A sinc decimator, which will replace the triangular average used to decode y in the
  testbenches.
- A multi-bit last stage.
