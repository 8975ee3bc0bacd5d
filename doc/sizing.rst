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

Ring
----

The ring is arranged as follows (``cells/brc_ring.sp``, ``cells/brc_nand.sp``):

- S2 ramps n2 up through its starving pmos XP2S (1.35 units of the vbp diode, 4 to 6 uA
  over the codes) and resets it to vss through an unstarved nmos switch. S4 ramps n4
  down through its starving nmos XN4S and resets it to vdd through an unstarved pmos
  switch. Each ramp therefore starts from its rail in every cycle and only has to reach
  the threshold of the next stage. The two ramps lie in opposite half periods, so they
  set the duty cycle together, and XN4S is sized so that both take the same time.
- S3 is current-limited on both edges at 10 times the ramp current and switches near
  mid-supply with its 0.5 um switches, so it acts as the comparator for the n2 ramp.
- S1 (the nand) and S5 are basic stages at 0.8 um. Their length sets the basic share of
  the period, which balances the supply slope (section Balance).
- The ramps carry no capacitor of their own. Their load is the gate of the next stage and
  the wiring of the compact drawing (0.9 fF on n2, 1.2 fF on n4 with the two latch gates).

A ring starved on both edges has to finish each ramp within a half period. The fast
corners trim to their lowest current, where the ramps take the largest share of the
period, and the first rebalancing attempt ran there in partial swing (failure note 13).
On the sizing run the landed ring already stopped 21% below vdd on n2 at ff_cold, code 0,
before it was slowed to 200 MHz (failure note 19). A ramp with a fast reset has no such
limit: it stops wherever the rest of the loop resets it, which is the lever chosen here.

Sizing run
----------

``make sizing`` (``brc/sizing.py``) runs the core cells on the devices that sign-off
simulates once the core is drawn. It writes copies of the cells with ``pre_layout=0`` on
every MOS instance and a capacitor to vss on each net of a wiring table, and runs them in
the testbench surroundings of ``brc/sim.py`` with the schematic buffer. The cells
themselves keep the kit's default, because signoff's LVS compares the layout with them.

Until the new ring was drawn the wiring table was the one stated for the target drawing
(``sizing/target_wiring.txt``), the compact ring of the first attempt (n1 1.42, n2 1.76, n3 1.03, n4 1.60, n5 1.66 fF,
with the landed 43 and 46 fF on vbp and vbn). Once drawn, ``make extract`` writes the
table of the new extraction to ``build/pex/wiring.txt`` and ``make sizing`` takes it.
The final sizes were set on that table, and the frequency at tt, 1.2 V and the default
code 2 is:

.. list-table::
   :header-rows: 1

   * - Run
     - Frequency (MHz)
   * - the cells as they are (``pre_layout=1``, no wiring; ``brc.sizing --as-they-are``)
     - 197.2
   * - the sizing run on the final wiring table (``make sizing``)
     - 205.5
   * - the final extracted core (function bench of the CI run)
     - 201.2

The sizing run and the extracted core agree within 2.2%. The sizing run puts each net's
wiring to vss in one capacitor, while the extraction keeps the couplings between nets and
every finger as a device of its own; the two were not separated further. The cells as they
are come within 2% as well, because the capacitance that ``pre_layout=1`` adds near each
device is about as large as the wiring of this compact drawing (the cells and the sizing
run differ by 4.2%; layout note, section Pre-layout parameters). With the landed drawing's
3.5 to 6 fF a node the same agreement had hidden a 19% gap (failure note 13).

Balance
-------

At the code that the trim picks, the period is 5 ns at every corner. The ramp current only
decides which code that is, and the starved share of the period at that code is set by the
delay of the basic stages alone (failure note 19). The balance is therefore chosen with the
length of S1 and S5, and the starving widths then centre the trim window. The share of S2
to S4 (both edges, ``measure.starved_share``) at each corner's trimmed code, from the
sizing run on the final wiring, and the deviation of the extracted core at the same code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code
     - Share at 1.08 / 1.2 / 1.32 V
     - Extracted, 1.08 V (%)
     - Extracted, 1.32 V (%)
   * - tt
     - 2
     - 0.61 / 0.63 / 0.66
     - -0.55
     - -1.66
   * - ss_cold
     - 3
     - 0.61 / 0.63 / 0.66
     - -3.14
     - +0.35
   * - ss_hot
     - 5
     - 0.57 / 0.59 / 0.62
     - -3.54
     - +0.58
   * - ff_cold
     - 0
     - 0.63 / 0.66 / 0.69
     - +2.02
     - -3.62
   * - ff_hot
     - 2
     - 0.60 / 0.63 / 0.66
     - +2.00
     - -3.58

