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

The core is 86.9 um by 134.0 um (11,645 um2). Devices are placed in rows of PCells,
nmos and pmos rows sharing wide Metal1 rails, with a substrate tie under each vss rail
and a 1 um n-well tie in each well. Outside the ring, every source, drain and gate is
brought by a Metal2 stub to a Metal3 track of its net, and nets that run between rows
go on Metal4 risers. The script holds the device sizes in one table, the net of each
terminal in a second, and the placement in a third, so it draws exactly the devices
of ``cells/brc_core.sp`` and stops if the dac map and the leg sizes disagree. Every
position in the ring is worked out from the PCells of the sizes in the table.

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Rows
     - Contents
   * - enable
     - the enable latch and its forced reset, with the 54 fF MIM of the reset delay
   * - ring
     - the five stages in signal order with their starving devices, and the enable
       devices on n1 and n4 (see Ring)
   * - bias
     - cascode gate branch, start-up of the cascode gate loop (a column of its own, whose
       10 um long load XSL sets the width of the core), start-up aid, dac switches and
       cascode, vbp and vbn diodes, the switches that join vbn and vcn to vbp in
       power-down, and the vbp, vbn and aid MIMs
   * - reference and dac
     - XREF in one row, then the unit array

Ring
----

The ring is one group of 13.1 um by 12.4 um at the left of its row. Its switches
stand in eight columns, each a pmos over an nmos on one gate, in signal order:

.. list-table::
   :header-rows: 1

   * - Column
     - pmos
     - nmos
     - Gate
   * - S1
     - XMPE
     - XMNE
     - enq
   * - S1
     - XMP5
     - XMN5
     - n5
   * - enable
     - XPX2
     - XNX2
     - n1
   * - S2
     - XP2W
     - XN2W
     - n1
   * - S3
     - XP3W
     - XN3W
     - n2
   * - S4
     - XP4W
     - XN4W
     - n3
   * - enable
     - XPX3
     - XNX3
     - n4
   * - S5
     - XP5
     - XN5
     - n4

A gate channel 1.1 um high runs between the nmos and the pmos of the columns. The
output of each stage crosses it on Metal1 from the drain strips and runs forward on
Metal1 to the gate contacts of the next columns, so n1 to n4 stay on Metal1 and poly.
n5 runs back to the gate of XMP5 and XMN5 on Metal2, 0.4 um above the Metal1 nodes. S5
has its drains on the left for that reason, joined across the channel on Metal2, and the
n4 line passes under them to its gate.

The starving devices stand beyond their switches, on the side away from the channel:
XP2S and XP3S above the pmos, XN3S, XN4P and XN4S below the nmos. XN4P, which parks s4 in
power-down, stands in the starving row of S4 beside XN4S and is 1 um long so that its gate
contact fits beside its vss strip. In the band between the switches and the starving
devices a Metal1 bar joins each starving device to its switch (p2, p3, s3 and s4), and
another joins the drain of XMPE to n1. The nets that
leave the ring (enq, enqb, x, xa, xb, vbp and vbn) run on Metal2 across the starving
devices to the tracks of channel a below the ring and channel c above it. A switch
reaches its rail on Metal1, or on Metal2 where a starving device or a bar is in the
way. Metal4 risers are kept off the ring group. The port n1 is labelled on the Metal1
of its drain line in the channel.

Pre-layout parameters
---------------------

The kit's MOS subcircuits default to ``pre_layout=1``, which lengthens the gate overlap
(``lov``, by 9 nm for the nmos and 8.85 nm for the pmos of sg13_lv) and shifts the charge
length (``dlq``, by 20 and 30 nm), to stand in for the capacitance between the gate and
its source and drain contacts and the first metal next to the device, which a drawn
device gets from extraction. The extracted netlist sets ``pre_layout=0`` on every MOS, so
that capacitance must come from klayout-pex. Its 2.5D netlist holds the coupling of the
gate poly to the Metal1 of the source and drain strips, for example 0.082 fF between n1
and n2 at the switches of S2, where the longer overlap of ``pre_layout=1`` adds about 0.07
fF a side to XP2W. The two were not separated here, so part of that capacitance would be
counted twice if both were kept.

The extracted core with ``pre_layout=1`` on its devices (``make slow-bound``) is therefore a
slow bound: 179.0 MHz at tt, 1.2 V and the default code, against 201.2 MHz with
``pre_layout=0`` (function bench of the CI run), 11.0% slower. These runs were made on the core before the power-down park and the start-up of
the bias were drawn, and ``make slow-bound`` was not run on the present core.

Matching
--------

The dac units (0.3 um by 2.5 um, one finger each) form an array of five rows of 11
units with a dummy at each end of every row. The base leg has 36 units and the binary
legs 1, 2, 4 and 8. Each leg's units are placed symmetrically about the centre of the
array, and four places at the corners of the outer rows are dummies, so the array keeps
its outline. The reference diode XREF (15 units of the same size) is the row just
below the array. Dummies have gate, drain and source on vss.

Bias lines and supplies
-----------------------

vbp has vdd on both sides along every track and riser, and vbn has vss, so that the
wiring capacitance of vbp is to vdd and that of vbn to vss. Together with the MIMs
(600 fF from vbp to vdd, 150 fF from vbn to vss) this keeps vbp on vdd and vbn on vss through a fast
supply step. The Metal2 stubs of both lines are not shielded. Both lines reach the
starving devices on the outer tracks of the ring's row, and the vbn riser runs up well
to the right of the ring group, with vss on both sides.

The MIM capacitors are placed away from the ring.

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

The result holds 156 transistor fingers, 4 MIM capacitors and 391 wiring capacitors of
464 fF in all (``make extract`` of the drawing with the 600 fF vbp MIM, the 64 um dac cascode
and the 0.3 um forced-reset pull-up). Magic's extraction, which signoff makes for its own
comparison, held 522 fF for the drawing before the dac cascode was widened (447 fF in the
netlist then, or 85%). It was not run again for the present drawing.

``make extract`` ends with the wiring table of the ring nodes, the bias lines and the
inner nodes of the starved stages: the sum of every wiring capacitor of the extracted
netlist with a terminal on the net, couplings counted on both nets (``layout/pex.py
wiring``), also written to ``build/pex/wiring.txt``. For this drawing it prints:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - n1
     - 1.525
   * - xring.n2
     - 0.906
   * - n3
     - 0.828
   * - n4
     - 1.207
   * - n5
     - 1.768
   * - vbp
     - 51.758
   * - vbn
     - 41.178
   * - xring.p2
     - 0.448
   * - xring.p3
     - 1.735
   * - xring.s3
     - 1.696
   * - xring.s4
     - 0.682

Every ring node stays within 1.8 fF. n5, which runs back across the group to S1,
carries the most, and n1 carries the drain of XMPE and the gates of XPX2 and XNX2 as
well as those of S2. n4 carries the gates of XPX3 and XNX3 beside S5.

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
     - 22.855
     - 22.855
     - 0.000
   * - 7
     - 27.420
     - 27.420
     - 0.000
   * - 8
     - 28.068
     - 28.068
     - 0.000
   * - 15
     - 32.656
     - 32.656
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

On the drawn core it prints ``lub_um = 18.9``, at an nmos of the bias rows, and no
wide-metal violation (the closest pair of wide Metal1 rails is 1.4 um apart).
