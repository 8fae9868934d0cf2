=============================
koupresetpll oscillator core
=============================

The oscillator core vco_core is drawn by one Tcl script, layout/vco_core.tcl,
which Magic runs in batch mode with the kit's magicrc (`make layout`). Every
device is a kit generator cell with the sizes read from circuits/vco_core.spice,
so a change of size in the schematic is drawn again with no edit of the
script. The coil stays a pi model outside the drawn cell (circuits/coil_pi.spice).

1. Floorplan
============

The core is one column of device slots on either side of a vertical channel
of metal 3 trunks, one trunk a net, and the two sides are mirror images about
the channel. From the tank ports down, the slots hold the cross-coupled pairs
(each pair in common-centroid halves), the varactors and their coupling MIMs,
the four bank bits with their split switches, and below them the tail mirror,
the gate reference, the bias filter and the bank inverters. outp and outn
leave as 6 um metal 5 pads at the top edge, where the coil connects, and
every other port is a metal 3 label at the bottom edge. Every device sits in
its generator's guard ring, and the substrate is tied to vss alone.

.. image:: plots/vco_core_layout.png

The plot is drawn from build/layout/vco_core.gds by layout/plot.py with the
KLayout module, turned by 90 degrees so that the tall core fills a wide
picture (the tank ports are at the left).

2. Checks
=========

The drawn core has its own configuration, signoff/vco_core.toml, which holds
it to the locked core_swing row and runs the kit's checks on it. The table
below gives the checks of `signoff run signoff/vco_core.toml` at the commit
named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Check
     - Result
   * - drc
     - The kit's KLayout deck finds no violation. Magic's full rules report
       licon.16 (uncontacted tap) once for every varactor gate region, which
       the kit generator's own cap_var_lvt cell also gets, so the item stands
       on signoff/pending as a tool row. layout/taps.py, run by make layout,
       stands in and finds every merged tap shape of the GDS contacted.
   * - lvs
     - Magic's extraction matches the schematic, sizes within 1 %.
   * - pex
     - Capacitance only, as the benches simulate it.
   * - faults
     - vco_core_layout_slip (tests/faults/vco_core_layout.patch) drops the
       via stacks of the straps that change layer at the column edge, and
       fails lvs.

The area is 69,132 um2 (156.8 x 442.6 um in Magic).

3. Extracted netlist for simulation
===================================

Magic extracts every finger and every varactor gate as its own device, 384
devices against the schematic's 56, and a transient on that netlist runs four
to five times slower. `make extract` therefore writes
build/layout/vco_core_merged.spice from signoff's extraction with parallel
fingers of one model, size and net set merged into one device with m, and
with each merged device named after the schematic's device on the same nets
(layout/merge.py). Every capacitor is kept. signoff/koupresetpll.toml names
this netlist for vco_core, so every bench of the PLL simulates the extracted
core, and signoff's pex check holds it to the schematic.

4. Tank parasitics
==================

