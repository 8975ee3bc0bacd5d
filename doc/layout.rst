Layout
======

brc_core (enable latch, bias and ring) is drawn by ``layout/brc_core.py`` from the
kit's own PCells (library SG13_dev) and written to ``build/gds/brc_core.gds``. The
buffer stays a schematic. ``make layout`` builds the GDS, ``make extract`` the
extracted netlist, and ``make layout-plot`` the picture in
``doc/figures/brc_core_layout.png``. Neither the GDS nor the netlist is committed.

.. image:: figures/brc_core_layout.png

Floorplan
---------

The core is 63.9 um by 151.3 um (9,671 um2). Devices are placed in rows of PCells,
nmos and pmos rows sharing wide Metal1 rails, with a substrate tie under each vss rail
and a 1 um n-well tie in each well. Every source, drain and gate is brought by a
Metal2 stub to a Metal3 track of its net, and nets that run between rows go on Metal4
risers. The script holds the device sizes in one table, the net of each terminal in a
second, and the placement in a third, so it draws exactly the devices of
``cells/brc_core.sp`` and stops if the dac map and the leg sizes disagree.

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Rows
     - Contents
   * - enable
     - the enable latch and its forced reset, with the 54 fF MIM of the reset delay
   * - starving nmos
     - XN4S, XN3S and XN2S side by side, drawn alike
   * - ring
     - S1 (nand), S5, the switches of S2 to S4, and the enable devices on n1 and n3 at
       the two ends, so that every ring node stays within a few um
   * - starving pmos
     - XP4S, XP3S and XP2S side by side, drawn alike
   * - bias
     - cascode gate branch, start-up aid, dac switches and cascode, vbp and vbn diodes
       and their power-down switches, and the vbp, vbn and aid MIMs
   * - reference and dac
     - XREF in one row, then the unit array

Matching
--------

The dac units (0.3 um by 2.5 um, one finger each) form an array of five rows of 11
units with a dummy at each end of every row. The base leg has 36 units and the binary
legs 1, 2, 4 and 8. Each leg's units are placed symmetrically about the centre of the
array, and four places at the corners of the outer rows are dummies, so the array keeps
its outline. The reference diode XREF (15 units of the same size) is the row just
below the array. Dummies have gate, drain and source on vss.

The three starving pairs are drawn alike, side by side, in their own rows just above
and below the ring switches.

Bias lines and supplies
-----------------------

vbp has vdd on both sides along every track and riser, and vbn has vss, so that the
wiring capacitance of vbp is to vdd and that of vbn to vss. Together with the 150 fF
MIMs (vbp to vdd, vbn to vss) this keeps vbp on vdd and vbn on vss through a fast
supply step. The Metal2 stubs of both lines are not shielded. The vbn riser crosses
the ring rows, with vss on both sides.

The MIM capacitors are placed away from the ring nodes, except the ramp capacitor XC4,
whose top plate is n4.

Extraction
----------

``make extract`` runs klayout-pex 0.11.1 (its KLayout-native 2.5D engine, in the venv
``.venv-pex`` on Python 3.12) with the kit's sg13g2 technology, and ``layout/pex.py``
turns its output into the netlist that every row simulates
(``build/pex/brc_core.spice``):

- kpex reads no ``.include``, so the schematic is first written as one file.
- The ptap1 and ntap1 PCells carry recognition texts that make the taps devices and
  the substrate a port. A copy of the GDS without those texts is extracted, so the
  taps are wires and the substrate joins vss.
- MIM capacitors are kept as devices (``--blackbox y``).
- kpex names the devices after the schematic only where the two match, and the
  shorted dac dummies break the match. A first pass finds them, they are added to a
  copy of the schematic, and the second pass names every device. The dummies are then
  dropped.
- Every finger stays a device of its own (kpex's copy of the LVS deck does not combine
  devices), with the w of one finger and ``ng=1``. The kit's models then see the
  narrow-width terms of each 0.15 um finger, as in the schematic.
- Every MOS line gets ``pre_layout=0``, so the models do not add their own estimate
  of the wiring overlap on top of the extracted one.
- The schematic's port order is restored, and the internal nets that the testbenches
  probe (n3, n4, n5, enq, enqb, qb, vbp, vbn) get their names from the
  terminals of matched devices.

The result holds 166 transistor fingers, 5 MIM capacitors and 432 wiring capacitors of
491 fF in all. Magic's extraction of the same GDS, which signoff makes for its own
comparison, holds 566 fF, so the netlist holds 87% of it.

``make extract`` ends with the wiring table of the ring nodes and the bias lines: the sum of
every wiring capacitor of the extracted netlist with a terminal on the net, couplings
counted on both nets (``layout/pex.py wiring``). For this drawing:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - n1
     - 5.89
   * - n2 (``xring.n2``)
     - 3.73
   * - n3
     - 4.79
   * - n4
     - 4.73
   * - n5
     - 3.49
   * - vbp
     - 50.51
   * - vbn
     - 46.40

The ring was sized for 1.5 fF a node. A compact drawing of the ring that reached 1.0 to
1.8 fF a node is described in failure note 13; it is not the drawn core yet.

The finger check (``make dac-check``) compares the dac current, read as the drain
current of the cascode switch XCS in an operating point at tt, 27 C, 1.2 V with en high
and an ideal 10 uA into ibias, from the schematic and from the extracted netlist with
its wiring capacitors dropped. A copy of the netlist with the fingers merged into one
wide device per leg differed by 9 to 13% and failed this check.

.. list-table::
   :header-rows: 1

   * - Code
     - Schematic (uA)
     - Extracted, no wiring (uA)
     - Difference (%)
   * - 0
     - 22.853
     - 22.853
     - 0.000
   * - 7
     - 27.436
     - 27.436
     - 0.000
   * - 8
     - 28.086
     - 28.086
     - 0.000
   * - 15
     - 32.694
     - 32.694
     - 0.000

Sign-off of the layout
----------------------

``signoff/brc_core.toml`` (kind analog) runs the kit's KLayout DRC deck, LVS through
Magic and netgen against ``cells/brc_core.sp``, and simulates the extracted netlist in
its one row (``core_clock``: n1 at the default code, loaded by the first buffer stage,
at the five corners).

The project's own script ``layout/rules.py`` measures two kit rules on the GDS and is
run by the same configuration as a bench with no corners:

- LU.b: the largest distance from any point of an N+ area outside a well to the
  nearest substrate tie, found by a search over every point of each area to 5 nm, not
  only its vertices (``lub_um``, at most 20 um).
- Wide-metal spacing: the space beside Metal1 wider than 0.3 um (0.22 um), Metal2 to
  Metal5 wider than 0.39 um (0.24 um), either wider than 10 um over a run above 10 um
  (0.6 um), and TopMetal2 wider than 5 um over a run above 50 um (5 um), each over a run
  above 1 um (``wide_space_violations``, none allowed). Unlike the kit's checks, two
  wide lines that face each other are measured too.

On the drawn core it prints ``lub_um = 14.4`` and no wide-metal violation (the
closest pair of wide Metal1 rails is 1.4 um apart).
