Corner crossings and mismatch
=============================

signoff runs the five corners of the corner table. The crossings that the
specification's ranges allow but CI does not run are the corners of
``sweeps/babyringclock_sweeps.toml``. ``make crossings`` runs every bench of the signoff
configuration at each crossing through ``signoff sim``, on the extracted core with the
buffer as schematic, with the same decks, commands and netlists as the signoff run and
without mismatch samples. The benches are read from the configuration when the run
starts, so a bench added there is included, and a bench that no corner bears on is
named and left out. ``make crossings-table`` writes the tables below from the folder
that the run leaves in ``build/crossings``.

Each bench has a table with a row for each crossing and a column for each figure. A
figure that a bench prints several times is given by its worst value against the rows
that judge it: the largest for a maximum, the smallest for a minimum, and the value
nearest either limit for a range. A figure that no row judges is given as its range. A
run that failed gives its reason in place of the figures.

The function bench runs the default code 12 at the crossing's own supply and
temperature. The default code is not meant for 200 MHz away from tt, so these
frequencies only show where each crossing sits in the trim window. The supply and model
benches set the supply themselves, so their figures depend on process, passives and
temperature only, and ss_cold_high repeats ss_cold.

Results
-------

The tables come from one ``make crossings`` run of the landed drawing (the extracted core
whose wiring table is in the layout note), 27.5 minutes on 8 cores. Every crossing
oscillates, trims, starts within 32.2 ns (ss_cold_bcs), stops cleanly when en falls, and
parks clk low after the three lock-up cases. The model holds within 0.12% and its ripple
within 0.90%. What misses a row at a crossing misses it at the corners too, and is on the
open list: the trim error and window at ss_cold_bcs (11.9%, code 13 at 171.9 MHz), the
supply deviation at ss (7.02% at ss_cold_high, 6.40% at ss_cold_bcs) and the droop excess
(2.15% at ff_hot_low). Two figures miss a row that the specification states at one corner
only, and are listed here: the supply current at ff_hot_wcs is 124.2 uA at code 15 (the
row holds at tt), and the default code gives 169.7 MHz at ss_cold_bcs (the clock_typical
row holds at tt). The lock-up current at ff_hot_wcs is 99.97 nA and the power-down current
97.0 nA, against 100 nA, with almost nothing in hand.

An earlier crossings run that took the mismatch samples of the start-up row gave 32.9 ns
at worst (ss_cold_bcs, sample 3).

.. include:: generated/crossings.rst

Mismatch
--------

``make mismatch`` ran the startup and disable_fine benches with 10 fixed-seed samples at
tt on the extracted core. Start-up settled within 26.8 ns (sample 2), the shortest clk
high pulse with en falling in 30 ps steps around the closing edge of the latch window
was 46.3% of the period (sample 6), and clk stopped within 0.83 periods.
