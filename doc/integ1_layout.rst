First integrator layout
=======================

The first integrator (integ1 with ota1, its CMFB, its reset sequencer, the bootstraps and
the DAC gates) is drawn by layout/integ1.py with klayout.db alone. The script draws its own
transistors, taps, cap_mim_m3_1 units and via stacks, so no kit PCell is needed. `make gds`
writes build/gds/integ1.gds, and `make layout` draws it, runs `signoff run
signoff/integ1.toml` and renders doc/integ1_layout.png.

.. image:: integ1_layout.png

Floorplan
---------

Every block is a row of devices whose pins face one wiring channel, with one met2 track a
net in a fixed order and straight met1 drops to it. A block's ports leave their tracks on
met3. The blocks then sit side by side under a common channel, and the capacitor array sits
above that channel and comes down to it on met4. From left to right:

- the x1p reset clamp and the vinp input switch, each a bootstrapped switch with its 10 um
  boost capacitor;
- the DAC gates, reference switches and top-plate switches;
- OTA1 in four rows between three channels: folding sinks, NMOS cascodes with the input
  clamps, input pair with the PMOS cascodes, tail with the top sources;
- the CMFB block, flanked by its four bootstrapped refresh switches, two on each side;
- the vinn input switch, the x1n reset clamp and the bootstrapped short between x1p and x1n;
- the reset sequencer (the rst inverter, four latches of nor2 gates and the clearb inverter).

CMFB block
----------

The sense and refresh capacitors form one row with their plates up into the block's own
channel, and the CMFB switches (sharectl, chargebias, resetctl and the four precharge
switches) form a row above it with their pins down into the same channel. refr therefore
never leaves the block, and each refresh half runs only from its units to the bootstrap
beside the block.

- refr has ctl and vbp as its neighbours. The phase tracks are at the top of the channel,
  where only the switch pins cross the other tracks, so refr sees p1 and p2 equally.
- A vss track runs the length of the block between ctl and the refresh halves.
- In the common channel ctl and the refresh halves sit low, between bias tracks, and rst,
  rstb, clear and clearb sit 16 tracks above ctl.

A charge coupled onto refr while its switches open lands on the control node every clock,
so a difference between its coupling to p1 and to p2 moves the settled common mode. With
the switches in the amplifier and the refresh halves running the width of the integrator, refr
carried 4.4 fF to p1 against 0.9 fF to p2, and OTA1 settled 22 mV to 28 mV below vcm at
ff, 1.98 V, -40 C.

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

Known asymmetries
-----------------

The layout is not yet mirrored about the differential signal path, and we keep the cases
here until the compact redraw mends them.

- Every interdigitated row ends on the same device at both ends: inp in the input pair,
  xsinkp in the folding sinks and topp in the top and CMFB sources. The edge fingers see a
  different diffusion and poly neighbourhood from the inner ones, so their mismatch falls on
  one side. No row has dummy end fingers.
