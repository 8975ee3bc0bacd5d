Testbenches
===========

Every testbench instantiates ``brc_top`` in the same surroundings
(``benches/surround.inc`` and ``brc/sim.py``). In ``signoff/babyringclock.toml`` brc_core
is the netlist extracted from its layout (see the layout note) and the buffer is its
schematic with its estimated clk wire load.

- ``en`` comes from a kit inverter (``sg13g2_inv_1``) whose input has 100 ps edges.
- ``ibias`` comes from a wide-swing cascoded pmos mirror on its own supply ``vhub`` at the
  corner's vdd. Its output resistance is 4.4 Mohm at 0.5 V (tt, 27 C, 1.2 V), 3.1 Mohm
  (ss, 0 C, 1.08 V) and 5.9 Mohm (ff, 85 C, 1.32 V), from a dc sweep of its output. At ss,
  0 C, 1.08 V it delivers 1% less at 0.7 V, where its cascode starts to leave saturation.
  A 0 V source ``vib`` in series measures the current that enters the block.
- The trim bits come from kit tie cells (``sg13g2_tiehi``, ``sg13g2_tielo``).
- ``clk`` drives 50 fF.

Waveforms are written with ``wrdata`` and measured in Python (``brc/measure.py``).
Frequency is the mean over whole cycles at vdd/2 on ``clk`` in a window that holds at least
10 cycles. A run with fewer cycles fails. In the decks (function, power) the window opens
45 ns after ``en`` rises. The commands (trim, reach, supply, drift, model) open it 45 ns
after ``en`` too and end each run once it holds ten cycles of the period expected from an
earlier run, with one cycle and 3% in hand (section Run length and cost).
Settle time runs from ``en`` at vdd/2 to the rising edge that starts the first period
after which every period is within 5% of the mean of the last five.

Supply current is the mean current from ``vdd1`` plus the hub reference that enters
``ibias``, so the 10 uA reference is counted and the bench mirror's own branches are not.

