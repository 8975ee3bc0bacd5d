babyringclock datasheet
=======================

babyringclock is a 200 MHz clock oscillator hard block for wearable sensor hubs on IHP
SG13G2. It runs from one 1.2 V supply with sg13_lv devices and takes a 10 uA reference
current from the hub. The oscillator is a combined ring of five inverting stages: two
basic stages, whose delay falls as the supply rises, and three current-starved stages,
whose delay rises with the supply, so that the two supply slopes largely cancel. A 4-bit
binary trim sets the starving current, an enable latch stops the clock and powers the
block down, and a squaring buffer drives 50 fF.

The ring follows Biabanifard et al., "Combined Skewed CMOS Ring Oscillator", section 2.

Unless a figure says otherwise, it comes from the whole ``signoff run`` of
``signoff/babyringclock.toml`` named under Verification, on the core extracted from its
layout by klayout-pex (wiring capacitance, every finger a device, with the fingers of
each device merged in the corner runs of the command benches) with the buffer as its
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
proportion. S2 ramps n2 up on its starving current and resets it to vss at once, S4 ramps
n4 down and resets it to vdd at once, and S3 is the comparator between them. The NAND S1
is one of the two basic stages and gates the ring with the latched enable. brc_core (latch, bias and ring) is drawn, 86.9 um by
134.0 um:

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
   * - Frequency at the default code 2
     - corner's own supply
     - 202.4 MHz
     - 185.5 MHz (ss_hot) to 200.6 MHz (ff_cold)
     - 180 to 220 MHz at tt
     - met at tt
   * - Trim step
     - adjacent codes
     - 1.23 to 1.91%
     - 2.17% (ff_cold, code 0 to 1)
     - at most 3%
     - met
   * - Error of the code nearest 200 MHz
     - corner's own supply
     - 0.61% (code 1)
     - 0.61% (tt, code 1)
     - at most 2%
     - met
   * - Supply deviation, 1.08 to 1.32 V
     - code trimmed at 1.2 V
     - 1.78%
     - 3.76% (ff_hot, 1.32 V)
     - at most 5%
     - met
   * - Start-up, en to settled period
     - codes 0 and 15
     - 14.3 to 19.8 ns
     - 25.4 ns (ff_hot, code 0)
     - at most 40 ns
     - met
   * - Start-up after a rail ramp
     - 10 ns ramp from 0 V, en 1 us later; codes 0 and 15
     - 9.9 to 19.3 ns
     - 28.1 ns (ss_cold, code 0)
     - at most 40 ns (project row)
     - met
   * - Start-up with en high through the ramp
     - from the end of a 10 ns ramp; codes 0 and 15
     - 32.4 to 33.3 ns
     - 39.5 ns (ff_hot, code 0)
     - at most 40 ns (project row)
     - met
   * - Supply current
     - codes 0 and 15, reference included
     - 88.1 to 112.9 uA
     -
     - at most 120 uA at tt
     - met
   * - Power-down current
     - en low, reference off
     -
     - 83.9 nA (ff_hot)
     - at most 100 nA at ff, 85 C
     - met
   * - Duty cycle
     - every code
     - 48.6 to 49.2%
     - 48.32% (ss_hot), 48.05% over the mismatch samples
     - 45 to 55%
     - met
   * - Swing, mean cycle maximum less minimum
     - every code
     - 104.4%
     - 102.9% (ff_hot)
     - at least 90% of vdd
     - met
   * - Shortest clk high pulse at disable
     - en falling at eight phases of a cycle and in eleven 30 ps steps around the latch
       window; a fall at the latch's decision point can cut a pulse short
     - 49.1%
     - 48.85% (ss_hot)
     - at least 45% of the period
     - met
   * - Clock stop after en falls
     -
     - 0.97 periods
     - 0.99 periods (ss_cold)
     - at most 2 periods
     - met
   * - Rail step excess (droop)
     - 60 mV steps, 3 ns edges
     - 2.91%
     - 2.91% (tt)
     - at most 1%
     - missed at every corner
   * - Ripple, 20 mV peak at 1 MHz
     - model
     - 0.14%
     - 0.52% (ff_hot)
     - at most 1%
     - met
   * - Temperature drift, 0 to 85 C
     - code trimmed at 27 C
     - 1.67%
     -
     - at most 4% at tt (stretch)
     - met

Swing above 100% is the overshoot of the clk edges into 50 fF, counted in the cycle
maximum and minimum.

Trim
----

The frequency at each of the 16 codes, at each corner's own supply and temperature (trim
bench of the run):

.. include:: generated/trim_table.rst

.. image:: figures/trim.png

