klayout-pex cache and resistor terminal order
=============================================

Two traps showed up when the bias was drawn again.

The second klayout-pex pass reused the LVS database of the first pass ("Cache hit:
Reusing cached LVSDB"), because the cache is keyed on the layout, the LVS deck and the
KLayout version, not on the schematic. The first pass has no shorted dummies in its
schematic, so the reused comparison failed and no device took its schematic name. Fix:
``--cache-lvs false`` on both passes.

kpex's naming compares the layout with the schematic with the terminal order of a rhigh
resistor kept. A rhigh drawn with its terminals in the other order than the schematic line
(``XRV ibias vref vss rhigh`` drawn as vref, ibias) made the whole comparison fail, while
the LVS of signoff (Magic and netgen) passed. Fix: the layout table lists a resistor's
terminals in the order of its schematic line.

Both fixes are in the reworked drawing of failure note 13, which is not in the product yet.
