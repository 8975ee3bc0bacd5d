Ring rebalancing that was taken back
====================================

Three changes aimed at the rising supply curve of the extracted core were drawn,
extracted and run, and taken back, because each made the worst corner worse. Each row
below is the extracted netlist of that layout, at code 7, at 1.08, 1.2 and 1.32 V, run
outside the project with the testbench of ``brc/sim.py``.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst deviation
     - Where
   * - Landed sizes (reference)
     - 7.4%
     - ss_hot, 1.08 V
   * - Stronger pull-ups in S1, S3 and S5 (pmos 2.55 times, nmos 1.71 times), starving
       units 1.71 times, vbn branch at a quarter of the dac current, reference of 15 units
     - 7.9%
     - ff_cold, 1.32 V; ss_hot 7.2% at 1.08 V
   * - As above, with 6 fF and 8 fF ramp MIMs on n2 and n4 and 1.39 times more starving
       current
     - 8.2%
     - ss_hot, 1.08 V
   * - The first of these with a cascode lift of 0.1 V (XRC 10 kohm) to lower the ibias pin
     - 10.3%
     - ff_cold, 1.32 V; the dac units left saturation (0.55 uA a unit against 0.67 uA in the
       reference) and the dac current moved 3.8% with the supply

Cause: scaling the extracted netlist (device widths and added capacitors, without a
new layout) had predicted 4 to 5% for the first two, but the drawn versions carried
more wiring on the wider devices and ran 10% faster, and in this ring a faster loop
has a steeper rising supply curve. Fix: the ring keeps the landed sizes, and only the
bias headroom changes of the previous note were kept, with the base leg cut from 40 to
36 units to widen the trim range.

A 150 fF MIM on the cascode gate vcn, tried for the rail-step bench, halved the kick
that the dac drain couples onto vref, but the start-up at ss_cold grew to 41.6 ns
(against 40) because ibias has to charge it. It was taken back; vbp and vbn keep their
150 fF MIMs.