The shares lie within 0.59 to 0.66 at 1.2 V, so the trim no longer pulls the slow and fast
corners apart. What sets each end of the curve:

- At ss and 1.08 V, S1, S5 and the switches of S3 have the least overdrive of the range,
  and their delay rises faster than the ramps shorten, so the frequency falls by 3.1 to
  3.5%. Above 1.2 V the two slopes cancel and the curve is flat within 0.6%.
- At ff the basic stages have so much overdrive that their delay barely moves with the
  supply. The ramps, which run to a threshold near vdd/2 at a fixed current, then set the
  slope, and the frequency falls by 3.6% at 1.32 V and rises by 2.0% at 1.08 V.
- At tt the balance lies near 1.14 V, and the curve stays within 1.7%.

The slope of the supply curve differs by 8 to 10 points over 0.24 V between ss and ff at
every share that was tried, with the ramps on the gate load or on MIM capacitors and with
S3's threshold skewed (failure note 19). The basic length of 0.8 um places the two ends of
that difference on either side of the 5% limit with the same margin, 3.5% at ss_hot and
3.6% at ff_cold. The ramps starved on one edge are the lever that made this possible: the
fast corners keep the largest share (0.66 at ff_cold, code 0) without leaving the ramp
regime, where the ring starved on both edges stopped 21% short of vdd before it was even
slowed to 200 MHz.

Trim window
-----------

The trim law is the linear dac of the bias (N0 = 36, I_unit = 10 uA / 15), unchanged. The
figures come from the trim bench of the whole ``signoff run signoff/babyringclock.toml``
that ``.ci/run`` made in a clean clone (extracted core, each corner at its own supply and
temperature). Every figure below names that run unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (MHz)
     - Code 2
     - Code 13
     - Code 15
     - Nearest code
     - Its error (%)
     - Largest step (%)
   * - tt
     - 193.8
     - 201.2
     - 237.6
     - 243.6
     - 2
     - 0.59
     - 1.91
   * - ss_cold
     - 183.5
     - 189.5
     - 218.4
     - 222.9
     - 6
     - 0.42
     - 1.67
   * - ss_hot
     - 179.4
     - 184.7
     - 209.4
     - 213.1
     - 8
     - 0.45
     - 1.51
   * - ff_cold
     - 191.2
     - 199.6
     - 242.1
     - 249.3
     - 2
     - 0.22
     - 2.19
   * - ff_hot
     - 186.8
     - 194.6
     - 234.3
     - 240.9
     - 3
     - 0.78
     - 2.12

Code 13 reaches 200 MHz at every corner with at least 4.7% to spare (ss_hot, 209.4 MHz)
and code 0 stays below it with 3.1% to spare (tt, 193.8 MHz; ff_cold 191.2 MHz). The
default code is 2, which gives 201.2 MHz at tt. Over the 10 mismatch samples at tt the
nearest code is within 0.82% and the largest step 2.12%, and at ss_cold every sample
reaches 200 MHz within 0.72%. The largest step is the step from code 0 to 1 at the fast
corners, where the starved share is largest, and stays within 2.19% against the 3% limit.
The frequency rises with the code at every corner (no reversal).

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
     - 2
     - 201.2
     - -0.55
     - +0.07
     - -0.61
     - -1.66
   * - ss_cold
     - 3
     - 198.7
     - -3.14
     - -1.13
     - +0.45
     - +0.35
   * - ss_hot
     - 5
     - 199.3
     - -3.54
     - -1.30
     - +0.57
     - +0.58
   * - ff_cold
     - 0
     - 198.4
     - +2.02
     - +1.27
     - -1.66
     - -3.62
   * - ff_hot
     - 2
     - 201.8
     - +2.00
     - +1.26
     - -1.65
     - -3.58