Each code adds 0.86 to 2.2% to the frequency, because it adds one unit to a starving current
of 36 + code units, and the starved stages take 59 to 75% of the period at the trimmed code
(the model's ``share``).
The code is static: set it before en rises.

To choose a code, measure clk at the operating supply and temperature with the code at 2,
then step the code by the frequency error over the local step (1.5 to 2.2% per code near
200 MHz) and measure again. The nearest code is within 0.62% of 200 MHz at every corner.
Code 13 reaches at least 210.1 MHz (ss_hot) and code 0 stays at or below 195.0 MHz (tt), so
the window keeps two codes in hand at the slow corners and room to trim down at the fast
ones.

Supply
------

The supply bench trims to the code nearest 200 MHz at 1.2 V and then runs that code from
1.08 to 1.32 V. Nominal is the frequency at 1.2 V at the same corner.

.. image:: figures/supply.png

At the slow corners the frequency falls at the bottom of the range and is flat above
1.2 V; at the fast corners it falls as the supply rises. The deviation from nominal is
1.78% at tt, 3.26% at ss_cold and 3.65% at ss_hot (both at 1.08 V), and 3.68% at ff_cold
and 3.76% at ff_hot (both at 1.32 V), at codes 1, 3, 5, 0 and 1. The sizing note, section
Balance, gives what sets each end of the curve.

Rail steps. The droop run of the supply bench steps the whole rail in 60 mV steps with
3 ns edges between 1.08 and 1.32 V while the clock runs, at eight phases of the clock, and
each cycle is compared with
the settled frequencies before and after its step (testbench note, section Rail steps):

.. image:: figures/droop.png

After each step the first cycle overshoots the new settled frequency, because a ramp that
started at the old supply runs to a threshold at the new one, and the period then settles
over about four cycles as vbn follows. The largest excess over the span of the settled
frequencies is 2.91% of nominal at tt, 2.78% at ss_cold, 2.35% at ss_hot, 2.66% at ff_cold
and 1.96% at ff_hot, over the project's own limit of 1% (open row ``droop``, out of reach
for this ring after three attempts; sizing note, section Droop).

Ripple. A 20 mV peak sine at 1 MHz on 1.2 V moves the clock as follows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (signoff run)
   * - tt
     - 0.14%
   * - ss_cold
     - 0.35%
   * - ss_hot
     - 0.40%
   * - ff_cold
     - 0.50%
   * - ff_hot
     - 0.52%

The figure is the largest distance of one cycle's frequency from the settled frequency at a
flat 1.2 V, over about two ripple periods, at the code trimmed at 1.2 V. The model row is
the specification's (limit 1%). ``make ripple`` runs the same ripple on the transistors; it
was not run on the present ring.

Start-up and disable
--------------------

.. image:: figures/startup.png

In power-down the bias lines vbp, vbn and the dac cascode gate are joined and pulled down
to about a threshold above vss, and every ring node sits at a defined level (n1, n3 and n5
high, n2, n4 and clk low). The park is reached within a microsecond of the rail coming up
with en low. At enable the start-up aid shares its charge onto the ibias pin, the bias
lines are charged from their park by devices that are fully on, and the ring starts at
once. The period settles within 5% of its final value in 14.3 to 19.8 ns at tt and in
25.4 ns at the slowest, ff_hot at code 0 (limit 40 ns), as vbp and vbn settle on their
600 fF and 150 fF capacitors and the dac cascode gate on the 64 um cascode. The clock runs
while they settle, and at tt and the fast corners its first periods are shorter than the
final one (down to 0.52 of it at ff_cold, code 0, startup bench), so logic clocked from clk
waits for the start-up time. The start-up figures hold with the testbench's hub mirror on a
short line. Capacitance on the ibias line lengthens the start-up at the slow corners, and a
long route takes it past 40 ns.

en may rise at any time after the rail. With en rising 1 us after a 10 ns ramp from 0 V
the clock settles within 28.1 ns (ss_cold, code 0). With en held high while the rail
ramps, a start-up circuit pulls the cascode gate loop of the bias out of its off state, and
the clock settles within 39.5 ns of the end of the ramp (ff_hot, code 0), where the hub
mirror of the testbench, which ramps with the rail, itself takes about 30 ns to settle.
The project rows ``ramp_startup``, ``ramp_startup_enabled``, ``ramp_park_high`` and
``ramp_park_low`` hold these cases at every corner.

When en falls, the latch lets the current high pulse of clk finish. A fall of en at the
instant where the latch decides can leave it undecided for some nanoseconds, and it then
cuts the next high pulse short (seen at ss_hot, code 2: falls within a window of 3 ps gave
pulses of 7.8 to 48% of the period, runs outside signoff). With en falling at eight phases
of a cycle and in eleven 30 ps steps around the latch window at every corner, no pulse was
shorter than 48.85% of the period, and the clock stopped within 0.99 periods. With en low and the reference off the block draws 83.9 nA at ff_hot, the corner of
that row. The lock-up bench, which powers the block down from a supply ramp, a locked state
and a running clock, gives 0.3 to 19.5 nA at the other corners and 93.0 nA at ff_hot, 4 us
after the park, while the bias lines still settle on the subthreshold devices that park
them.