.. list-table::
   :header-rows: 1
   :widths: 14 10 46 30

   * - Bench
     - Kind
     - What it runs
     - Figures
   * - function
     - deck, post
     - default code, 115 ns
     - ``freq_mhz``, ``duty_pct``, ``idd_ua``
   * - trim
     - command
     - all 16 codes at the corner's supply, each run ten cycles long after 45 ns, with n2
       and n4 saved at codes 0 and 15 (below)
     - ``error_pct`` and ``sense_reversals`` once, ``step_pct`` for each adjacent pair,
       ``duty_pct`` and ``swing_pct`` for each code, ``ramp_rail_pct`` and
       ``ramp_start_pct`` for n2 and n4 at codes 0 and 15
   * - supply
     - command
     - search for the code nearest 200 MHz at 1.2 V (below), then 1.08, 1.14, 1.26, 1.32 V,
       then the droop run at that code (below)
     - ``deviation_pct`` for each of the four supplies, ``excess_pct`` for each rail step
   * - reach
     - command
     - search for the code nearest 200 MHz at the corner's own supply (four runs where the
       law is nearly linear); used for the mismatch samples at ss_cold, where a whole trim
       sweep costs too much
     - ``error_pct`` of that code
   * - startup
     - deck, post
     - codes 0 and 15 side by side, 125 ns with en rising at 5 ns
     - ``settle_ns`` for each code
   * - power
     - deck, post
     - codes 0 and 15 side by side, whole cycles from 45 ns after enable
     - ``idd_ua`` for each code
   * - powerdown
     - deck, post
     - en low and the hub reference off for 1 us, mean over the last 200 ns
     - ``ipd_na``
   * - lockup
     - deck, post
     - three blocks side by side for 4 us: a supply ramp of 300 ns with en low and no
       reference; a block started in the locked state (latch set, n5 high, n1 low) with en
       low and no reference; a running clock whose reference is removed at 60 ns and whose
       en falls at 80 ns. Current is the mean over the last 500 ns, because the parked bias
       lines settle slowly through the subthreshold devices that park them.
     - ``ipd_na`` and ``clk_pct`` (clk at the end) for each case
   * - rampup
     - command
     - the rail of the block, the hub source, en and the ties ramps from 0 V to the corner's
       supply in 10 ns with every node at 0 V and no operating point, at codes 0 and 15:
       once with en low and rising 1 us after the ramp, once with en high throughout, each
       100 ns past en or the ramp, at steps of up to 100 ps (below)
     - ``park_high_pct`` (lowest of n1, n3 and n5) and ``park_low_pct`` (highest of n4 and
       clk) 0.5 ns before en rises, ``late_settle_ns`` from en, ``high_settle_ns`` from the
       end of the ramp; a clock that has not settled by the end of the run (its last five
       periods more than 1% from the five before) prints the whole span after en or the ramp
   * - lockup_phase
     - command
     - a reference run at the default code, then four runs whose hub reference is removed at
       2.5, 27.5, 52.5 and 77.5% of a period after n1 falls (the first in the n2 ramp, with n1
       and n4 low) and whose en falls 200 ns later, each 110 ns past the fall of en, at a
       100 ps step
     - ``park_ns`` for each phase (from en falling until clk stays below 10% of the supply
       and n1 above 90%; a run that ends unparked prints its 110 ns), ``n1_at_disable_pct``
   * - disable
     - command
     - a reference run for the period, then en falling at eight phases of one cycle
     - ``high_pct`` (shortest clk high pulse over the period) and ``stop_periods``
       for each phase
   * - disable_fine
     - command
     - en falling in eleven 30 ps steps around the edge of n4 that closes the
       latch window
     - as for disable
   * - drift
     - command
     - trims at the corner's temperature, then runs at 0 and 85 C
     - ``drift_pct``
   * - model
     - command
     - search for the code nearest 200 MHz at 1.2 V on the transistors, that code at
       1.08, 1.14, 1.26 and 1.32 V, code 0 and 15 at 1.2 V, ibias at 0.9 and 1.1 times the
       bench current; the Verilog-A model fitted on 1.08, 1.2 and 1.32 V is then run in the
       same surroundings at 1.14, 1.26 and 1.2 V, and under ripple (below)
     - ``error_pct`` at 1.14 and 1.26 V, ``ripple_pct``, the fitted parameters and
       ``ibias_sensitivity``
   * - bias
     - deck, post
     - the schematic bias cell alone (see below), at 1.08, 1.2 and 1.32 V and codes 0 and 15
     - ``pin_v`` and ``ratio`` for each supply and code, ``ratio_move_pct`` for each code,
       ``hub_margin_v``, ``cascode_margin_v`` and ``unit_margin_v`` at the corner's own supply
   * - core (``signoff/brc_core.toml``)
     - deck, post
     - the extracted core alone at the default code, n1 loaded by the first two buffer stages
     - ``freq_mhz``, ``duty_pct`` and ``swing_pct`` of n1
   * - rules (``signoff/brc_core.toml``)
     - command, no corners
     - ``layout/rules.py`` on the GDS (see the layout note)
     - ``lub_um``, ``wide_space_violations``

The trim and disable runs are commands rather than decks because a deck cannot rewire
tie cells or time ``en`` from a measured edge. Each command builds its decks from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs them one at a time in its own folder,
and exits non-zero when ngspice reports an error or a measurement fails.

Ramp swing and trim sense
-------------------------

S2 ramps n2 (``xring.n2`` in the extracted core) up on its starving pmos and S4 ramps n4
down on its starving nmos, each into the threshold of the next stage. Each ramp is reset to
its rail at once by an unstarved switch on the other edge (n2 to vss, n4 to vdd), so a ramp
need not swing the whole supply, but it must start from its reset rail. A ramp that starts
from partway runs in partial swing, where the frequency can fall as the trim code rises.
The trim bench therefore also saves n2 and n4 in its runs at codes 0 and 15 and takes the
lowest and highest level of each node within every settled cycle of clk, the same cycles
that the frequency is measured on. ``ramp_start_pct`` is the distance of the node from its
reset rail at the start of its ramp, in the worst cycle, as a share of the supply, and must
not exceed 10% (project row ``ramp_start``). A small negative value is an overshoot past the
rail. ``ramp_rail_pct``, the larger of the lowest level and the distance of the highest level
below vdd, is printed as well. It was the row of the ring that was starved on both edges,
whose ramps had to come within 20% of each rail, and it is not judged for the present ring.
For each of the two codes both figures are printed for n2 and then for n4.