Extraction puts about 220 fF on each tank node, against the 6 fF that the
schematic carried as a wire load. The table below splits the capacitance of
outp by the net on the other side (build/extracted/vco_core.spice, make
extract at the commit of the README's results); outn is its mirror image
within 2 %.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Other net
     - fF
   * - vss (substrate, guard rings, supply straps)
     - 64.7
   * - varactor gates gpa and gpb (in parallel with the coupling MIMs)
     - 54.1
   * - tail (pair wiring)
     - 25.9
   * - bank plates xp0 to xp3 (in parallel with the bank MIMs)
     - 42.4
   * - outn
     - 19.1
   * - vdd
     - 10.0

Most of it sits in the devices' own wiring and in the metal over each MIM.
Making the tank trunks half as wide saved only 25 fF.

5. Band edges, schematic and extracted
======================================

The table below gives every band's edges at tt and 27 C, on the schematic
(build/t27s, signoff sim with --schematic) and on the extracted core
(build/t27e), both with the re-centred sizes. The lower edge is at 0.35 V and
the upper at 1.35 V. The schematic alone is no longer centred: no band of it
reaches down to 5.0 GHz.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Band
     - Schematic low (GHz)
     - Extracted low (GHz)
     - Change (%)
     - Schematic high (GHz)
     - Extracted high (GHz)
     - Change (%)
   * - 0
     - 6.275
     - 5.394
     - -14.0
     - 6.544
     - 5.544
     - -15.3
   * - 1
     - 6.146
     - 5.330
     - -13.3
     - 6.400
     - 5.476
     - -14.4
   * - 2
     - 6.048
     - 5.269
     - -12.9
     - 6.291
     - 5.411
     - -14.0
   * - 3
     - 5.931
     - 5.210
     - -12.2
     - 6.161
     - 5.347
     - -13.2
   * - 4
     - 5.869
     - 5.159
     - -12.1
     - 6.092
     - 5.293
     - -13.1
   * - 5
     - 5.761
     - 5.102
     - -11.4
     - 5.974
     - 5.233
     - -12.4
   * - 6
     - 5.680
     - 5.049
     - -11.1
     - 5.884
     - 5.175
     - -12.0
   * - 7
     - 5.582
     - 4.996
     - -10.5
     - 5.777
     - 5.119
     - -11.4
   * - 8
     - 5.551
     - 4.961
     - -10.6
     - 5.742
     - 5.081
     - -11.5
   * - 9
     - 5.459
     - 4.910
     - -10.1
     - 5.642
     - 5.027
     - -10.9
   * - 10
     - 5.390
     - 4.862
     - -9.8
     - 5.566
     - 4.976
     - -10.6
   * - 11
     - 5.306
     - 4.814
     - -9.3
     - 5.474
     - 4.926
     - -10.0
   * - 12
     - 5.261
     - 4.774
     - -9.3
     - 5.426
     - 4.883
     - -10.0
   * - 13
     - 5.183
     - 4.728
     - -8.8
     - 5.340
     - 4.834
     - -9.5
   * - 14
     - 5.123
     - 4.685
     - -8.5
     - 5.276
     - 4.789
     - -9.2
   * - 15
     - 5.050
     - 4.642
     - -8.1
     - 5.197
     - 4.743
     - -8.7

Extraction lowers the top bands by up to 15 % and the bottom bands by 8 to
9 %, because the fixed capacitance it adds weighs more against the smaller
bank capacitance of the top bands.

6. Re-centring
==============

The bands were re-centred on the extracted core's own measurements at every
corner and temperature end (bench vco, runs build/e1, build/e2 and build/e3).
The first extracted run, with the schematic's sizes, reached only 4.70 to
5.10 GHz at the top and left the bands of ss apart (overlap -8 %). The table
below lists what was changed and why.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Change
     - Reason
   * - coil
     - 2.0 to 1.49 nH, Q kept at 11
     - brings the top band edge back above 5.125 GHz with margin
   * - varactors
     - m = 26 to 36, coupling MIMs 13 to 15.3 um
     - keeps the gain at lock above 100 MHz/V against the larger fixed
       capacitance, so calibration keeps more than 4 counts between codes
   * - bank units
     - bit 0 4.3 to 4.6 um, bit 1 4.27 to 4.33 um, bit 2 4.26 to 4.17 um,
       bit 3 4.25 to 4.1 um
     - equal steps, since the plates' own parasitics differ by bit
   * - tail mirror
     - ratio 33.75 to 44
     - keeps the tank swing at ss with the smaller coil

The loop figures follow from the extracted core's own gain at each corner,
which the model and loop benches measure. pll_ctrl's pump-trim thresholds
were recomputed from the new runs and are unchanged, because they follow
the DAC step between codes 8 and 56 (0.650 V at tt and -40 C, 0.659 V at
105 C, make cases) and the loop's 150 MHz/V design point, neither of which
moved.
