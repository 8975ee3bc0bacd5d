Compact ring outside its ramp regime
====================================

The ring was drawn again as one group in signal order, with its starving devices next to
their switches and MIM ramp capacitors on n2 (new, XC2) and n4. klayout-pex (2.5D) then
gave 1.42 fF of wiring on n1, 1.76 fF on n2, 1.03 fF on n3, 1.60 fF on n4 and 1.66 fF on
n5, against 5.96, 3.73, 4.79, 4.73 and 3.46 fF for the landed drawing. The bias was
reworked at the same time (ibias straight onto the reference diode, a cascode gate fed by a
branch of its own, a two-sided trim law with N = 58 and M = 73). Sized on the schematic with
1.5 fF a ring node, that ring gave a worst supply deviation of 3.69% at ff_hot over the
five corners, each at the code trimmed to 200 MHz at 1.2 V. Extracted, it did not work:

.. list-table::
   :header-rows: 1

   * - Run (tt, 1.2 V, code 8 unless stated)
     - Frequency (MHz)
   * - schematic, 1.5 fF a ring node
     - 208.8
   * - schematic, no wiring
     - 257.1
   * - extracted, capacitors removed
     - 317.2
   * - extracted
     - 325.0
   * - extracted, starving pmos of S2 and S4 in 21 fingers of 0.15 um (code 0 to 15)
     - 440 to 446

Causes:

- The cells are simulated with the kit's pre-layout MOS parameters (``pre_layout=1``, a
  longer gate overlap and charge length), the extracted devices with ``pre_layout=0``.
  With the same sizes and no wiring, the pre-layout ring runs 19% slower. The landed
  sizing hid this, because the old drawing added about 3.5 fF a node, close to what the
  pre-layout parameters had added.
- The starving pmos of S2 and S4 in 21 fingers of the 0.15 um unit gave drain bars of
  6.5 fF on p2 and p4. That charge was dumped onto n2 and n4 when a switch opened, so the
  ramps lost their start and the frequency no longer followed the code. Five wider fingers
  (XPM in the same fingers, so that the p and n starving currents still match) cut them to
  2.3 fF.
- With ramp capacitors large enough to bring tt back to 200 MHz (2.3 to 2.8 um a side),
  runs of the cells with ``pre_layout=0`` and the extracted wiring of each node showed the
  partial swing of failure note 03 at the fast corners: n2 swung only from 0.37 to 0.66 V
  at ff_cold, code 4, and the frequency fell with the code (264 MHz at code 4, 227 MHz at
  code 12). The slow corners then came within 5.4%, the fast corners did not settle on a
  code at all.
- Slower basic stages in place of larger ramps did not help: with S1 and S5 at 0.6 um and a
  1.8 um MIM on n4, tt ran at 189 MHz at code 8, but at ff_cold n2 still swung only from
  0.09 to 0.87 V at 1.2 V, and the frequency still fell with the code at 1.32 V (234 MHz at
  code 4, 218 MHz at code 12). The fast corners keep more of the period in the ramps than a
  full swing allows whenever tt is balanced, so this ring arrangement needs more than
  resizing.

Fix, not done: the ring has to be sized on a deck that carries ``pre_layout=0`` and the
extracted wiring of every node, with each ramp kept below about 60% of a half period at the
fast corners, before it is drawn again. The drawing, the bias and the benches of this
attempt are kept aside and are not part of the product; the landed ring, bias and drawing
stay in force.

The second attempt took this up: the ring was sized on the sizing run (``make sizing``) and
its ramps are starved on one edge only, so they need no full swing (failure note 19 and the
sizing note).