``step_pct`` judges the size of each step and not its sign. ``sense_reversals`` counts the
adjacent code pairs whose step goes against the sense from code 0 to code 15, and must be
zero (project row ``trim_monotonic``). The bench fails where code 0 and code 15 give the
same frequency, since the sense of the law is then undecided.

Bias input
----------

The bias bench runs the schematic of ``cells/brc_bias.sp`` at every corner, also where the
rest of the configuration simulates the extracted core, because the extracted core holds
the bias flat and offers no cell to instantiate alone. Its figures are therefore schematic
figures. Six copies of the cell, one for each supply (1.08, 1.2 and 1.32 V) and end code,
each have their own hub source, tie cells and supply, so that one run holds all of them.
The corner supply is not used.

``pin_v`` is the ibias pin voltage. ``ratio`` is the dac current (the drain current of the
cascode switch ``xcs``) over the current into ibias, so the hub source's own change with
the supply cancels. ``ratio_move_pct`` is the largest change of that ratio from its value
at 1.2 V. The margins are vds minus the model's vdsat at the corner's own supply, for the
hub source's output cascode (``xm4``), the dac cascode and the least of the dac legs that
conduct at the code.

Two replica starving devices (a pmos unit of 1 um by 1 um on vbp and an nmos unit of 1 um
by 2 um on vbn, drains held at vdd/2) give ``starve_p_move_pct`` and
``starve_n_move_pct``, the same change as the ring sees it. No row judges them, because
the replicas add their own channel-length modulation (about 0.4% for the pmos and 2% for
the nmos over the supply range) and that belongs to the ring's supply balance.

The figures are the last point of a 4 ns transient from the operating point. Each copy has a
``.nodeset`` of its cell and hub source nodes, typed out by ``benches/bias_deck.py``, at the
middle of their levels over the five corners, except the cascode gate ``vcn`` and the node
``cm`` above it, which start higher, at or above their slow-corner levels. Without it, Newton's method
failed from zero at every corner. The operating point then took source stepping at tt,
ss_hot and ff_cold and dynamic gmin stepping at ff_hot, and at ss_cold source stepping
failed as well and ngspice fell back to a transient operating point. Two loops need the
start, and each converged directly once it was replaced by an ideal source: the cascode
gate loop of the cell (vbp, XCM, the diode XCG and the cascode, which also holds a state
with almost no current) and the cascoded mirror of the hub source (its gates ``g`` and
``vcas`` and the two cascode sources). The park node ``bn``, which only leakage defines
while the block is enabled, is not the cause: with XBNU and XBND removed, or with a nodeset
of bn alone, every corner still stepped. At ss_cold the transient fallback had left bn at
0.11 V, against 0.43 to 0.46 V at the converged point. With vcn and cm started at the middle
levels ss_cold falls back again, and started 0.03 to 0.12 V above them every corner
converged directly.

The transient adds nothing to the operating point. All 24 printed figures were compared with
the same deck run with a 40 ns transient and with the operating point alone, at tt and
ss_hot, on the bias cell with its earlier 32 um cascode:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ratio_move_pct``, code 15: 4 ns, 40 ns, operating point
     - Largest difference of any printed figure
   * - tt
     - 0.29022, 0.29022, 0.29022
     - none in the six printed digits
   * - ss_hot
     - 0.57360, 0.57360, 0.57358
     - 0.00013 points (``starve_n_move_pct``)

Rail steps
----------

