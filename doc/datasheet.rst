babyringclock datasheet
=======================

babyringclock is a 200 MHz clock oscillator hard block for wearable sensor hubs on IHP
SG13G2. It runs from one 1.2 V supply with sg13_lv devices and takes a 10 uA reference
current from the hub. The oscillator is a combined ring of five inverting stages: two
basic stages, whose delay falls as the supply rises, and three current-starved stages,
whose delay rises with the supply, so that the two supply slopes largely cancel. A 4-bit
binary trim sets the starving current, an enable latch stops the clock without a runt
pulse and powers the block down, and a squaring buffer drives 50 fF.

The ring follows Biabanifard et al., "Combined Skewed CMOS Ring Oscillator", section 2.

Unless a figure says otherwise, it comes from the whole ``signoff run`` of
``signoff/babyringclock.toml`` named under Verification, on the core extracted from its
layout by klayout-pex (wiring capacitance, every finger a device) with the buffer as its
schematic. signoff's own table calls these rows "on the schematic" because the buffer
and the kit cells of the testbench stay schematics.

Block diagram
-------------

::

                     en
                      |
          +-----------+---------------------------------------+
          | brc_core          brc_enable (latch: set by en,   |
          |                   reset while n1, n4 high)        |
          |                        | enq                      |
 ibias -->| brc_bias -- vbp, vbn --> brc_ring                 |
 trim --->|   (enq)                   S1 nand (n5, enq) > n1  |
          |                           S2 ramp up       n1 > n2|
          |                           S3 starved comp  n2 > n3|
          |                           S4 ramp down     n3 > n4|
          |                           S5 inverter      n4 > n5|
          +------------------------------------+--------------+
                                               n1
                                          brc_buffer --> clk (50 fF)

brc_bias mirrors ibias from a reference diode of 15 units into a dac of 36 + code units,
so the dac current is (36 + code)/15 times the reference, and makes from it the bias
lines vbp and vbn, which set the starving current of the three starved stages in
proportion. The NAND S1 is one of the two basic stages and gates
the ring with the latched enable. brc_core (latch, bias and ring) is drawn, 63.9 um by
131.5 um:

.. image:: figures/brc_core_layout.png
   :width: 30%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - vss
     - ground
     -
   * - en
     - input
     - high runs the clock, low stops it and powers the block down; asynchronous to clk
   * - ibias
     - input
     - 10 uA reference from the hub, sunk to vss inside the block
   * - trim0 to trim3
     - input
     - static binary trim code, trim0 least significant; default code 2
   * - clk
     - output
     - clock into 50 fF, held low while en is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Reference current into ibias
     -
     - 10
     -
     - uA
   * - Load on clk
     -
     - 50
     -
     - fF

The corners of the corner table are tt (1.2 V, 27 C, typical passives), ss_cold (ss,
1.08 V, 0 C, worst-case passives), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff, 1.32 V, 0 C,
best-case passives) and ff_hot (ff, 1.32 V, 85 C). In every testbench the reference comes
from a cascoded pmos mirror on the same rail as the block, en from a kit inverter and the
trim bits from kit tie cells (see the testbench note).

Electrical characteristics
--------------------------

The table gives every row of the run at each corner. A cell with a range holds one value
for each run at that corner (for example each trim code, or each rail step). "not run"
marks a row that has no run at that corner, such as the rows judged at tt or on
mismatch samples only.

.. include:: generated/characteristics.rst

