Design review
=============

The architecture (babyringclock architecture) was reviewed before any circuit was drawn, by reading and hand
calculation only. A second reading of it added E1 and E2. The design as built and the
plan for its layout were read once more before drawing, which gave F1 to F7. Each finding is
listed with the case that fails, its severity, the fix, and the bench or run
that covers it. The figures quoted for the failing cases are hand estimates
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
       ``forced_reset_polarity``
   * - E2
     - A latch transparent while n1 is high can close on a changing en just as the nand
       pulls n1 down, giving a runt, and eight phases 625 ps apart miss a window of tens of
       picoseconds.
     - high
     - The latch takes a falling en only while n1 is high and n3 is still low, so enq has
       settled two stage delays before n5 rises. A rising en sets it at once.
     - ``disable_fine_pulse`` and ``disable_fine_stop``: en steps of 30 ps around the edge
       of n3 that closes the window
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
     - Re-centred on the extracted core: reference of 15 units, base leg of 36 units,
       default code 12. The slow corners still fall short; see the sizing note.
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
