First integrator layout
=======================

The first integrator (integ1 with ota1, its CMFB, the bootstraps and the DAC gates) is drawn
by layout/integ1.py with klayout.db alone. The script draws its own transistors, taps,
cap_mim_m3_1 units and via stacks, so no kit PCell is needed. `make gds` writes
build/gds/integ1.gds, and `make layout` draws it, runs `signoff run signoff/integ1.toml`
and renders doc/integ1_layout.png.

.. image:: integ1_layout.png

Floorplan
---------

Every block is a row of devices whose pins face one wiring channel, with one met2 track a
net in a fixed order and straight met1 drops to it. A block's ports leave their tracks on
met3. The blocks then sit side by side under a common channel, and the capacitor array sits
above that channel and comes down to it on met4:

- eight bootstrapped switches (two for the inputs, two reset clamps of the OTA outputs and
  four CMFB refresh switches), each with its 10 um boost capacitor;
- the DAC gates, reference switches and top-plate switches;
- OTA1 in four rows between three channels: folding sinks, NMOS cascodes with the small
  reset and CMFB switches, input pair with the PMOS cascodes, tail with the top sources;
- the CMFB sense and refresh capacitors.

Matching
--------

- The input pair is one diffusion of 20 fingers in ABBA order, common centroid, with the
  tail strips shared and each drain shared by two fingers of the same device. Its own
  n-well is tied to the tail, as in the schematic.
- The folding sinks (28 fingers) and the top sources (10 fingers) are interdigitated the
  same way, and the CMFB sources (4 fingers) too. The cascodes are drawn as mirrored
  neighbours.
- Cs1 and Ci1 are 8.4 um units in five rows of eight, in the order Ci1p, Ci1n, Cs1, Ci1n,
  Ci1p from top to bottom. The middle row holds the Cs1 units as P P N N N N P P, so every
  group has its centroid at the array's centre. A ring of dummy units with both plates on
  vss surrounds them.
- Each MIM has its top plate (capm) on the node that the schematic gives it: the virtual
  grounds vgp and vgn for Ci1, tp and tn for Cs1, and the boosted node in each bootstrap.
  The met3 bottom plates are on the driven nodes.
- Each active row sends its top plate to a met4 track in the gap beside it, and the tracks
  reach met5 buses at the sides of the array, vgn and tp on the left and vgp and tn on the
  right, so the virtual grounds mirror each other. The bottom plates go down through via2
  to met2 lines under the array.

Checks
------

The schematic sizes are drawn as written, so no device size was changed. The extraction
has about 220 fF of wiring and plate parasitics on each virtual ground (vgp 218 fF, vgn
223 fF) and 2.74 pF in all.

.. list-table:: `signoff run signoff/integ1.toml` in the clean-clone CI run of commit 2b702ef, extracted layout
   :header-rows: 1

   * - Item
     - Result
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
   * - LVS
     - match
   * - Area (bounding box)
     - 71,883 um²
   * - Wiring capacitance (integ1.wiring_fF)
     - 2,738 fF
   * - integ1_settle at tt, ss_hot, ss_cold, ff_hot
     - 56.4, 75.4, 64.7, 54.3 ns (limit 100 ns)
   * - Planted fault integ1_cs_unit_wrong_plate
     - caught by lvs

Each integ1_step run on the extraction takes about 150 s of CPU, against about 90 s on the
schematic. DRC, LVS and the extraction take about 5 s each.
