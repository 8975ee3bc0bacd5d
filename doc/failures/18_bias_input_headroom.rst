Bias input: headroom of the dac stack
=====================================

With ibias straight onto the reference diode, three steps of the cascode bias failed on the
schematic before the bias was mended (DC runs of ``cells/brc_bias.sp`` with the hub source
of ``benches/surround.inc``, codes 0 and 15, 1.08, 1.2 and 1.32 V at the five corners).

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - With the 0.15 um by 2.5 um units and the cascode gate near the old 0.15 V above the
       pin, the ratio of the dac current to the current into ibias moved by 1.8 to 3.6%
       from 1.08 to 1.32 V, and the units gave 2.08 of the nominal 2.4 at code 0, tt.
     - The units sat at 0.17 to 0.2 V, below their vdsat of 0.23 to 0.29 V (0.29 V at ss,
       85 C), so the dac current followed the cascode source. Under vbp at ss, 85 C, 1.08 V,
       code 15 the stack has 0.39 V for the cascode switch, the cascode and the units, and
       the cascode alone needs 0.15 V. No cascode gate fits both.
     - Units of 0.3 um by 2.5 um (vdsat 0.23 V at ss, 85 C, 0.18 V at ss, 0 C), the base
       leg without a switch of its own, the trim switches at 1 um and the cascode at 32 um.
       Wider units of the same length do no better, because their output conductance
       doubles (0.27 against 0.14 per volt at 0.5 V for 0.6 um against 0.15 um).
   * - A cascode gate made by its own mirror of the reference (one unit into a pmos diode,
       a pmos mirror into an nmos diode) moved by 15 mV over the supply, and the ratio by
       0.6 to 0.9%.
     - The branch current rose by 9% from 1.08 to 1.32 V: the unit that sinks it and the
       pmos mirror both have their drains on a node that follows vdd. The branch also
       carried only 1 to 3 uA to charge 70 fF of cascode gate at enable.
     - The branch takes one pmos unit on vbp, an eighth of the dac current. Its current
       then follows the dac current, and vbp starts from its power-down park near vss, so
       the gate is charged at once at enable.
   * - vbn as the cascode gate (no branch at all) left the cascode source at 0.05 to
       0.13 V.
     - vbn is the gate voltage of an nmos diode at half the dac current, only 0.33 to
       0.42 V.
     - Not used.

The bias as built still leaves the cascode below its vdsat at ss, 85 C, 1.08 V (by 0.08 V at
code 15), and its ratio there moves by 0.57% at code 15 against 0.5% (bias bench,
schematic). The headroom under vbp is set by the starving pmos units of the ring and the
dac current that they need.