If the hub takes ibias away while en is high, vbp drifts up and the start-up pulls it down
again, so the ring keeps running at 93 to 181 MHz on the kicked bias and draws 36 to 89 uA
until en falls (code 2, 100 to 200 ns after the removal, runs outside signoff). When en then falls, clk and n1 are parked within 10.1 ns at every
corner (ss_cold worst, project row ``lockup_park``, at most 100 ns), through the reset
window of the latch.

Reference current and temperature
---------------------------------

The frequency moves by 0.58 to 0.73% for each percent of the reference current (model
bench, ibias at 0.9 and 1.1 times the bench current on the extracted core at the trimmed
code and 1.2 V): tt 0.674, ss_cold 0.644, ss_hot 0.581, ff_cold 0.732, ff_hot 0.690. A
static error of the reference is trimmed out with the frequency, but any change of the
reference with supply or temperature after trimming reaches the clock at this ratio. In the
testbench the reference comes from a mirror on the same rail, whose own change with the
supply is part of every supply figure above.

Temperature drift, with the code trimmed at 27 C and the block then run at 0 and 85 C at the
same process and supply (drift bench of the signoff run): at tt, code 1, 200.05 MHz at 0 C
and 195.46 MHz at 85 C against 198.78 MHz, a drift of 1.67% (stretch row, at most 4%). The
frequency falls with temperature. ``make drift`` runs the bench at the other process
corners; it was not run on the present ring.

Period jitter
-------------

The period jitter is an estimate, not a simulation of noise in the running clock: ngspice
has no periodic noise analysis and its devices are silent in transient. ``make jitter``
(``brc/jitter.py``) makes it from ``.noise`` on the extracted core, following McNeill
("Jitter in Ring Oscillators") and Abidi ("Phase Noise and Jitter in CMOS Ring
Oscillators"): for each of the ten ring edges of a period, the nodes are held where the
edge crosses vdd/2, ``.noise`` gives the white density of the current into the held output,
and each edge contributes a timing error with variance S\ :sub:`i` t/(2I\ :sup:`2`), the
ten edges adding in power. The noise of vbp and vbn is estimated apart from the ring. The
estimate was made on the ring starved on both edges (5.5 ps of ring jitter and 6.3 ps with
the bias lines at tt) and has not been made again on the present ring, so no figure is
given for it here.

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

The model meets the transistors within 0.11% at 1.14 and 1.26 V at every corner (limit 2%,
row ``model_error``), and its ripple figure is at most 0.51% (limit 1%, row ``ripple``).
The planted fault ``swapped_starving_bias`` (the starving pmos of S2 on vbn) raises the
model's ripple figure above the limit; signoff's fault check in the CI run applied it to a
copy, remade the extraction and the model, and found the ripple row failed at three of the
five corners, worst 3.18% at ss_cold (0.69% at the least affected corner).

Using the model in a system deck::

    * after `make model`, in .spiceinit or a .control block before the netlist is read
    osdi build/model/brc_osc.osdi

    .model brc_osc_fit brc_osc fn=201.18e6 a1=... a2=... cn=2 share=... m=... in0=... rib=... ceff=...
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

- The whole ``signoff run`` of both configurations that ``.ci/run`` made in a clean clone
  with an empty HOME, on the final circuits. It made every table in ``doc/generated`` and
  every curve but the layout (``make plots`` read its folder).
- Five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot). Mismatch: 10 fixed-seed samples at
  tt for the trim error and step and the duty cycle, and at ss_cold for the code reach.
- ``signoff/brc_core.toml``: zero DRC errors in the kit's deck, an LVS match, the
  extraction, and the core's own clock at every corner.
- Planted faults: ``startup_sense_on_vbn`` (the start-up sense pmos on vbn, caught by
  ``ramp_startup_enabled``), ``swapped_starving_bias`` (caught by ``ripple``) and
  ``sparse_substrate_ties`` (caught by the kit's LU.b rule). ``forced_reset_polarity``
  (forced-reset pull-up on the wrong enable phase) is caught by no bench, since the
  start-up keeps a ring without reference running until it parks through the latch
  window, and is listed as open.
- The crossings of the ranges (``make crossings``; crossings note).

Not run on the present ring: ``make mismatch``, ``make ripple`` (transistors under ripple),
``make drift`` at the corners other than tt, ``make jitter``, and on the present core
``make crossings``, ``make compare`` and ``make slow-bound``. The model was compared
with the transistors only at the trimmed code of each corner, at 1.14 and 1.26 V.

Open row, with its figure: ``droop`` (2.91% at tt, 2.09% at tt with attempt 3), out of reach for this ring
after three recorded attempts (sizing note, section Droop). The rules LU.b and wide-metal
spacing of brc_core are judged
by ``make rules`` because signoff does not take a command that reads the GDS only.

Logic
-----

The block has no synthesisable logic: the enable latch is a transistor cell, simulated
with the rest of the core. No RTL bench, reset test, OpenROAD flow or logic fault applies.