The worst deviation is 3.62% at ff_cold, 1.32 V, within the 5% limit and the 4% aim, and
1.66% at tt (stretch row, at most 2%).

Bias
----

The ibias pin is the gate and drain of the 15-unit reference diode, with no switch or
resistor in series, so the pin sits at 0.33 to 0.47 V over the corners and the output
cascode of the hub source keeps 0.27 V above its vdsat at ss_cold, 1.08 V. The dac units are
0.3 um by 2.5 um (vdsat 0.18 to 0.23 V at ss), because under vbp at ss, 1.08 V the stack of
cascode switch, cascode and units has only 0.39 V. The cascode gate is a diode fed by one
pmos unit on vbp, an eighth of the dac current, so it follows the dac current and is up
within a few ns of enable. The bias rows are ``bias_ratio`` (at most 0.5%) and
``bias_compliance`` (pin at most 0.6 V).

At ss, 85 C, 1.08 V, code 15 the stack leaves the cascode below its vdsat, and the unit
drains then follow vbp and the supply. With a 32 um cascode and a 1.3 um gate diode this
moved the ratio of the dac current to the current into ibias by 0.57% there (failure note
18). The cascode is now 64 um (vdsat 0.14 V against 0.15 V) with its gate diode at 0.95 um,
which puts the unit drains where they were at tt. It still sits 0.07 V below its vdsat
there, but the unit drains follow the cascode drain by 0.14 of its change in place of 0.17.
The dac current at tt, 1.2 V moved by less than 0.12% at codes 0 and 15, and the dac check
of the extracted core agrees with the schematic at 0.000%. The ratio moves as follows
(bias bench, schematic bias cell, ``signoff sim signoff/babyringclock.toml bias`` at the
five corners), and the pin stays at 0.47 V at ss_cold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, 32 um cascode (%)
     - Code 15, 32 um cascode (%)
     - Code 0, present (%)
     - Code 15, present (%)
   * - tt
     - 0.275
     - 0.290
     - 0.261
     - 0.278
   * - ss_cold
     - 0.287
     - 0.343
     - 0.269
     - 0.319
   * - ss_hot
     - 0.297
     - 0.574
     - 0.283
     - 0.461
   * - ff_cold
     - 0.278
     - 0.258
     - 0.260
     - 0.248
   * - ff_hot
     - 0.260
     - 0.256
     - 0.255
     - 0.250

The wider cascode has a cost in start-up, because its gate doubles the load that the
eighth-current branch charges at enable. At ss_cold the startup bench gave 30.2 to 32.3 ns
on the extracted core (27.6 ns before; 32.5 ns in the clean-clone CI run, with the 600 fF vbp MIM of the section Droop as well), and 22.6 to 26.0 ns against 17.5 to 19.1 ns on the
schematic core, where the gate diode's length alone made no difference. Power-down at ff_hot
rose by 0.1 nA on the schematic core (powerdown bench) and was 81.9 nA on the extracted core.
A cascode switch of 16 um in place of the wider cascode met the ratio row too (0.47%), but
took power-down at ff_hot to 104.7 nA (failure note "Bias ratio: a wider dac cascode switch"). Other runs of the schematic bias
cell outside signoff showed no better lever. A shorter cascode (32 um by 0.25 or 0.35 um)
moved the dac current by 1 to 4%, and a lower cascode gate alone (a gate diode of 1.0 or
0.8 um) moved it by about 1% and at 0.8 um took the units of code 0 below their vdsat.

The bias bench's operating point converges without gmin or source stepping at every corner,
because each copy of the cell starts from a nodeset of its levels (Testbenches, section
Bias input, gives the cause: the cascode gate loop and the hub source's cascoded mirror, not
the park node bn). Its figures moved by at most 0.0003 points from those of the stepped
operating point (ss_cold, code 15: 0.34272 to 0.34296%, where the old point was a transient
one), and a ten times longer transient or the operating point alone gives the same figures
within 0.00013 points at tt and ss_hot.

Power-down park and start-up
----------------------------