A radio or DSP burst on the shared rail pulls it down by some tens of mV within a few ns,
and it recovers as fast. The droop run therefore steps the rail (block, hub source, en
driver and trim ties together) in 60 mV steps with 3 ns edges from 1.2 V down to 1.08 V,
up to 1.32 V and back to 1.2 V (1.14, 1.08, 1.14, 1.20, 1.26, 1.32, 1.26, 1.20 V), each held
for 35.625 ns, from 60 ns after the start. 60 mV is half the distance from nominal to either
end of the supply range, so each step stays within it. The hold is 35 ns and an eighth of
the 5 ns period, so the eight steps land at eight phases of the clock. With a hold of 35 ns
(7.04 periods) every step fell at nearly the same phase, and the figure moved between
1.81 and 3.03% at tt with nothing but the phase (runs of the extracted core with every step
moved by 1.25, 2.5 and 3.75 ns, a script outside the project).

The figure is taken cycle by cycle. Each period whose end falls between one step and the
next is compared with the span between the settled frequencies before and after that
step, which are the supply bench's own static runs at those supplies. Its distance from
that span, over the nominal frequency at 1.2 V, is ``excess_pct``. A cycle between the two
settled values counts as zero, so the static change is left to ``supply_deviation``, and
only the transient (bias lines that lag the rail, ramps that started at the old supply)
is judged, against 1% (project row ``droop``).

Model runs
----------

The model bench fits ``model/brc_osc.va`` (compiled by ``make model``) at each corner, as
the datasheet describes, and writes the fitted ``.model`` card to
``brc_osc_fit.spice`` in its own run folder. The model is run in the testbench surroundings
above, with the same bench mirror, en driver and tie cells. Its error is the distance of the
model's settled frequency from the transistors' at 1.14 and 1.26 V, the two supplies left
out of the fit. The ripple run puts 20 mV peak at 1 MHz on the whole rail (block, hub
source, en driver and trim ties) for 2.06 us, and ``ripple_pct`` is the largest distance of
one cycle's frequency from the model's own settled frequency at a flat 1.2 V, over the
cycles from 45 ns after enable, about two ripple periods.

``make ripple`` runs the same ripple on the transistors at tt and ss_cold (bench ``ripple``
in the sweeps configuration), against the settled frequency at the trimmed code.

Run length and cost
-------------------

CI must finish within its 120 minutes on a machine of two cores, so the whole ``.ci/run``
is held to 120 CPU minutes (user time). A transient costs about the same for every
simulated nanosecond, because ngspice caps its step at the print step, so each bench is
costed as runs times simulated ns times CPU seconds per ns, fault reruns included.
``brc_top`` with the extracted core costs about 0.15 CPU s per ns with every finger a device
of its own and 0.09 s with the fingers merged, at gear steps of 20 ps (function deck at tt,
115 ns: 17.4 and 9.9 CPU s, runs outside the project on an idle machine), and 0.2 and 0.1 s
with eight runs at once on eight cores, as in CI.

The command runs (trim, reach, supply, drift, model, disable, disable_fine) use these
levers:

- Window. en rises 1 ns into the run, since the operating point holds the block parked (a
  rise at 1 ns gave the same frequency as one at 5 ns within 0.0004% at tt, ss_cold and
  ff_cold). The frequency window opens 45 ns after en, and a run ends once it holds ten
  cycles of the period expected from an earlier run, with one cycle and 3% in hand. A
  window from 35 ns held ten cycles within 0.03% of cycles after 100 ns on the core before
  the dac cascode was widened and the vbp MIM raised to 600 fF, but on the final core they
  settle more slowly, and ten cycles from 35 ns were 0.14% low at ss_cold and 0.25% at
  ss_hot, code 0 (the CI run of commit 309d69a took that window). From 45 ns they are
  within 0.05% at tt and ss_cold (0.006% and 0.045% at ss_cold, codes 0 and 15; 0.020% at
  tt, code 0) and 0.07% low at ss_hot, code 0 (runs of 200 ns outside the project). The trim sweep expects the period of the code before, the code search that of
  the nearest lower code already run, and the supply, drift and model runs 1.1 times the
  nominal period. A run that holds fewer cycles is made once more for the period that it
  showed, and fails if it is still short. A run is about 100 ns long in place of 125 ns
  (160 ns for reach).