The figures that matter most to a user, from the same run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - Worst, at
     - Limit
     - Status
   * - Frequency at the default code 12
     - corner's own supply
     - 200.9 MHz
     - 168.7 MHz (ss_cold) to 220.9 MHz (ff_cold)
     - 180 to 220 MHz at tt
     - met at tt
   * - Trim step
     - adjacent codes
     - 1.29 to 1.81%
     - 1.91% (ss_cold)
     - at most 3%
     - met
   * - Error of the code nearest 200 MHz
     - corner's own supply
     - 0.46% (code 12)
     - 12.36% (ss_cold, code 15)
     - at most 2%
     - missed at ss_cold and ss_hot
   * - Supply deviation, 1.08 to 1.32 V
     - code trimmed at 1.2 V
     - 4.05%
     - 7.08% (ss_hot, 1.08 V)
     - at most 5%
     - missed at ss_cold and ss_hot
   * - Start-up, en to settled period
     - codes 0 and 15
     - 26.3 ns
     - 34.8 ns (ss_hot, code 0)
     - at most 40 ns
     - met
   * - Supply current
     - codes 0 to 15, reference included
     - 81.6 to 103.3 uA (99.0 uA at code 12)
     -
     - at most 120 uA at tt
     - met
   * - Power-down current
     - en low, reference off
     -
     - 97.0 nA (ff_hot)
     - at most 100 nA at ff, 85 C
     - met
   * - Duty cycle
     - every code
     - 47.3 to 47.8%
     - 47.19% (ss_hot), 46.29% over the mismatch samples
     - 45 to 55%
     - met
   * - Swing, mean cycle maximum less minimum
     - every code
     - 104.6%
     - 103.1% (ff_hot)
     - at least 90% of vdd
     - met
   * - Shortest clk high pulse at disable
     - en falling at any phase
     - 47.3%
     - 47.12% (ss_hot)
     - at least 45% of the period
     - met
   * - Clock stop after en falls
     -
     - 0.86 periods
     - 1.04 periods (ss_hot)
     - at most 2 periods
     - met
   * - Rail step excess (droop)
     - 60 mV steps, 3 ns edges
     - 1.73%
     - 2.24% (ff_cold)
     - at most 1%
     - missed at every corner
   * - Ripple, 20 mV peak at 1 MHz
     - model
     - 0.57%
     - 0.90% (ss_cold)
     - at most 1%
     - met
   * - Temperature drift, 0 to 85 C
     - code trimmed at 27 C
     - 0.36%
     -
     - at most 4% at tt (stretch)
     - met

Swing above 100% is the overshoot of the clk edges into 50 fF, counted in the cycle
maximum and minimum. The power-down current at ff_hot is within 3% of its limit.

Trim
----

The frequency at each of the 16 codes, at each corner's own supply and temperature (trim
bench of the run):

.. include:: generated/trim_table.rst

.. image:: figures/trim.png

Each code adds 1.1 to 1.9% to the frequency, because it adds one unit to a starving current
of 36 + code units, and the starved stages take about 60% of the period. The code is static:
set it before en rises.

To choose a code, measure clk at the operating supply and temperature with the code at
12, then step the code by the frequency error over the local step (1.3 to 1.8% per code near
200 MHz) and measure again. The nearest code is within 1% of 200 MHz at tt and at the fast
corners. At the slow corners the range falls short: code 15 gives 175.3 MHz at ss_cold and
178.0 MHz at ss_hot at 1.08 V, and 188.5 and 191.6 MHz at 1.2 V, so a slow part runs up to
12.4% below 200 MHz at the bottom of the supply range. This is an open row (sizing note,
section Open rows).

Supply
------

The supply bench trims to the code nearest 200 MHz at 1.2 V and then runs that code from
1.08 to 1.32 V. Nominal is the frequency at 1.2 V at the same corner.

.. image:: figures/supply.png

The frequency rises with the supply at every corner. The drawn wiring (3 to 5.5 fF on each
ring node against an estimate of 1.5 fF) sits mostly on the outputs of S1, S3 and S5 and
moved the balance that the schematic had (sizing note, section Drawn loads). The deviation from
nominal is largest at 1.08 V: 4.05% at tt, 7.02% at ss_cold, 7.08% at ss_hot, 3.25% at
ff_cold and 1.96% at ff_hot (codes 12, 15, 15, 6 and 7). The slow corners miss the limit of
5% (open row). Around 1.2 V the slope is 26%/V at tt and 42%/V at ss_cold, from the runs at
1.14 and 1.26 V.