- The top-plate tracks are not mirrored. `python3 -m shelter.symmetry
  build/extracted/integ1.spice` pairs each extracted coupling with its mirror image (vinp,
  bp, tp, vgn and x1p against vinn, bn, tn, vgp and x1n, v1 against v1b, and the OTA's and
  CMFB's P and N nodes) and lists the largest differences:

.. list-table:: Largest P and N side differences of the extraction, fF
   :header-rows: 1

   * - Coupling
     - fF
     - Mirror
     - fF
   * - x1p to vss
     - 89.27
     - x1n to vss
     - 56.40
   * - vgn to vss
     - 36.72
     - vgp to vss
     - 25.28
   * - tn to vgp
     - 14.61
     - tp to vgn
     - 6.58
   * - x1n to vbpc
     - 17.22
     - x1p to vbpc
     - 9.73
   * - bn to x1n
     - 11.37
     - bp to x1p
     - 5.19
   * - bp to x1n
     - 7.38
     - bn to x1p
     - 1.99
   * - vgn to tail
     - 11.83
     - vgp to tail
     - 7.14
   * - vgp to x1p
     - 4.95
     - vgn to x1n
     - 0.51
   * - v1 to p2b
     - 4.06
     - v1b to p2b
     - 0.26
   * - vgp to vcmi
     - 4.81
     - vgn to vcmi
     - 1.03
   * - bn to p1e
     - 1.74
     - bp to p1e
     - 0.13
   * - vgn to p1e
     - 1.49
     - vgp to p1e
     - 0.08

We measured what the asymmetry costs with the charge-ratio testbench (both stages for
sixteen clocks after reset, tt) on the extraction and on a copy in which each coupling and
its mirror were set to their mean (`python3 -m shelter.symmetry ... --write`). It ran at
+0.6 FS and, with the deck's two input sources swapped, at -0.6 FS. The stage-1 fit over
the sixteen clocks gives the input as the integrator sees it, so the two inputs separate
an offset from a gain error.

.. list-table:: Cost of the asymmetry, charge-ratio testbench at tt on the extraction of the committed layout
   :header-rows: 1

   * - Figure
     - Extracted
     - Mirrored means
   * - Stage-1 input at +0.6 FS, mV
     - 598.86
     - 599.69
   * - Stage-1 input at -0.6 FS, mV
     - -600.77
     - -599.60
   * - Input-referred offset, mV
     - -0.95
     - +0.05
   * - Input gain
     - 0.99969
     - 0.99941
   * - 2 (Cs2/Cr2) (Cs1/Ci1) at +0.6 / -0.6 FS
     - 0.99624 / 0.99583
     - 0.99664 / 0.99497

The asymmetry costs about 1 mV of input-referred offset (0.1% FS), which is most of the
0.107% FS dc_error that the sign-off reads at tt. Its effect on the e1 cancellation
product lies within the fit's own repeatability (0.0009 between the two inputs of one
netlist), and on the input gain within 0.03%. The couplings from p1e to bn and vgn and from
p2b to v1 inject charge onto one side only at each phase edge, and they are the likely
source of the offset. The compact redraw must mirror these tracks.

Checks
------

The schematic sizes are drawn as written, so no device size was changed. The table gives
the extracted wiring of the nodes that set OTA1's common mode, before and after the CMFB
block was drawn.

.. list-table:: Extracted wiring capacitance, fF
   :header-rows: 1

   * - Node
     - Total before
     - Total now
     - To p1 / p2, before
     - To p1 / p2, now
   * - refr
     - 57.2
     - 25.3
     - 4.38 / 0.90
     - 0.29 / 0.31
   * - rpa, rpb, rna, rnb
     - 69.5, 64.6, 58.7, 49.9
     - 17.5, 21.8, 18.6, 21.6
     - (rpa to p1b 9.7, rna to p2b 7.5)
     - 0.42 at most to any phase
   * - ctl
     - 74.3
     - 54.3
     - (rst 1.15, rstb 2.83)
     - (rst and rstb under 0.01, clear 0.42)

.. list-table:: `signoff run signoff/integ1.toml`, extracted layout, with the CMFB block drawn
   :header-rows: 1

   * - Item
     - Result
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
   * - LVS
     - match
   * - Area (bounding box)
     - 89,671 um²
   * - Wiring capacitance (integ1.wiring_fF)
     - 3,101 fF
   * - integ1_settle at tt, ss_hot, ss_cold, ff_hot
     - 56.7, 75.9, 65.2, 54.7 ns (limit 100 ns)
   * - Planted fault integ1_cs_unit_wrong_plate
     - caught by lvs

The area grew from 71,883 um² with the reset sequencer, the short and the CMFB block.
The whole run took 534 s of CPU on one core, most of it in the four integ1_step runs. DRC,
LVS and the extraction take about 10 s each.