In power-down vbn and the cascode gate vcn are joined to vbp (XJN and XJC, gates on enqb),
and the joined lines are pulled down by the pmos follower XBPD and the cascode gate diode
XCG. A rail ramp lifts vbp toward vdd on its 600 fF MIM while vbn and vcn stay near vss on
theirs, so the join first shares the charge and the two pull-downs then take the lines to
about a threshold above vss. One microsecond after a 10 ns ramp the joined lines sit at
0.26 V at ss_cold and 0.14 to 0.22 V at the other corners (extracted core, code 0, runs
outside signoff), where S4 holds n4 low and S3 holds n3 high. At enable the vbp diode, the cascode gate branch XCM and the vbn mirror
XPM all have their gates low, so each line is charged from below by a device that is
fully on.

The cascode gate loop (vbp, XCM, vcn, the dac cascode, the dac, vbp) has a second stable
state with vbp near vdd and no current. A ramp with en high leaves it there, since the
park never acts. The start-up senses vbp with the pmos XSS (2 um by 1 um, twice XCM)
against the load XSL (0.15 um by 10 um, on enq). While XSS carries less than XSL, the
inverter XSIP and XSIN raises kick, which pulls vbp down through XKP (2 um), joins vbn to
it through XJK and lifts vcn through the follower XKC. Once vbp is low enough for XSS to
carry more than XSL, kick falls. In power-down XSL is open and XSS is on, so kick stays low
and the start-up draws no current. While the block runs, XSL carries 2.3 uA at tt and
3.5 uA at ff_cold (code 15, runs outside signoff), which is most of the rise of the supply
current from 110.3 to 112.9 uA at tt. A 10 um length was meant to keep it under 1 uA, but
the reverse short-channel effect of sg13_lv gives the long device a low threshold.

The ``rampup`` bench ramps the rail from 0 V in 10 ns with no operating point, at codes 0
and 15. With en rising 1 us after the ramp the clock settles within 28.1 ns (ss_cold), and
with en high through the ramp within 39.5 ns of the end of the ramp (ff_hot), against
40 ns, in the clean-clone CI run. The second figure is set by the hub reference: the hub
mirror of the testbench ramps with the rail and settles about 30 ns after it, delivering up
to 14.3 uA on the way (failure note "Compact start-up column"), and the clock follows its
reference. The margin of 0.5 ns is what the hub leaves, and a drawing that moved vbp by
a few fF of wiring took the figure to 40.55 ns. The start-up also
acts when the hub removes ibias while en is high: vbp then rises, kick pulls it down again,
and the ring keeps running at 93 to 181 MHz, drawing 36 to 89 uA (five corners, code 2,
100 to 200 ns after the removal, runs outside signoff), until en falls. Failure note 25 gives the runs that led
here.

Current and leakage
-------------------

The supply current at tt, reference included, is 88.1 uA at code 0 and 112.9 uA at code
15 (power bench), 6% below the 120 uA limit at code 15, so the aim of 5% in hand holds
at both codes.

Power-down draws 83.9 nA at ff_hot (powerdown bench), within the aim of 90 nA. The lock-up
bench, which reaches power-down from a supply ramp, a locked state and a running clock,
gives 89.9 to 93.0 nA at ff_hot, within its 100 nA row but over the aim. The cut is in the
bias: vbn and the cascode gate are parked low with vbp, so the 40 um2 of nmos gates on vbn
no longer sit at 0.78 V as they did with the stacked followers of the landed bias (one nmos
of 40 um by 2 um leaks 19.7 nA through its gate at 0.78 V and 0.4 nA at 0.3 V at ff, 85 C, in
a dc run outside the project), the cascode
resistor path is gone, and the dac cascode switch is 0.13 um long. The lock-up cases end
above the plain power-down case because XBPD and XCG, which park the joined lines, are in
subthreshold near their park level, so 4 us after the park they still discharge the lines
with a current of about C n kT/q over the time since, and the 600 fF vbp MIM draws it from
vdd. The 0.5 um switches of S3, which hold about half of the ring's parked leakage, were
left as they are, so the ss_cold curve carries no cost of the cut.

Lock-up after the reference is removed
--------------------------------------

