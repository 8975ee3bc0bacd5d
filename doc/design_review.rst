Design review
=============

The architecture (babyringclock architecture) was reviewed before any circuit was drawn, by reading and hand
calculation only. A second reading of it added E1 and E2. The design as built and the
plan for its layout were read once more before drawing, which gave F1 to F7. The plan for
rebalancing the drawn ring (a compact ring layout, the input compliance of the bias, the trim
law and the margins) was read in the same way against the specification, the cells and the
sizing note, which gave G1 to G5, and a run of the extracted core with its ring-node wiring
scaled down gave G6. Each finding is listed with the case that fails, its severity, the fix,
and the bench, row or test that covers it. The fixes of G1 to G4 and G6 were first built in an
attempt that was not adopted (sizing note, section Rebalancing attempts). The product now has
the bias of G4, the compact drawing of G6 without ramp capacitors, and the linear trim law
in place of the two-sided law of G1 and G2, whose window the rebalanced ring no longer
needs. The first rebalancing attempt and the plan for the next one were
read once more, which gave H1 to H8 (H1 to H3 from the attempt itself). The plan for the
verification cost and the faster variant was read in the same way, and the landed netlists,
waveforms and sign-off logs with runs of the extracted core gave J4 to J8 (J1 to J3 belong to
the faster variant, which is not built yet). A rail ramp from 0 V, run on the landed
extracted core, gave K1. The figures quoted for the failing cases are hand estimates
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 24 base units and 200 MHz at code 8, the slow hot corner reaches
       only about 190 MHz at code 15, and the fast cold corner never uses codes 0 to 4.
     - high
     - The base leg and the default code follow from the corner runs, so that the slow
       corners reach 200 MHz by code 14 and the fast ones from code 1 (see the sizing note).
     - ``trim_error`` at every corner
   * - R2
     - The code 0 to 1 step was estimated with the starved share of a mid code. At the
       fast cold corner it is about 3.1%.
     - high
     - The step from code 0 to 1 is budgeted with the code 0 share at the fast corners,
       2.2% at most before mismatch.
     - ``trim_step`` at ff_cold and ff_hot
   * - R3
     - A reference diode inside a 71-unit array, with vref held under 150 fF, leaves about
       2 fF a unit and a current sigma near 10%, so the 0 to 1 and 7 to 8 steps cross 3%.
     - high
     - The reference diode is one device outside the array. Units are 0.15 um by 2.5 um at
       a gm/ID near 8.
     - ``trim_step_mismatch``, 10 samples
   * - R4
     - At enable vbp is released before vref has charged, the starved stages stall and the
       serial start-up takes 44 to 47 ns at code 0.
     - high
     - A charge-sharing start-up aid on vref, 50 fF on each of vbp and vbn, and vbp and vbn
       parked one threshold from their rails in power-down rather than at the rails.
     - ``startup`` at codes 0 and 15 at every corner, and the start-up figure of the datasheet
   * - R5
     - A trim bench that prints an error for every code fails with one exact code, and the
       model bench had no transistor run at 1.14 and 1.26 V.
     - high
     - The trim bench prints ``error_pct`` once, for the nearest code. The model bench runs
       five supplies and fits on three.
     - ``trim_error``; ``model_error`` (pending until the model exists)
   * - R6
     - Ten cycles after 20 ns need 80 to 86 ns at code 0 but runs were 70 ns, and stalled
       start-up periods bias the mean.
     - medium
     - The window opens 45 ns after en and holds at least 10 cycles, runs last 115 ns,
       and fewer cycles fail.
     - ``tests/test_measure.py`` (too few cycles)
   * - R7
     - Channel-length modulation of the dac legs, the vbn mirror and the bench source was
       left out of the supply slope, worth up to 0.3 per volt.
     - medium
     - The dac is cascoded (XCAS, gate lifted 0.15 V above vref by ibias through XRC), the
       bench source is a wide-swing cascode, and every slope is taken from whole-ring runs.
     - ``supply_deviation`` at every corner
   * - R8
     - en falling 0.1 ns after n1 falls gives a 0.35 ns clk pulse.
     - medium
     - An enable latch drives both the nand and the bias power-down.
     - ``disable_pulse`` and ``disable_stop``
   * - R9
     - An nmos ibias switch has 0.44 V of gate drive at ss, 1.08 V, 0 C and cannot pass
       10 uA.
     - medium
     - The ibias switch is a transmission gate.
     - ``startup`` and ``trim`` at ss_cold
   * - R10
     - Kind models runs no DRC, LVS or extraction, so rows would stay on the schematic.
     - medium
     - Once drawn, brc_core gets its layout and extracted keys and a configuration of kind
       analog.
     - ``signoff run`` of both configurations: brc_core is simulated as extracted, and
       ``signoff/brc_core.toml`` runs DRC, LVS and the ``core_clock`` row
   * - E1
     - Power-up with en low and no ibias: the ring nodes start at 0, n1 is held low by a
       latch that powered up set, the starved stages have no current, and the latch never
       opens to read en, so clk stays high and the bias stays on. Removing ibias before en
       stalls the ring the same way.
     - high
     - A forced reset needs no ibias: node d in brc_enable rises through a weak
       long-channel pmos into 54 fF once en is low, and resets the latch after some tens
       of ns, longer than any period at the same corner.
     - ``lockup_current`` and ``lockup_clk`` (supply ramp with en low, a start in the
       locked state, ibias removed 20 ns before en falls); the planted fault
       ``forced_reset_polarity``, which the present ring no longer lets any bench catch
       (open list)
   * - E2
     - A latch transparent while n1 is high can close on a changing en just as the nand
       pulls n1 down, giving a runt, and eight phases 625 ps apart miss a window of tens of
       picoseconds.
     - high
     - The latch takes a falling en only while n1 is high and n4 is still high (n3 low in
       the ring starved on both edges; failure note 20), so enq has settled before n5
       rises. A rising en sets it at once.
     - ``disable_fine_pulse`` and ``disable_fine_stop``: en steps of 30 ps around the edge
       of n4 that closes the window; a fall within 3 ps of the decision point still leaves
       the latch undecided and cuts a pulse short (datasheet, section Start-up and disable)
   * - F1
     - A fast droop of the rail while the clock runs leaves vbp and vbn some mV off for
       about 15 ns, so single periods stretch by several times the static change.
     - high
     - vbp and vbn carry 150 fF MIMs (vbp to vdd, vbn to vss) in place of 50 fF, their
       estimated wire loads to vss are gone, and the drawn lines are shielded by vdd and
       vss. A rail-step run in the supply bench judges every cycle against the span of
       the settled frequencies. The row is not met; see the sizing note.
     - project row ``droop`` at every corner (pending)
   * - F2
     - The trim window sits low, and drawing adds capacitance: ss_cold reached 200 MHz
       only at code 15 on the schematic.
     - high
     - Re-centred on the extracted core: reference of 15 units, base leg of 36 units. The
       slow corners fell short until the ring was rebalanced (sizing note); the default
       code is now 2.
     - ``trim_error``, project rows ``trim_window_low`` and ``trim_window_high``, and
       ``trim_reach_mismatch`` (10 samples at ss_cold, code found by bisection)
   * - F3
     - The planted circuit fault patched only cells/brc_enable.sp, which is no longer
       simulated once brc_core is extracted.
     - high
     - The patch changes both the cell and the net of XPW's gate in layout/brc_core.py,
       and its build remakes the GDS and the extracted netlist. The model fault comes with
       the model.
     - the faults check of ``signoff run signoff/babyringclock.toml``
   * - F4
     - The kit's LVS deck and klayout-pex merge parallel fingers, so the 0.15 um dac
       fingers would simulate as one wide device with other narrow-width terms.
     - high
     - klayout-pex keeps every finger as a device (its copy of the deck does not combine
       devices), and the finishing step writes ``ng=1`` on each.
     - ``make dac-check``: dac current at codes 0, 7, 8 and 15, extracted without wiring
       against the schematic, 0.000% apart (layout note)
   * - F5
     - The crossings runner always took the schematic and ran only the function case.
     - medium
     - ``make crossings`` runs the function, supply, startup, disable and lockup benches
       through ``signoff sim`` on the extracted core, from a configuration outside
       signoff/ that adds the crossings as corners.
     - ``make crossings``, doc/crossings.rst
   * - F6
     - A droop row judged against nominal would carry the static deviation and the
       buffer's own delay change, and fail before any bias lag.
     - medium
     - The droop figure is each cycle's distance from the span between the settled
       frequencies before and after the step; the static part stays with
       ``supply_deviation``.
     - ``tests/test_measure.py`` (step excess cases) and the ``droop`` row
   * - F7
     - The plot codes in the Makefile were the supply bench's codes, not the trim bench's.
     - low
     - ``brc/figures.py`` (``make plots``) replaces the plotting script. It runs no simulation
       and reads the whole signoff run: the supply curves take their codes from the supply
       bench's printed code, the trim curves all 16 codes from the trim bench, with its
       nearest code marked.
     - the datasheet's figures; tests/test_figures.py
   * - G1
     - The period-linear trim law was credited with a code 13 to code 0 ratio of 1.39 at
       3% steps. Its largest steps fall on the spare codes, so the usable ratio is
       (1 + 15x)/(1 + 2x), which is 1.37 at 3% and 1.31 at 2.5%. At 2.5% nominal steps every
       step is at least 1.39 times the present one, and the mismatch samples (2.23% in the
       signoff run) would pass 3%.
     - high
     - The window is stated between the codes that matter, at a largest step of 2.4% so
       that mismatch stays within 3%. That gives 1.26 to 1.28 for the present law, 1.30 for
       legs on the reference side and 1.36 for legs on both sides of the mirror. The supply
       curve and the starved share are the main levers on the spread.
     - ``trim_step_mismatch`` and ``trim_reach_mismatch`` on the extracted core, and the
       window in the sizing note
   * - G2
     - Trim legs on the reference diode share 10 uA among 24 to 28 units plus the code and
       need 91 to 106 output units. That puts 130 to 149 units (180 to 310 fF more gate) on
       vref, which only ibias charges. A 150 fF MIM on vcn already took start-up at ss_cold
       to 41.6 ns against 40 ns in a run.
     - high
     - Legs on the reference side go on the vbp diode as fractional pmos units. The
       start-up aid is sized again for the new lowest vref, and start-up is judged at the
       code of least starving current.
     - ``startup`` at every corner and at both end codes, 0 and 15
   * - G3
     - With the window closed, tt at code 15 runs near 230 MHz. With 58 uA in the bias
       branches and 0.22 uA/MHz in the ring and buffer, the supply current at code 15 reaches
       114 to 118 uA, so an aim of 110 uA at every code cannot hold.
     - medium
     - The aim is 5% in hand on the 120 uA limit at codes 0 and 15. The mirror ratios (dac
       32 uA, vbn branch 16 uA) are where current can be saved.
     - ``supply_current`` at tt, codes 0 and 15
   * - G4
     - The hub source of the testbench sits on the swept supply, and at its stated output
       resistance its own current moves by 0.4 to 0.8% from 1.08 to 1.32 V. An aim of 0.5% on
       the dac current would then fail with a perfect dac.
     - medium
     - The bias figure is the ratio of the dac current to the current into ibias. The hub
       source's share of the supply deviation is booked on its own in the sizing note.
     - the hub source's share and the ratio of the dac current to the current into ibias in
       the sizing note (schematic runs); the bias bench and its rows come with the reworked
       bias
   * - G5
     - ``nearest_code`` took the frequency as rising with the code and returned code 0 at
       once when code 0 was above 200 MHz. With the sense flipped, the reach, supply, model
       and drift benches would take the wrong code and raise no error, and the model fit
       raises on a falling law.
     - medium
     - ``nearest_code`` takes the sense from the two end codes, bisects between codes on
       either side of 200 MHz, returns the nearer end when both lie on one side, and fails
       on a run without a frequency. A change of law or sense carries the model's law and
       fit, the default code, the datasheet and the window rows with it.
     - the ``nearest_code`` tests in ``tests/test_post.py`` (both senses, either end, code
       0 above 200 MHz on a falling law, a run without a frequency, the number of runs);
       ``supply_deviation``, ``trim_reach_mismatch``, ``model_error`` and
       ``temperature_drift``
   * - G6
     - A compact ring with the landed sizes, from a run of the extracted core at tt and
       code 12 with every capacitor on the ring nodes scaled to 1.5 fF a node, runs at
       325 MHz and follows the supply more steeply (-9.4% at 1.08 V, +16.3% at 1.32 V).
       n2 and n4 lose ramp capacitance that the outputs of the basic stages do not need.
     - high
     - Shorter wiring comes with the timing capacitance of the ramps on n2 and n4 moved
       into MIM capacitors, sized with the starving current for the starved share.
     - ``supply_deviation``, and the wiring of the compact drawing in failure
       note 13
   * - H1
     - The cells run at the kit's default ``pre_layout=1`` and the extracted devices at
       ``pre_layout=0``. With the same sizes and no wiring the ring of the first attempt ran
       19% faster at ``pre_layout=0`` (257 against 317 MHz at tt, code 8), so the ring
       balanced on the cells at 209 MHz ran at 325 MHz once drawn and extracted.
     - high
     - The ring is sized on the sizing run (``make sizing``): the cells with
       ``pre_layout=0`` on every MOS instance and the wiring of each net from the wiring
       table, in decks of its own. The sizing note gives the cells, the sizing run and the
       extracted core side by side at tt.
     - ``make sizing`` and its tests in ``tests/test_sizing.py``; the comparison of the
       three runs in the sizing note
   * - H2
     - With ramps sized to bring tt to 200 MHz on ``pre_layout=0`` devices, n2 swung only
       0.37 to 0.66 V at ff_cold, code 4, and the frequency fell as the code rose, so no code
       gave 200 MHz. No row caught it.
     - high
     - The ramps are starved on one edge and reset to their rail at once on the other. Two
       project rows on the extracted core at every corner: each ramp starts within 10% of
       its reset rail at codes 0 and 15 (``ramp_start``; the row for ramps starved on both
       edges asked for 20% of each rail), and the frequency moves in one sense over the 16
       codes (``trim_monotonic``).
     - ``ramp_start`` and ``trim_monotonic`` from the trim bench; the measurement tests in
       ``tests/test_measure.py``
   * - H3
     - The first attempt's cells, bias, drawing and benches were kept out of the
       repository, so it could not be rerun.
     - medium
     - Every attempt is committed. One that is not adopted is taken out in the next commit,
       and its failure note names the commit that holds it.
     - the failure notes; the sizing note, section Rebalancing attempts
   * - H4
     - Until the new ring was drawn, a sizing run on the last extraction would have taken
       the landed drawing's 3.5 to 6 fF a node and balanced the ring for the drawing being
       replaced.
     - high
     - The sizing run took a stated table for the target drawing until the ring was
       drawn, and then the wiring table that ``make extract`` writes; the 3% agreement with
       the extracted core is shown on the final core.
     - the sizing note, section Sizing run
   * - H5
     - A ramp that crosses mid-supply at a fraction x of a half period reaches 0.5/x of the
       supply, so a 90% swing row would reject a ring built to a 60% rule, and a ramp
       starved on one edge would fail such a row by construction.
     - medium
     - The swing row asks for 20% of each rail for ramps starved on both edges, and a ramp
       starved on one edge is judged on starting within 10% of its reset rail.
     - ``ramp_start``
   * - H6
     - A two-sided trim law of 58 + 15 dac units and a vbp diode of 73 pmos units adds
       about 87 fingers to the 167 of the extracted core, which would put CI near 45 minutes
       and its CPU time near 250 minutes.
     - medium
     - The linear law stays (N0 = 36). The compact ring and the bias rework leave 154 MOS
       fingers in the extracted core. CI's CPU time stays within 200 minutes.
     - the finger count printed by ``make extract``; the clean-clone CI time
   * - H7
     - A 90 nA power-down aim had no cut behind it: 97.0 nA at ff_hot.
     - medium
     - The rows stay at 100 nA and 90 nA is an aim. The reworked bias (no cascode
       resistor, the cascode switch at 0.13 um, and vbn parked low, now joined to vbp as
       in K1) is the cut; the 0.5 um switches of S3 are kept. The sizing note gives the
       figures.
     - ``powerdown_current`` and ``lockup_current``
   * - H8
     - The ``swapped_starving_bias`` patch edited lines of the ring that a rebuilt ring
       rewrites, so the faults check could not run.
     - low
     - Each ring or bias step regenerates both circuit fault patches. The fault now puts the
       gate of XP2S, the starving pmos of S2, on vbn.
     - the faults check of the signoff run
   * - J4
     - A transient costs about the same for every simulated nanosecond, since the 20 ps
       print step caps ngspice's step, so merging and shorter windows alone would leave the
       block near its 197 CPU minutes, past what a 2-core machine finishes within CI's 120
       minutes.
     - high
     - Each bench is costed as runs, simulated ns and CPU seconds per ns (benches note,
       section Run length and cost). The command runs end on ten cycles from 45 ns after en,
       en rises 1 ns into the run, the code search closes a nearly linear law in four runs,
       corner runs merge their fingers, and the forced-reset fault reruns the short
       ``lockup_phase`` bench. Gear steps of 50 ps saved little and moved the frequency by
       0.06%, and trapezoidal steps of 40 and 50 ps moved the ss_cold trim figures by up to
       0.12%, so the step stays at 20 ps.
     - the bench times of the clean-clone CI run in the benches note; ``make compare``
   * - J5
     - The kit draws its dw and dl mismatch once per instance, so a merged finger group
       carries less mismatch than its fingers do, and a merged netlist gives every
       fixed-seed sample other draws.
     - medium
     - Corner runs of the commands merge the fingers that share model, length, finger
       width and nets, with their junction areas summed on the net each finger puts them
       on. A run whose header loads a mismatch section keeps every finger a device.
     - ``make compare``: the trim bench merged against every finger a device at ss_cold and
       ff_hot; ``tests/test_merge.py``
   * - J6
     - A 60 mV rail step gives single cycles 1.5 to 3% beyond the settled curve.
     - high
     - The bias lines' capacitance is split by the rail it goes to (``layout/pex.py split``),
       the droop is run with each line held, and three attempts are recorded: a vbp MIM of
       600 fF (adopted), a shorter starving nmos of S3 (taken out) and a vbn MIM of 385 fF
       (taken out, since the parked line then raised the lock-up current over 100 nA). The
       steps now land at eight phases of the clock. The row stays open, because with both
       lines held by 10 pF 2.05% is left by the ring itself at tt.
     - ``droop`` at every corner, sizing note section Droop
   * - J7
     - The bias bench's operating point converged only by source stepping, and its
       figures were read 4 ns into a transient from that point.
     - low
     - The cause is the cascode gate loop of the cell and the cascoded hub mirror, not the
       park node bn. A nodeset of each copy's nodes, typed out by the deck's generator,
       makes the operating point converge directly at every corner, and a 40 ns run and the
       operating point alone give the same figures.
     - ``bias_ratio`` and ``bias_compliance``, and the bench's run log
   * - J8
     - No lock-up case stalled the ring with n1 low, so the forced reset was never needed
       and its planted fault passed every row.
     - medium
     - ``lockup_phase`` removes ibias at four phases of a period and drops en 200 ns later,
       when the ring has stalled; with a 20 ns gap the ring was still running. The forced
       reset was too slow for the 100 ns row at ss_hot and is now twice as strong.
     - ``lockup_park``; the ``forced_reset_polarity`` fault moves ``lockup_current``
       since K1, because the start-up keeps a ring without reference running
   * - K1
     - A rail ramp with en low left n4 undriven (53.2 ns at ss_cold); with en high the dac
       stayed off.
     - high
     - vbn and vcn joined to vbp in power-down; a start-up for the cascode gate loop.
     - ``rampup`` rows