Rail steps. The droop run of the supply bench steps the whole rail in 60 mV steps with
3 ns edges between 1.08 and 1.32 V while the clock runs, and each cycle is compared with
the settled frequencies before and after its step (testbench note, section Rail steps):

.. image:: figures/droop.png

After each step the first two or three cycles overshoot the new settled frequency, because
the ramps of the starved stages started at the old supply and the bias lines lag the rail.
The largest excess over the span of the settled frequencies is 2.24% of nominal at ff_cold,
2.15% at ff_hot, 1.73% at tt, 1.49% at ss_cold and 1.22% at ss_hot, over the project's own
limit of 1% (open row ``droop``).

Ripple. A 20 mV peak sine at 1 MHz on 1.2 V moves the clock as follows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (signoff run)
     - Transistors (``make ripple``)
   * - tt
     - 0.57%
     - 0.54%
   * - ss_cold
     - 0.90%
     - 0.86%
   * - ss_hot
     - 0.87%
     - not run
   * - ff_cold
     - 0.53%
     - not run
   * - ff_hot
     - 0.30%
     - not run

The figure is the largest distance of one cycle's frequency from the settled frequency at a
flat 1.2 V, over about two ripple periods, at the code trimmed at 1.2 V. The model row is
the specification's (limit 1%); the transistor runs are the extracted core with the same
ripple on the same rail, made once outside CI, and the model is within 0.05 points of them.

Start-up and disable
--------------------

.. image:: figures/startup.png

At enable the start-up aid shares its charge onto the ibias pin, the bias lines vbp and vbn move from
their parked levels, and the ring starts at once. The period settles within 5% of its final
value in 22.9 to 26.3 ns at tt and in 34.8 ns at the slowest, ss_hot at code 0 (limit
40 ns), as vbp and vbn settle on their 150 fF capacitors. The clock runs while they
settle.

When en falls, the latch lets the current high pulse of clk finish, so no pulse is shorter
than 47.1% of the period, and the clock stops within 1.04 periods. en falling at eight
phases of a cycle and in eleven 30 ps steps around the latch window were run at every
corner. With en low and the reference off the block draws 97.0 nA at ff_hot, the corner of
that row. The lock-up bench, which powers the block down from a supply ramp, a locked state
and a running clock, gives 7.5 to 21.6 nA at the other corners and 99.6 nA at ff_hot.

Reference current and temperature
---------------------------------

The frequency moves by 0.67 to 0.73% for each percent of the reference current (model
bench, ibias at 0.9 and 1.1 times the bench current on the extracted core at the trimmed
code and 1.2 V): tt 0.717, ss_cold 0.708, ss_hot 0.672, ff_cold 0.735, ff_hot 0.729. A
static error of the reference is trimmed out with the frequency, but any change of the
reference with supply or temperature after trimming reaches the clock at this ratio. In the
testbench the reference comes from a mirror on the same rail, and its current moved 0.15%
for 20 mV at ss_cold in the model's ripple run, which is part of every supply figure above.