The hub may take ibias away before it drops en, at any phase of the clock. The dac current
then decays with the reference diode's gate charge and vbp drifts up. Once XSS no longer
carries more than its load, the start-up pulls vbp down again (section Power-down park and
start-up), so the ring does not stall. It keeps running on the kicked bias until en falls,
and it then parks through the reset window of the latch (n1 and n4 high). The forced reset
of the latch (XPW, a weak pmos that needs no bias, charging the 54 fF MIM XCD on node d once
en is low) stays for a ring that stops with n1 and n4 low, where the window stays shut, but
no bench stops the ring there since the start-up acts. With the pull-up on the wrong phase
(planted fault ``forced_reset_polarity``) the lock-up rows pass, so that fault is listed as
a miss in signoff/pending.

The ``lockup_phase`` bench removes the reference at four phases of one period (2.5, 27.5,
52.5 and 77.5% of the period after n1 falls, the first in the n2 ramp, which the bench
checks on its reference run), drops en 200 ns later and times the park (clk below 10% of
the supply and n1 above 90% to the end of the run). The project row ``lockup_park`` allows
100 ns.

.. list-table:: Park time after en falls (ns), extracted core, ``lockup_phase`` in the clean-clone CI run
   :header-rows: 1

   * - Phase
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0 (n2 ramp)
     - 8.1
     - 9.9
     - 3.0
     - 2.6
     - 7.9
   * - 1
     - 7.5
     - 3.3
     - 2.0
     - 2.8
     - 0.7
   * - 2
     - 6.7
     - 1.4
     - 8.6
     - 3.1
     - 7.4
   * - 3
     - 7.4
     - 10.1
     - 3.0
     - 2.8
     - 6.2

Droop
-----

The droop run steps the rail by 60 mV with 3 ns edges while the clock runs. Its figure is
the excess of the worst single cycle over the span of the settled frequencies, in percent
of nominal (project row, limit 1%). The starving current holds only while vbp follows vdd
and vbn follows vss, so each line should have its capacitance to its own rail and a short
settling time after a step.

``layout/pex.py split NET`` splits a net's capacitance in the extracted netlist by the net at
the other end, counting wiring capacitors and MIM devices (the MIM at the kit's typical
1.5 fF/um2 and 0.04 fF/um of edge). The gate capacitance of the devices on each line is
not in the netlist. It was read from an operating point of the extracted core (tt, 1.2 V,
code 2, en high, ring at its DC point), where the starving devices of S3 sit in their
linear region with the drain at the rail. For the extracted core of the rebalanced ring:

.. list-table::
   :header-rows: 1

   * - Line
     - Part
     - To its rail (fF)
     - To the other rail (fF)
     - To other nets (fF)
   * - vbp
     - wiring
     - 41.0
     - 3.4
     - 4.0 (1.7 to dp)
   * - vbp
     - MIM XCP
     - 151.6
     - 0
     - 0
   * - vbp
     - gates of XP2S, XP3S, XPM, XCM and XPD
     - 184.2 (source and well)
     - 0
     - 69.2 (64.4 to p3, 4.5 to p2)
   * - vbn
     - wiring
     - 35.8
     - 0.8
     - 3.7 (1.4 to dn, 0.8 to s3)
   * - vbn
     - MIM XCN
     - 151.6
     - 0
     - 0
   * - vbn
     - gates of XN3S, XN4S and XND
     - 225.6 (source and substrate)
     - 0
     - 137.8 (126.5 to s3, 11.3 to s4)

p3 and s3 sit at their rail through the channel of XP3S and XN3S, so vbp has 454 fF of which
3.4 fF goes to vss, and vbn 555 fF of which 0.8 fF goes to vdd. XN3S alone puts 276 fF on
vbn, half of the line, for a device that only limits the current of S3.

The split by itself does not explain the lag of vbp. In a small-signal run of the same
operating point, vdd minus vbp moves by 12.6% of a ripple on vdd at 100 MHz and by 0.5% at
100 kHz. Most of it comes through the dac current: the drain of the cascode (dc, behind the
switch XCS) and the diode node dp follow vbp, the overlap of XCAS couples them to the cascode
gate vcn, and vcn, held only by the small diode XCG, moves the cascode source and with it the
dac current. 10 pF on vcn cut the response at 100 MHz to 8.4%, and the junctions of dp and dc
account for about 2 points.

