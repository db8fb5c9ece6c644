CPU record
==========

CPU time is a budget measured once, not a timed test. The figures below are the wall
time of each ngspice run in one `signoff run signoff/modulator.toml` on this machine
(8 cores, one thread a run, eight runs at a time), from the clean-clone CI run of this
revision. Each run is single-threaded, so its wall time is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Plan at ss_cold
   * - modulator_dc (256 clocks)
     - 787 s
     - 776 s
     - 836 s
     - 737 s
     - 7 min
   * - wakeup (448 clocks)
     - 1272 s
     - 1289 s
     - 1395 s
     - 1255 s
     - 12 min
   * - integ1_step
     - 87 s
     - 99 s
     - 102 s
     - 94 s
     - 1 min
   * - clkgen_tran
     - 85 s
     - 84 s
     - 81 s
     - 78 s
     -
   * - ota1_ac
     - 29 s
     - 22 s
     - 56 s
     - 19 s
     - seconds
   * - ota2_ac
     - 12 s
     - 10 s
     - 27 s
     - 8 s
     - seconds
   * - comparator_tran
     - 22 s
     - 22 s
     - 24 s
     - 25 s
     -
   * - powerdown
     -
     -
     -
     - 6 s
     - 1 min

The whole check took 26.5 minutes of wall time in a clean clone, within the 30 minutes
planned for CI on 8 cores and well within the 120 minutes allowed. The signoff run itself
took 25 minutes. The wake-up bench at ss_cold sets the wall time. modulator_dc and
wakeup run longer than planned (14 and 23 minutes at ss_cold against 7 and 12), so their
`minutes` are 22 and 36, and wakeup keeps its 448 clocks for now. A 2-core machine would
need about twice the wall time. The combiner's OpenROAD flow took about one minute, and
the two planted faults 20 s together.

The whole-circuit benches use a 5 ns print step, because ngspice also caps the time
step at the print step, and `set xtrtol=3` in place of the 1 that the combiner's XSPICE
devices would force. 256 clocks at tt took about 34 minutes with a 0.5 ns step and
trtol 1, 8.5 minutes at trtol 7 and 13 minutes at trtol 3.

Drawn first integrator
----------------------

The table above was measured on the schematic, before integ1 was drawn. Since then every
bench that instantiates integ1 simulates its extraction, which holds each gate finger as
its own device and about 1,000 wiring capacitors. One `signoff run signoff/integ1.toml`
on one core took 8.5 minutes: about 130 s for each integ1_step run, against about 90 s on
the schematic, and 7 s, 4 s and 3 s for DRC, LVS and the extraction. modulator_dc at
ss_cold took 1,066 s alone on the extraction, 27% more than the 836 s above and within
its 22-minute limit. At the same ratio wakeup at ss_cold would need about 30 minutes of
its 36.
