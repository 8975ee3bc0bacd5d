Sizing
======

Tables
------

``make tables`` runs ``brc/tables.py``, which writes gm/ID tables of sg13_lv nmos and
pmos (L from 0.13 to 2 um, tt, ss at 0 C and ff at 85 C) and delay tables of one basic
and one current-starved stage, each measured in the middle of a chain of three, at the
five corners and at 1.08 to 1.32 V. The command line sets the stage sizes, so the tables
can be made again for the drawn sizes. The tables are build output and are not committed.

Figures read from the tables at tt, 27 C, 0.6 V drain-source:

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - Vt at half the gm/ID peak (V)
     - gm/ID at Vt + 0.15 V (1/V)
     - ID/W at Vt + 0.15 V (uA/um)
     - gds/ID (1/V)
   * - nmos
     - 0.5
     - 0.35
     - 8.3
     - 15.2
     - 0.32 at Vgs 0.5 V
   * - nmos
     - 2
     - 0.30
     - 8.3
     - 4.3
     - 0.18 at Vgs 0.5 V
   * - pmos
     - 1
     - 0.43
     - 8.0
     - 2.5
     - 0.069 at Vgs 0.5 V

The nmos output conductance decides the bias. Even at 2 um an nmos current moves 17%
per volt of drain voltage, while a 1 um pmos moves 7%. Any nmos whose drain follows vdd
therefore adds its own supply slope, which is why the dac is cascoded and the starving
and mirror pmos devices are 1 um long.

The delay tables, made with the stage sizes of the ring (``make tables`` with
``--basic-wn 0.5 --basic-wp 1.25 --basic-ln 0.4 --basic-lp 0.4 --switch-wn 0.3
--switch-wp 0.6 --starve-wn 2 --starve-wp 2 --cl 6 --iref 7``), give:

.. list-table::
   :header-rows: 1

   * - Stage
     - Corner
     - Delay at the corner's vdd (ps)
     - Relative slope (1/V)
     - Delay over tt
   * - basic
     - tt
     - 174
     - -1.26
     - 1.00
   * - basic
     - ss_hot
     - 264
     - -1.52
     - 1.51
   * - basic
     - ff_cold
     - 129
     - -0.84
     - 0.74
   * - starved into starved
     - tt
     - 626
     - +0.16
     - 1.00
   * - starved into starved
     - ss_cold
     - 736
     - -0.54
     - 1.18
   * - starved into starved
     - ff_hot
     - 657
     - +0.89
     - 1.05

The basic stage follows the hand estimate of the plan (1.5 times typical at ss_hot,
0.74 at ff_cold). The starved stage does not. A starved stage that drives another starved
stage hands over when the next switch reaches its threshold, a fixed voltage from a
rail, so its delay has almost no supply slope at tt and a negative one at ss. The
supply-proportional delay of a starved stage appears only where its ramp runs into a
threshold that follows vdd/2. The ring is therefore arranged as follows:

- S2 and S4 are integrators: two starving units each, about 7 uA, ramping n2 and n4.
  n4 carries a 2 fF MIM capacitor besides the S5 gate.
- S3 runs at 3.5 times the current and is limited by its 0.5 um switches, so it switches
  near mid-supply like an inverter and acts as the comparator for the n2 ramp.
- S1 and S5 are basic stages at 0.4 um, whose lower threshold keeps the delay curve at
  ss, 1.08 V less steep.

The split between integrators and basic stages was set from whole-ring runs at
tt, ss_cold and ff_hot at 1.08, 1.2 and 1.32 V, by stepping one size at a time and
keeping the step that lowered the worst deviation. Step tables do not predict the ring
slope, because the integrator delay depends on the threshold of the stage it drives.

Trim window
-----------

The dac current is I_unit (N0 + code) with N0 = 40 and I_unit = 10 uA / 16 = 0.63 uA,
so the current spans 1.375 to 1 from code 15 to code 0. The corner figures below come
from the trim bench of the signoff run (schematic, each corner at its own supply and
temperature).

TRIM_TABLE

The three conditions of the plan, from these runs:

TRIM_CONDITIONS

Supply slope
------------

SLOPE_TABLE