The droop run of the supply bench at tt, code 2, on the extracted core, with each line held
to its rail by 10 pF from 50 ns on (a script outside the project, the signoff header and
netlist of the supply bench, the bench's own measurement). The steps fall 35 ns apart,
7.04 periods, so all eight land at nearly the same phase of the clock, and the figure
depends on where the 3 ns edge falls within a cycle. The runs were therefore repeated with
every step moved by 1.25, 2.5 and 3.75 ns:

.. list-table::
   :header-rows: 1

   * - Run
     - Droop, bench timing (%)
     - Worst of four step phases (%)
   * - extracted core as it is
     - 2.81
     - 3.03
   * - vbp held to vdd
     - 1.60
     - 2.29
   * - vbn held to vss
     - 2.50
     - 2.69
   * - both held
     - 1.99
     - 2.57

The cycle that holds the rising or falling edge carries most of the excess, and the next one
up to a third of it. A line held by 10 pF no longer follows its own settled value either,
which leaves each step's tail up to 0.5% off the settled frequency with vbn held. The hub
source's share was checked with the hub mirror on a fixed supply: 2.94% against 2.81%, so
it plays no part. With both lines held, at least 2% is left at the worst phase. That is the
ring itself: a ramp that starts from its rail at the old supply runs to the threshold of the
next stage at the new one, and the ramp nodes follow the rail only through the share of
their load that goes to it.

Attempts on the droop row
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was drawn, extracted (``make extract``) and run with ``signoff sim`` on the
extracted core: the supply bench at tt and ss_cold (droop, the largest ``excess_pct``, and
``supply_deviation``) and the startup bench at ss_cold. The worst of four step phases comes
from the script of the table above, at tt, code 2, with the settled frequencies of the same
supply run. The drawing of every attempt gave zero DRC errors and an LVS match
(``signoff run signoff/brc_core.toml --only drc,lvs``).

.. list-table::
   :header-rows: 1

   * - Design
     - Droop tt (%)
     - Droop tt, four phases (%)
     - Droop ss_cold (%)
     - Deviation tt (%)
     - Deviation ss_cold (%)
     - Start-up ss_cold (ns)
   * - rebalanced ring as drawn
     - 2.81
     - 3.03
     - 2.79
     - 1.65
     - 3.14
     - 27.6
   * - 1. XCP 20 um by 20 um (600 fF)
     - 2.14
     - 2.70
     - 2.26
     - 1.72
     - 3.11
     - 24.8
   * - 2. as 1, with XN3S 5.2 um by 0.75 um in two fingers
     - 2.89
     - 2.89
     - 2.59 (code 4)
     - 1.93
     - 3.21
     - 24.5

Attempt 1 quadruples the MIM from vbp to vdd. The MIM spreads the error of vbp over more
cycles but does not remove its charge, so the worst phase drops by only 0.3 points while the
bench's own timing shows 0.7. Start-up became shorter (24.8 against 27.6 ns), which was not
traced further. The drawing keeps its outline, since XCP lies over the bias rows.

Attempt 2 kept the W/L of XN3S (14 units) at a seventh of its gate area, which takes about
240 fF off vbn. 3.5 um by 0.5 um, tried first on a copy of the extracted netlist with the
device replaced (tt, code 2), moved the supply deviation at tt to 2.06%, more than the
balance allows, so 0.75 um was drawn. Its drawing let the starving gate contacts of the ring
stand up to 1.6 um beside their device, because XN4S moved under its switch, where the
metal2 lines of the ring leave no room closer in.

Attempt 1 is the product. Attempt 2 made the droop worse at the bench's timing, at both
corners, and at the worst of the four phases (failure note "Short starving nmos of S3 on
vbn"), and was taken out.

The droop run now spreads its eight steps over eight phases of the clock (benches note,
section Rail steps), and the later runs below use it, on the extracted core with the dac
cascode of the section Bias and attempt 1 (``signoff sim`` of the supply bench, code 2 at
tt and 3 at ss_cold). The rows marked as held are runs of the same netlist with a line held
to its rail by 10 pF from 50 ns on, with the settled frequencies of the same netlist (a
script outside the project, tt only).

.. list-table::
   :header-rows: 1

   * - Design or run
     - Droop tt (%)
     - Droop ss_cold (%)
     - Deviation ss_cold (%)
     - Start-up ss_cold (ns)
     - Lock-up ff_hot (nA)
   * - attempt 1, the product
     - 2.59
     - 2.75
     - 3.15
     - 32.5
     - 97.3
   * - vbn held
     - 2.18
     -
     -
     -
     -
   * - vbp held
     - 2.44
     -
     -
     -
     -
   * - both held
     - 2.05
     -
     -
     -
     -
   * - the dac cascode gate vcn held
     - 2.53
     -
     -
     -
     -
   * - 2 fF from n2 to vdd, code 5
     - 3.03
     -
     -
     -
     -
   * - 2 fF from n2 to vss, code 5
     - 2.72
     -
     -
     -
     -
   * - 2 fF from n4 to vss, code 5
     - 2.57
     -
     -
     -
     -
   * - 3. vbn MIM of 385 fF (XCN 16 um by 16 um)
     - 2.09
     - 2.62
     - 3.41
     - 32.6
     - 101.2

vbn is now the larger part of what the bias lines leave, so the third attempt raised the vbn
MIM to the largest that the bias rows hold beside XCP (commit 78ca5ba). It lowered the droop
by half a point at tt, but the lock-up current at ff_hot rose over its 100 nA row, because the
subthreshold followers that park vbn in power-down charge the larger MIM for longer (failure
note "Larger vbn MIM raised the lock-up current"). It was taken out. The 600 fF of attempt 1
costs the lock-up row 5 nA for the same reason (92.0 nA before).

With both lines held, 2.05% is left at tt, and the dac cascode gate held alone gives almost
nothing. Load added to a ramp node does not help either: 2 fF from n2 to vdd makes the droop
worse than the same load to vss, and 2 fF on n4 leaves it where it was. The remaining two
points belong to the ring, whose basic and starved stages answer a step at different speeds:
the basic stages at once, the ramps of S2 and S4 only once the ramp that started at the old
supply has reached its threshold at the new one, and each ramp node follows the rail only by
the share of its load that goes to it. The droop row is therefore out of reach for this ring
with its bias lines as they are, after three recorded attempts. Its figure in the product
is 2.91% at tt and 2.78% at ss_cold in the clean-clone CI run of the present core (2.70% and
2.76% before the power-down park and the start-up of the bias added about 22 fF of wiring
and the start-up devices to vbp; 2.59% and 2.75% in the runs above, whose window opened
10 ns earlier), and 2.09% at tt with attempt 3. A
supply for the ring that does not move with the rail, or a bias that follows a step within
a cycle, would be a change of architecture and was not tried.

Open rows
---------

One project row is missed on the extracted core and stands in signoff/pending: ``droop``
(section Droop). ``bias_ratio`` is met at 0.46% (ss_hot, code 15, schematic bias cell).
Every row of the specification is met at every corner. The planted fault
``startup_sense_on_vbn`` is caught by ``ramp_startup_enabled``, and
``forced_reset_polarity`` is caught by no bench and listed as a miss (section Lock-up after
the reference is removed).

Rebalancing attempts
--------------------

The first rebalanced design was built and run, and is not in the product (failure notes 13
to 17). Its parts and what they showed:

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
devices, and with larger ramp capacitors the fast corners fell into partial swing. 

Note that a MIM ramp capacitor follows the capacitor corner (1.1 times nominal at wcs with
the slow MOS corners, 0.9 times at bcs with the fast ones), so a larger MIM share of the
period widens the spread between ss_cold and ff_cold that the trim must cover. Gate and
junction capacitance of the next stage does not move with that corner.

The second attempt is the ring of this note, sized on the sizing run and drawn compact
(commits "Ring rebalanced on the sizing run" to "Enable window stack widened"). It is the
product. On the extracted core it meets ``supply_deviation`` (3.62%), ``trim_error``
(0.78%), the window and reach rows and both ramp rows at every corner. Two steps of it
failed before they were mended: the levers of failure note 19, and the enable window of
failure note 20.

Before the first attempt, four drawings of the landed ring starved on both edges were
extracted with the same flow and run at code 7 at 1.08, 1.2 and 1.32 V, with the
testbench of ``brc/sim.py`` from a script outside the project. None met the supply row:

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