Temperature drift, with the code trimmed at the corner's own temperature and the block then
run at 0 and 85 C at the same process and supply (drift bench; tt from the signoff run, the
other corners run once outside CI with ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 0 C (MHz)
     - 85 C (MHz)
     - Drift (%)
   * - tt, 1.2 V, trimmed at 27 C
     - 12
     - 200.19
     - 201.38
     - 0.36
   * - ss, 1.08 V, trimmed at 0 C
     - 15
     - 175.29
     - 178.01
     - 1.55
   * - ss, 1.08 V, trimmed at 85 C
     - 15
     - 175.29
     - 178.01
     - 1.53
   * - ff, 1.32 V, trimmed at 0 C
     - 4
     - 199.81
     - 195.23
     - 2.29
   * - ff, 1.32 V, trimmed at 85 C
     - 6
     - 205.15
     - 200.21
     - 2.47

Only tt is a row (stretch goal, at most 4%). The frequency rises with temperature at ss and
falls at ff.

Period jitter
-------------

The period jitter below is an estimate, not a simulation of noise in the running clock:
ngspice has no periodic noise analysis and its devices are silent in transient. It follows
McNeill ("Jitter in Ring Oscillators") and Abidi ("Phase Noise and Jitter in CMOS Ring
Oscillators") and runs on the extracted core at code 12 (``make jitter``, ``brc/jitter.py``).

For each of the ten ring edges of a period, a transient gives the voltages of the five ring
nodes when that edge crosses vdd/2 and the time over which the edge has been moving. The
nodes are then held at those voltages, and ``.noise`` of the current into the held output
gives the white density S\ :sub:`i` of the stage and of the gates it drives, together with
the charging current I. Each edge contributes a timing error with variance
S\ :sub:`i` t/(2I\ :sup:`2`), the ten edges add in power, and with white noise only the
error after N cycles is the square root of N times the period jitter. Flicker noise is left
out, since it moves the frequency slowly rather than one period against the next. The
noise of vbp and vbn reaches the three starved stages at once, and it is estimated apart
from the ring as its ``.noise`` times the measured sensitivity of the frequency to each
line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency (MHz)
     - Ring, rms period jitter (ps)
     - Bias lines (ps)
     - Both (ps)
     - Both, over 1000 cycles (ps)
     - Bias frequency wander (ppm rms)
   * - tt
     - 200.9
     - 5.5
     - 3.0
     - 6.3
     - 233
     - 664
   * - ss_cold
     - 168.7
     - 5.6
     - 3.2
     - 6.5
     - 241
     - 606
   * - ff_hot
     - 214.8
     - 6.5
     - 2.6
     - 7.0
     - 252
     - 621

The ring's own jitter is about 0.11% of the period at tt. The hub's reference current adds
about as much again as the bias lines in the testbench (2.9 ps at tt); it belongs to the
hub and is not counted above. Not included: supply and substrate noise, the buffer's own
jitter on clk, and any correlation between edges. The estimate assumes that the noise
density at the crossing holds over the whole edge and that the node has no restoring
conductance; nothing in ngspice can check it against a noisy transient. ss_hot and ff_cold
were not run.

Verilog-A model
---------------

``model/brc_osc.va`` is a behavioural model of brc_top for OpenVAF, with the same ports.
It integrates the phase, in cycles, on an internal node with ``ddt`` and makes clk a smooth
function of that phase, with no events. Its frequency is

.. math::

   f = f_n \frac{1 + a_1 (v - 1.2) + a_2 (v - 1.2)^2}{1 - s + s\,u},
   \qquad u = \frac{36 + c_n}{36 + c} \left(\frac{i_{n0}}{i_b}\right)^m

where v is the supply, c the trim code read from the trim pins, and i\ :sub:`b` the
current into ibias, which the model sinks through a resistor ``rib``. The first factor is
the supply law of the corner at its trimmed code c\ :sub:`n`. The second holds the
starved stages, which take the share s of the period at the trim point and whose delay
scales with the inverse of the starving current, (36 + c) units of the reference. The
exponent m makes the model's sensitivity to ibias (s times m) equal to the transistors'.
While en is low the phase relaxes to a quarter cycle before a rising edge, within 1 ns,
and clk is held low. The supply current is ``ceff`` times vdd times f while en is high.

The model bench fits the parameters at each corner from runs of the extracted core in the
testbench surroundings: the code nearest 200 MHz at 1.2 V, that code at 1.08, 1.2 and
1.32 V for the supply law (with the bench current of each run divided out, since the model
takes it through its ibias port), codes 0 and 15 at 1.2 V for s, ibias at 0.9 and 1.1
times for m, and the ibias voltage and supply current of the trimmed run for ``rib`` and
``ceff``. It then runs the model in the same surroundings at 1.14 and 1.26 V, which were
left out of the fit, and under ripple.

.. include:: generated/model_table.rst

The model meets the transistors within 0.15% at 1.14 and 1.26 V at every corner (limit 2%,
row ``model_error``), and its ripple figure is at most 0.90% (limit 1%, row ``ripple``).
Away from the trimmed code the trim law holds within 0.4% at codes 0 and 15 at 1.2 V: the
law with the fitted parameters, evaluated in Python, against the transistor runs of the
model bench (not a run of the compiled model). The planted fault
``swapped_starving_bias`` (the starving pmos of S4 on vbn) raises the model's ripple
figure above the limit. In the CI run signoff's fault check applied it to a copy, remade
the extraction and the model, and found the ripple row failed at three of the five corners,
worst 3.40% at ss_cold (0.50% at the least affected corner).

Using the model in a system deck::

    * after `make model`, in .spiceinit or a .control block before the netlist is read
    osdi build/model/brc_osc.osdi

    .model brc_osc_fit brc_osc fn=200.93e6 a1=... a2=... cn=12 share=... m=... in0=... rib=... ceff=...
    nclk vdd 0 en ibias t0 t1 t2 t3 clk brc_osc_fit

Take the parameters of the corner from the table above, or from the card
``brc_osc_fit.spice`` that the model bench writes in its run folder of each corner.
en must be low at the operating point, because a running phase has no dc solution, and
the tran step should be at most a hundredth of the period (the model bench uses 20 ps),
because a clk edge takes about 2% of a cycle. The model holds no mismatch, noise, start-up delay or bias settling, and it
is fitted at the trimmed code only, so other codes follow the trim law above.

Verification
------------

Runs behind this datasheet:

- ``signoff run signoff/babyringclock.toml --only spec`` on the final circuits, which made
  every table in ``doc/generated`` and every curve but the layout (``make plots`` reads its
  folder). The whole ``signoff run`` of both configurations in CI, in a clean clone with an
  empty HOME, gave the same ``values.csv``, and the tables made again from its folder are
  the same.
- Five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot). Mismatch: 10 fixed-seed samples at
  tt for the trim error and step and the duty cycle, and at ss_cold for the code reach.
- Crossings of the ranges (ff at 1.08 V and 85 C, ss at 1.32 V and 0 C, sf, fs, and ss and
  ff with the opposite passive corners) for the function, supply, start-up, disable and
  lock-up benches, and mismatch on start-up and the fine disable bench (``make crossings``,
  ``make mismatch``; crossings note).
- ``signoff/brc_core.toml``: zero DRC errors in the kit's deck, an LVS match, the
  extraction, and the core's own clock at every corner.
- Planted faults: ``forced_reset_polarity`` (forced-reset pull-up on the wrong enable
  phase, caught by ``lockup_clk``), ``swapped_starving_bias`` (caught by ``ripple``) and
  ``sparse_substrate_ties`` (caught by the kit's LU.b rule).
- ``make ripple`` (transistors under ripple at tt and ss_cold), the drift bench at every
  corner, and ``make jitter`` (tt, ss_cold, ff_hot), once each, outside CI.

Not run: the trim, drift, power, power-down, fine disable, reach and model benches at the
crossings; mismatch on the model; the transistor ripple run at ss_hot, ff_cold and
ff_hot; the jitter estimate at ss_hot and ff_cold. The model was compared with the
transistors only at the trimmed code of each corner, at 1.14 and 1.26 V.

Open rows, with their best figures: ``trim_error`` (12.36% at ss_cold),
``trim_window_low`` (170.9 MHz at ss_cold), ``trim_reach_mismatch`` (14.2% at ss_cold),
``supply_deviation`` (7.08% at ss_hot) and ``droop`` (2.24% at ff_cold). The rules LU.b
and wide-metal spacing of brc_core are judged by ``make rules`` because signoff does not
take a command that reads the GDS only.

Logic
-----

The block has no synthesisable logic: the enable latch is a transistor cell, simulated
with the rest of the core. No RTL bench, reset test, OpenROAD flow or logic fault applies.
