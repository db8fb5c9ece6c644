Mismatch
========

The matching that the behavioural model will need is measured on short benches with the
kit's mismatch models, one fixed seed a sample, at the typical corner. ``make mismatch``
runs them through ``signoff sim sweeps/sweeps.toml ... --samples 30``. The offset figures
below come from one such run of 30 samples, made before the charge-ratio deck changed; their
decks have not changed since. The charge-ratio figures come from ``signoff sim
sweeps/sweeps.toml charge_ratio --corner tt --samples 30`` on this revision, with the step
control of the whole-circuit decks (benches/step_control.inc at trtol 7) and a 5 ns print
step, and the nominal column from the same deck without mismatch (``--samples 0``). The
first integrator is its extracted layout and every other block its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Nominal
     - Range over 30 samples
     - Sigma
   * - Cs1/Ci1
     - charge_ratio
     - 0.24995
     - 0.24982 to 0.25008
     - 0.00005
   * - Cs2/Cr2
     - charge_ratio
     - 1.9925
     - 1.9858 to 1.9939
     - 0.0020
   * - Cd2/Cr2
     - charge_ratio
     - 0.49938
     - 0.49810 to 0.50037
     - 0.0005
   * - 2 (Cs2/Cr2) (Cs1/Ci1)
     - charge_ratio
     - 0.99603
     - 0.99288 to 0.99672
     - 0.0009
   * - OTA1 input offset
     - ota_offset
     - 0
     - -3.9 mV to 4.8 mV
     - 2.1 mV
   * - OTA2 input offset
     - ota_offset
     - 0
     - -17.1 mV to 12.0 mV
     - 6.8 mV
   * - Comparator input offset
     - comparator_offset
     - 0
     - -25.1 mV to 18.4 mV
     - 11.9 mV

How each is measured:

- charge_ratio runs both stages for 17 clocks after a six-clock reset at +0.6 FS and fits
  the integrator steps to v1, v2 and x1 (shelter/ratios.py). The fit starts one clock after
  reset release, because the first transfer also moves each virtual ground from its clamp
  to the level that the OTA's offset sets. The ratios are those of the transfers that the
  circuit really makes, so they include switch charge and incomplete settling as well as
  the capacitors.
- ota_offset holds each OTA in unity differential feedback at DC, its control node
  following the output common mode, and reads the differential output.
- comparator_offset bisects the input over 16 single decisions from the precharged state.

What it costs
-------------

The first stage's error leaks into the output by the error δ of the product from 1, at
δ² · 5.2e-7 V² with first-order shaping. The worst sample (δ = 0.0071) leaks 2.6e-11 V²,
1.9% of the 1.4e-9 V² in-band noise budget, so mismatch costs less than 0.1 dB of SNDR.
Most of δ is the nominal 0.4% deficit of the transfer of x1 into Cs2, which stays within
0.3% to 0.5% at the crossings in doc/corners.rst; the spread over mismatch adds 0.09%
(sigma). Part of that sigma may be the integration's own scatter, which reached 0.15%
between print steps at two crossings (doc/corners.rst). The row e1_product_mismatch holds every one of 20 samples within 1% in
CI.

The OTA offsets shift the integrator outputs by a few mV and do not enter the decoded
output beyond an input-referred DC offset of about the OTA1 offset (2.1 mV sigma, 0.2% FS
against the 1 V full scale). The DC-error rows of the specification are judged without
mismatch. The comparator offsets only move each integrator's output range by up to 25 mV,
which both loops absorb.

In the model
------------

The model bench runs its block decks with each sample's mismatch, so the model carries
that sample's offsets and coefficients. Over the 20 samples of row sndr_mismatch at tt in
the clean-clone CI run of commit 2b702ef, SNDR at -6 dBFS lies between 80.51 dB and
81.69 dB, against 81.12 dB without mismatch and the stretch limit of 70 dB. The samples'
comparator offsets reach 25 mV, OTA2's offset 17 mV and OTA1's 5 mV. The model's decode
moves with the OTA1 offset as an input offset and not with the comparator offsets, as its
tests check.
