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

The basic stage follows the hand estimate of babyringclock architecture, section Budgets (1.5 times typical at ss_hot,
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

Drawn loads
-----------

The schematic carried an estimated 1.5 fF on each ring node, and the sizes above were
set against it. The drawn core carries 3 to 5.5 fF of wiring on each ring node (see the
layout note), most of it on n1, n3 and n5, the outputs of the nand, of the
switch-limited S3 and of S5. All figures from here on come from the extracted core
(klayout-pex netlist of brc_core, buffer as schematic) unless a row says otherwise.
What the extra load did, and what was tried against it, is in the failure notes 08 and
09. The bias was changed for headroom at ss, 1.08 V (XCS 6 um, XW0 3 um, ibias
transmission gate 3 um and 6 um), the reference diode went from 16 to 15 units to raise
the dac current by 7%, and the base leg from 40 to 36 units to widen the trim range.
vbp and vbn carry 150 fF each, for the rail steps.

Trim window
-----------

The dac current is I_unit (N0 + code) with N0 = 36 and I_unit nominally 10 uA / 15 =
0.67 uA, so the current spans 1.42 to 1 from code 15 to code 0. The figures come from
the trim bench of ``signoff run signoff/babyringclock.toml`` (extracted core, each corner
at its own supply and temperature).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (MHz)
     - Code 12
     - Code 13
     - Code 15
     - Nearest code
     - Its error (%)
     - Largest step (%)
   * - tt
     - 166.6
     - 200.9
     - 203.6
     - 209.0
     - 12
     - 0.46
     - 1.81
   * - ss_cold
     - 139.1
     - 168.7
     - 170.9
     - 175.3
     - 15
     - 12.36
     - 1.91
   * - ss_hot
     - 144.9
     - 172.2
     - 174.2
     - 178.0
     - 15
     - 10.99
     - 1.76
   * - ff_cold
     - 189.3
     - 220.9
     - 223.5
     - 228.7
     - 4
     - 0.10
     - 1.38
   * - ff_hot
     - 185.4
     - 214.7
     - 217.1
     - 221.9
     - 6
     - 0.11
     - 1.32

The window is centred on tt (code 12 gives 200.9 MHz, the default code) and the fast
corners (code 0 stays below 200 MHz, at 189.3 MHz at ff_cold). The slow corners do not
reach 200 MHz at any code. At the same code, ff_cold at 1.32 V runs 1.30 to 1.36 times
faster than ss_cold at 1.08 V, while the trim range is 1.26 at a corner. On the schematic the
fast corners were slower than tt at the same code, because the ramps of S2 and S4 grow
with the supply; with the drawn load the basic stages dominate the supply curve, and the
corner supplies widen the spread instead of narrowing it. The rows ``trim_error``,
``trim_window_low`` and ``trim_reach_mismatch`` stay open (section Open rows). The
steps stay within 1.91% at every corner and 2.23% over the 10 mismatch samples at tt,
and the samples trim to within 0.54% of 200 MHz.

Supply slope
------------

The supply bench trims each corner at 1.2 V and then runs 1.08, 1.14, 1.26 and 1.32 V
at that code (same run, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Nominal (MHz)
     - 1.08 V (%)
     - 1.14 V (%)
     - 1.26 V (%)
     - 1.32 V (%)
   * - tt
     - 12
     - 200.9
     - -4.05
     - -1.76
     - +1.41
     - +2.62
   * - ss_cold
     - 15
     - 188.5
     - -7.02
     - -2.86
     - +2.19
     - +4.00
   * - ss_hot
     - 15
     - 191.6
     - -7.08
     - -2.77
     - +1.93
     - +3.37
   * - ff_cold
     - 6
     - 198.9
     - -3.25
     - -1.54
     - +1.51
     - +3.14
   * - ff_hot
     - 7
     - 199.5
     - -1.96
     - -0.86
     - +0.78
     - +1.62

At every corner the frequency now rises with the supply. At ss the cause is twofold.
The basic stages and the S3 pull-up near their threshold at 1.08 V slow the loop (per
stage, the nmos-discharge paths of S2 into S3 and of S4 into S5 each lose about 135 ps
between 1.2 and 1.08 V at ss_hot), and the bias loses current at 1.08 V: the hub
source leaves saturation with the ibias pin at 0.75 to 0.80 V, and the dac cascode had
only 0.09 V across it before the switches were widened. With an ideal 10 uA source in
place of the hub source, the landed sizes gave 5.9% at ss_hot in place of 7.4%. At ff
the curve is milder (3.25% at ff_cold, 1.32 V side 3.14%), and its rise at 1.32 V comes
from the basic stages and from the channel-length modulation of the starving devices,
whose drain voltages follow the supply. The ``supply_deviation`` row (5%) is missed at
both slow corners, and the aim of 1% in hand is met only at ff_hot.

The stretch row at tt gives 4.05% against 2%, and the temperature drift at tt 0.36%
against 4%.

Open rows
---------

Two rows of the specification and three of the project's own are missed on the
extracted core and stand in signoff/pending with the figures below. The attempts were
drawn, extracted with the same flow and run at code 7 at 1.08, 1.2 and 1.32 V (ss_hot,
ss_cold, ff_hot, ff_cold, tt) with the testbench of ``brc/sim.py`` from a script outside
the project; the last row of each table is the signoff run.

Supply deviation (limit 5%):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst (%)
     - Where
   * - 1. landed sizes, drawn and extracted, vbp and vbn at 150 fF
     - 7.4
     - ss_hot, 1.08 V
   * - 2. stronger S1, S3 and S5 pull-ups, starving units 1.71 times, reference of 15
     - 7.9
     - ff_cold, 1.32 V
   * - 3. as 2, with ramp MIMs of 6 and 8 fF on n2 and n4 and 1.39 times more current
     - 8.2
     - ss_hot, 1.08 V
   * - 4. landed ring with bias headroom, base leg of 36 (signoff run)
     - 7.08
     - ss_hot, 1.08 V

Trim error (limit 2%) and the reach rows follow from the spread above: in every attempt
the fast corner at code 0 and the slow corner at code 15 could not both lie within 2% of
200 MHz (attempt 1, N0 = 40: ss_cold 170.1 MHz at code 13 against ff_hot 186.0 MHz at
code 0; attempt 2: ff_cold 250.0 MHz against ss_cold 182.5 MHz, both at code 7; attempt
4, the signoff run: ss_cold 175.3 MHz at code 15, 12.36%).

Droop (project row, limit 1%): on the schematic at ss_hot, code 0, with 60 mV steps and
3 ns edges, the landed bias gave 2.21%, 150 fF on vbp and vbn and on the cascode gate
1.63% (start-up then 41.6 ns at ss_cold, taken back), 150 fF on vbp and vbn alone 1.79%,
and ideal bias lines that follow the rail exactly 1.83%. The rest is the ring itself: a
ramp that started at the old supply runs to a threshold at the new one, so one cycle
carries a share of the step. The signoff run gives 2.24% at ff_cold, 2.15% at ff_hot,
1.73% at tt, 1.49% at ss_cold and 1.22% at ss_hot on the extracted core.

The trim rows cannot be met by the dac alone. With the share s of the period in the
starved stages and a base leg of N0 units, the period at code c is 1 - s + s N0/(N0 + c)
of the period at code 0. The step from code 0 to 1 stays within 3% only if N0 + 1 is at
least 34.3 s, and then the largest ratio of code 13 to code 0 is 1.31 at s = 0.60 and 1.33
at s = 0.65 (the model bench fits s = 0.56 to 0.65). The two window rows need code 13 at
ss_cold above 200 MHz and code 0 at ff_cold below it, so a ratio of at least the corner
spread at code 0, 189.3/139.1 = 1.36 in the signoff run. The spread has to shrink first,
and most of it is the rising supply curve, which puts ss_cold at 1.08 V and ff_cold at
1.32 V at opposite ends.

These rows need the ring rebalanced for the drawn loads.

Rebalancing attempt
-------------------

One rebalanced design was built and run, and is not in the product (failure notes 13 to 17).
It counts as the first of the three attempts that the open rows need. Its parts and what
they showed:

- A compact drawing of the ring with MIM ramp capacitors on n2 and n4 brought the wiring of
  every ring node to 1.0 to 1.8 fF (klayout-pex 2.5D), against 3.5 to 6 fF before.
- A bias with ibias straight onto the reference diode and the cascode gate fed by a branch
  of its own kept the ibias pin at 0.48 V at ss_cold and 0.46 V at ss_hot (0.74 V before),
  where the hub source is within 0.2% of its saturated current. The ratio of the dac
  current to the current into ibias then moved by 0.24 to 0.39% from 1.08 to 1.32 V at the
  five corners, and the hub source's own current by 0.20 to 0.31% (schematic runs). With
  the landed ring plus a 2.9 fF MIM on n2 and an ideal 10 uA source in place of the hub
  source, the worst supply deviation at ss_cold, code 12, fell from 4.1 to 2.7% (schematic,
  1.5 fF a ring node), which is the share of the old bias input.
- A two-sided trim law, with the dac current (N + code) units into a vbp diode of
  M - code units, gave steps of 2.8 to 3.2% with N = 44 and M = 59 (over the 3% limit at the
  fast corners) and 2.1 to 2.4% with N = 58 and M = 73. With N = 58 and M = 73, code 13 gave
  202.4 MHz at ss_cold and code 0 gave 188.7 MHz at ff_hot, each at its own supply
  (schematic, 1.5 fF a ring node), so the window held with 1.2 and 5.7% to spare.
- The supply curve on the schematic, each corner at the code trimmed at 1.2 V, reached
  3.61% at ss_cold (1.08 V) and 3.69% at ff_hot (1.32 V). The largest lever between the slow
  and the fast corners was the current limit of S3: at 2, 3.5 and 5 times the integrator
  current, ff_hot fell by 8.8, 5.3 and 4.2% at 1.32 V, while ss_cold stayed within 2.2 to
  2.7% at 1.08 V.

Extracted, the same sizes ran near 320 MHz at tt, because the cells are simulated with the
kit's pre-layout MOS parameters, which add about 19% to the stage delays over the extracted
devices, and with larger ramp capacitors the fast corners fell into partial swing. The
next attempt has to size the ring on cells with ``pre_layout=0`` and the extracted wiring of
each node, and keep each ramp below about 60% of a half period at the fast corners.

Note that a MIM ramp capacitor follows the capacitor corner (1.1 times nominal at wcs with
the slow MOS corners, 0.9 times at bcs with the fast ones), so a larger MIM share of the
period widens the spread between ss_cold and ff_cold that the trim must cover. Gate and
junction capacitance of the next stage does not move with that corner.
