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
that the run leaves in ``build/crossings``. The tables were made on the core before the power-down
park and the start-up of the bias were drawn (commit 3958801 and before), and ``make
crossings`` was not run on the present core, so they hold no ``rampup`` bench.

Each bench has a table with a row for each crossing and a column for each figure. A
figure that a bench prints several times is given by its worst value against the rows
that judge it: the largest for a maximum, the smallest for a minimum, and the value
nearest either limit for a range. A figure that no row judges is given as its range. A
run that failed gives its reason in place of the figures.

The function bench runs the default code 2 at the crossing's own supply and
temperature. The default code is not meant for 200 MHz away from tt, so these
frequencies only show where each crossing sits in the trim window. The supply and model
benches set the supply themselves, so their figures depend on process, passives and
temperature only, and ss_cold_high repeats ss_cold.

Results
-------

The tables come from one ``make crossings`` run of the final core (commit 9592cf8 with the
comparison tables of the next commit, the extracted core whose wiring table is in the layout
note), every bench of the configuration at each crossing. Every crossing oscillates, trims
within 0.87% of 200 MHz (fs) with steps up to 2.12% (ff_hot_wcs), keeps code 13 above
200 MHz (218.4 MHz at ss_cold_bcs) and code 0 below it (198.4 MHz at ff_hot_low), starts
within 33.8 ns (ss_cold_bcs), parks clk and n1 within 50.1 ns after the hub removed ibias
(ss_cold_bcs), and stops the clock within 0.99 periods of en falling with no pulse under
47.3% of the period (fs). The supply deviation is at most 3.68% (ff_hot_low) and the model
meets the transistors within 0.10%. What misses a row at a crossing misses it at the corners
too and is on the open list: the droop excess (2.85% at sf). Two figures miss a row that
the specification states at tt only, and are listed here: the supply current at ff_hot_wcs
is 124.1 uA at code 15, and the supply deviation at ff_hot_low is 3.68% against the stretch
limit of 2%. The lowest duty cycle is 47.1% (fs). The lock-up current at ff_hot_wcs is
99.2 nA against 100 nA, the least margin of the run, because the parked bias lines still
settle 4 us after the park (sizing note, section Current and leakage), and the power-down
current there is 82.0 nA.

.. include:: generated/crossings.rst

Mismatch
--------

``make mismatch`` runs the startup and disable_fine benches with 10 fixed-seed samples at
tt on the extracted core. It was run on the ring starved on both edges and has not been
run again on the present ring.
