Corners and crossings
=====================

Sign-off runs every row at the four corners of the specification (tt, ss_hot, ss_cold and
ff_hot). ``make corners`` runs each block's short bench once more at the crossings that the
specification's ranges allow, outside CI, through the extra corners of sweeps/sweeps.toml:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 125 C
     - high
   * - ff_cold_high_rc
     - ff
     - 1.98 V
     - -40 C
     - high

The short benches are ota1_ac, ota2_ac, integ1_step, switch_sweep, clkgen_tran,
comparator_tran, cs1_charge, charge_ratio and powerdown. It then runs the whole modulator
(modulator_dc) at ss_cold at 0 FS and -0.25 FS, the inputs that design review case R1 asks
for beside the +0.25 FS of CI.

Results
-------

The short-bench figures come from one run of the first part of ``make corners`` (three jobs),
made before the charge-ratio deck took its 5 ns print step; charge_ratio was then run again
at the crossings with that step, and its figures below are from that run. The first
integrator is its extracted layout, every other block its schematic.

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Status
   * - integ1_settle
     - at most 100 ns
     - 67.4 ns
     - ss_hot_low_rc
     - met
   * - ota1_gain
     - at least 60 dB
     - 66.5 dB
     - ff_hot_low_supply
     - met
   * - ota1_pm, ota1_cm_pm
     - at least 60 deg, 45 deg
     - 77.3 deg, 85.3 deg
     - ff_cold, ff_hot_high_rc
     - met
   * - ota2_pm, ota2_cm_pm
     - at least 60 deg, 45 deg
     - 78.0 deg, 78.0 deg
     - ff_cold, ff_hot_high_rc
     - met
   * - powerdown_current
     - at most 5 uA
     - 0.026 uA
     - ff_hot_high_rc
     - met
   * - cs1_min
     - at least 0.5 pF
     - 0.509 pF
     - low capacitance
     - met
   * - input_switch
     - at most 23 kohm
     - 0.92 kohm
     - ss_hot_low_rc
     - met
   * - reference_switch, virtual_ground_switch
     - at most 975 ohm
     - 646 ohm, 566 ohm
     - ss_cold_high_supply, ss_hot_low_rc
     - met
   * - bootstrap_stress
     - at most 1.98 V
     - 1.993 V
     - ff_hot_high_rc
     - missed at the four 1.98 V crossings (1.987 V to 1.993 V)
   * - nonoverlap, early_phase, comparator_window
     - at least 2 ns, 1 ns, 2 ns
     - 3.54 ns, 1.35 ns, 3.56 ns
     - ff_cold
     - met
   * - powerdown_phases, comparator_decisions
     - 1, 0
     - 1, 0
     - every crossing
     - met

Other figures at the crossings:

- OTA2's DC gain, which has no row, falls to 61.4 dB at ff_hot_low_supply.
- The comparator decides 1 mV within 1.38 ns at ss_cold_low_rc on a square clock and
  within 1.27 ns on the pc pulse, which is 8.1 ns wide there. Its kickback is at most
  4.6 mV.
- The fitted product 2 (Cs2/Cr2) (Cs1/Ci1) lies between 0.9948 (ff_hot_low_supply) and
  0.9967 (ff_hot_high_rc), against 0.9960 at tt, so the e1-cancellation error is 0.3% to
  0.5% at every crossing. The same decks at a 0.5 ns and a 1 ns print step scatter the
  product by up to 0.15% at ss_cold_low_rc and ff_hot_low_supply, with no trend toward the
  short step, so differences below that are the integration's, not the circuit's.
- The power-down current is at most 26 nA, at the high temperature with the fast process.

The whole modulator at ss_cold, from ``signoff sim sweeps/sweeps.toml modulator_dc --corner
ss_cold --at vin_fs=0,-0.25 --samples 0``, the second part of ``make corners``, run on its
own at this revision with the extracted first integrator:

.. list-table:: modulator_dc at ss_cold
   :header-rows: 1

   * - Input
     - Decoded
     - Error
     - Decisions lost (against x, held)
     - e1 cancellation
     - Cs2/Cr2 path
     - Power
   * - 0 FS
     - -0.00043 FS
     - 0.043% FS
     - 0, 0
     - 1.0009
     - 1.9991
     - 0.365 mW
   * - -0.25 FS
     - -0.25043 FS
     - 0.043% FS
     - 0, 0
     - 0.99578
     - 1.9908
     - 0.365 mW

Every modulator_dc row is met at both inputs. Each run took about 890 s of wall time, two at
a time at the lowest priority beside a clean-clone CI run.

The only row missed is bootstrap_stress, whose limit equals the supply at the 1.98 V
crossings. It stays in signoff/pending with its attempts in doc/failures.rst.