- Step. The runs keep gear steps of 20 ps. Gear at 50 ps took 8.7 CPU s on the function
  deck at tt against 9.9 s and moved the frequency by +0.06% against gear at 5 ps, and gear
  at 40 ps cost more than at 20 ps in one run. Trapezoidal steps took 5.1 to 6.6 CPU s at 40
  and 50 ps and stayed within 0.04% on the function deck, but in the trim bench at ss_cold
  they moved a frequency by 0.10% at 50 ps (commit 83e7819) and by 0.12%, with a duty cycle
  0.14 points off, at 40 ps against the converged runs (``make compare`` of each), so they
  were taken back.
- Merged fingers at the corners. A corner run merges the extracted fingers that share model,
  length, finger width, gate, bulk and channel nets into one device with their junction
  areas and perimeters summed on the net that each finger puts them on (148 of the 156
  fingers become 69 devices). The eight fingers of the dac cascode XCAS stay devices of their
  own: the cascode sits at the edge of saturation at ss, 1.08 V, where the model's finger
  count moves its current, and merged it moved the trim frequency at ss_cold, code 9, by
  0.11% in a run with the window from 35 ns (208.635 against 208.407 MHz, and 208.447 MHz
  with only the cascode unmerged). The
  kit draws its mismatch once per instance, so a run whose model header loads a mismatch
  section keeps every finger a device of its own.
- Search. The code search closes a nearly linear trim law in four runs (the reach row of
  the table above).
- Rail ramp. rampup spends most of its time on the microsecond in power-down, so it takes
  steps of up to 100 ps in place of 20 ps. Against 5 ps steps on the present core its settle
  times moved by -0.04 ns (ss_cold, en 1 us after the ramp, 28.34 ns) and +0.06 ns (ff_hot,
  en high, 39.40 ns), and runs that ended 100 and 150 ns after en gave the same settle
  times (runs outside the project, code 0).
- Faults. ``forced_reset_polarity`` reruns ``lockup_phase`` in place of the 4 us lock-up
  deck, and ``startup_sense_on_vbn`` reruns ``rampup``. The lock-up deck takes steps of up to 2 ns once the blocks are
  parked, which gave the same currents at ff_cold and ff_hot in two thirds of the time.

The decks (function, startup, power, powerdown, lockup, bias) keep every finger, since
signoff hands them the extracted netlist as it is.

``make compare`` shows the settings against references at tt and ss_cold: the trim and
supply benches against the same benches with gear steps of 5 ps and fifteen cycles from
45 ns after en, and the trim bench with merged fingers against every finger a device at
ss_cold and ff_hot. It fails where a frequency moves by more than 0.1% or a percentage
figure by more than 0.1 points. Its reference opens at 45 ns too, since the window moved
back there, so it shows the step and the length of the run; the window itself rests on the
runs of 200 ns above.

The clean-clone ``.ci/run`` of commit 903e683 (empty HOME, 8 cores, alone on the machine)
took 232.4 CPU minutes of user time and 39.3 minutes, over the 200 CPU minutes of the
whole run. The runs of the commit 9592cf8 before the power-down park and the start-up of
the bias took 140.1 to 161.4 CPU minutes and 23.8 to 26.5 minutes. Most of the rise is the
machine: the trim bench, whose runs did not change, took 93.0 CPU minutes against 59.0 to
67.6, while ``signoff sim`` of the function deck at tt took 32.2 CPU s on the landed core and
33.6 s on the present one, both on this machine. The rest comes from the rampup bench and
its fault, and from the lock-up benches, whose ring now keeps running after the reference
is removed. The table gives each bench's share, as the sum over its run folders of the time
from the first file written to the last, which is its CPU time since every run is one
ngspice thread (eight at once on eight cores).

