Corner crossings and mismatch
=============================

signoff runs the five corners of the corner table. The crossings that the
specification's ranges allow but CI does not run were run once through ``signoff sim``
with ``sweeps/babyringclock_sweeps.toml`` on the extracted core (buffer as schematic), with
the function, supply, startup, disable and lockup benches and the netlists of the signoff
run. The figures below come from that run. ``make crossings`` now runs every bench of the
signoff configuration at each crossing, and ``make crossings-table`` writes its figures to
``doc/generated/crossings.rst``; that whole set has not been run on this design. The
function bench runs the default code 12 at the crossing's own supply and temperature.
The supply bench trims at 1.2 V and sweeps the supply itself, so its figures depend on
process, passives and temperature only, and ss_cold_high repeats ss_cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, vdd, temp, passives
     - Code 12 (MHz)
     - Duty (%)
     - Supply current (uA)
     - Supply deviation (%)
     - Droop excess (%)
     - Start-up (ns)
     - Shortest disable pulse (%)
     - Lock-up current (nA)
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 207.6
     - 46.8
     - 94.7
     - 1.96
     - 2.15
     - 26.2
     - 46.7
     - 73.4
   * - ss_cold_high
     - ss, 1.32 V, 0 C, wcs
     - 188.1
     - 48.1
     - 99.4
     - 7.02
     - 1.49
     - 25.5
     - 48.0
     - 8.6
   * - sf
     - sf, 1.20 V, 27 C, typ
     - 199.2
     - 48.3
     - 98.9
     - 4.01
     - 1.99
     - 26.7
     - 48.2
     - 11.5
   * - fs
     - fs, 1.20 V, 27 C, typ
     - 201.7
     - 46.5
     - 99.0
     - 4.20
     - 2.12
     - 26.2
     - 46.4
     - 13.3
   * - ss_cold_bcs
     - ss, 1.08 V, 0 C, bcs
     - 169.7
     - 47.3
     - 83.6
     - 6.40
     - 1.74
     - 32.2
     - 47.2
     - 7.5
   * - ff_hot_wcs
     - ff, 1.32 V, 85 C, wcs
     - 222.1
     - 48.1
     - 119.5
     - 1.50
     - 2.04
     - 12.9
     - 47.9
     - 99.97

Every crossing oscillates, starts within 32.2 ns, stops cleanly when en falls, and parks
clk low after the three lock-up cases. What misses a row is what misses it at the
corners too: the supply deviation at ss (7.02% and 6.40%) and the droop excess
(2.15% at worst), both on the open list. The lock-up current at ff_hot_wcs is 99.97 nA
against 100 nA, with almost nothing in hand, and the current at code 12 there is
119.5 uA, where the supply-current row (at tt) does not apply. The default code is not
meant for 200 MHz away from tt, so the code 12 frequencies only show where each crossing
sits in the trim window.

The crossings run also ran the start-up bench with 10 fixed-seed samples at each
crossing (the mismatch row of the same configuration): 32.9 ns at worst (ss_cold_bcs,
sample 3).

Mismatch
--------

``make mismatch`` ran the startup and disable_fine benches with 10 fixed-seed samples at
tt on the extracted core. Start-up settled within 26.8 ns (sample 2), the shortest clk
high pulse with en falling in 30 ps steps around the closing edge of the latch window
was 46.3% of the period (sample 6), and clk stopped within 0.83 periods.