.. list-table:: CPU minutes of the clean-clone CI run of commit 903e683, extracted core
   :header-rows: 1

   * - Bench
     - Runs at each corner or sample
     - Corners and samples
     - CPU minutes
   * - trim, corners (merged fingers)
     - 16 of about 105 ns
     - 5
     - 21.2
   * - trim, mismatch samples (every finger)
     - 16 of about 100 ns
     - 10 at tt
     - 71.8
   * - model
     - 11 transistor runs of about 105 ns, 4 model runs
     - 5
     - 18.6
   * - reach (every finger)
     - 4 or 5 of about 110 ns
     - 10 at ss_cold
     - 18.2
   * - supply
     - 8 or 9 of about 105 ns, the droop run of 345 ns
     - 5
     - 14.6
   * - disable_fine
     - a reference run and 11 of about 80 ns
     - 5
     - 11.3
   * - disable
     - a reference run and 8 of about 80 ns
     - 5
     - 8.5
   * - startup (deck, every finger)
     - 2 blocks for 125 ns
     - 5
     - 7.0
   * - lockup_phase
     - a reference run and 4 of about 345 ns at 100 ps
     - 5
     - 7.1
   * - lockup (deck)
     - 3 blocks for 4 us
     - 5
     - 6.7
   * - rampup
     - 2 runs of 1.11 us and 2 of 110 ns, steps of up to 100 ps
     - 5
     - 6.1
   * - drift, power, function, bias, powerdown
     -
     - 1 to 5
     - 3.6
   * - fault ``swapped_starving_bias`` (model bench again, and its build)
     -
     - 5
     - 14.5
   * - fault ``forced_reset_polarity`` (lockup_phase again, and its build)
     -
     - 5
     - 6.7
   * - fault ``startup_sense_on_vbn`` (rampup again, and its build)
     -
     - 5
     - 5.1
   * - ``signoff/brc_core.toml``, venvs, extraction, model, tests and rules
     -
     -
     - the rest, about 11

The mismatch samples of the trim bench are a third of the run. They keep every finger, and
each of their 160 runs spends 46 of its 100 ns waiting for the bias lines to settle after en.
A trim sweep that steps the code within one run would still wait about 30 ns for vbn after
each step, so it was not built. The model bench runs its transistors twice, once for the
fit and once more under ``swapped_starving_bias``. The slower settling of the final bias
(the 64 um dac cascode and the 600 fF vbp MIM) costs the 10 ns of window that the runs
had given back.

The comparison of the clean-clone CI run of commit 9592cf8 against the references (runs
of ``make compare``'s benches on the same extracted core): every frequency of the trim and
supply benches lies within 0.033% of the converged runs at tt and ss_cold, and duty,
trim error, step, supply deviation and droop excess within 0.04 points. Two kinds of
percentage figure do not hold 0.1 points. ``swing_pct`` is up to 0.53 points low and
``ramp_start_pct`` and ``ramp_rail_pct`` up to 0.24 points high, because they take the
peak of clk's overshoot and the start of each ramp from the samples, which 20 ps steps
catch less closely than 5 ps steps. The 20 ps step was the benches' step before these
levers too (the window alone moves the swing by 0.001 points in a function run), and the
rows on these figures hold 12.9 and 10.1 points of margin, so they are listed here and not
mended. ``make compare`` fails on them.

.. include:: generated/compare_trim.rst

.. include:: generated/compare_supply.rst

The merged fingers of the corner runs hold every trim figure of the CI run within 0.009%
and 0.051 points of the same bench with every finger a device, at ss_cold and ff_hot.

.. include:: generated/compare_merge.rst

Runs outside CI
---------------

``sweeps/babyringclock_sweeps.toml`` includes the signoff configuration and adds the
crossings of the specification's ranges as corners (ff at 1.08 V and 85 C, ss at 1.32 V
and 0 C, sf and fs at 1.2 V and 27 C, and ss and ff with the opposite passive corners),
and mismatch rows for start-up and the fine disable bench. ``make crossings`` runs every
bench of the signoff configuration at every crossing without samples, and ``make mismatch``
runs startup and disable_fine with 10 fixed-seed samples at tt, both through
``signoff sim`` on the extracted core. ``python3 -m brc.sweep`` runs any corner, code and
supply on the schematic. ``make drift`` runs the drift bench at every corner of the corner
table, though only tt is a row.
