Corner crossings
================

signoff runs the five corners of the corner table. The crossings that the
specification's ranges allow but CI does not run were run once with
``make crossings`` (``brc/sweep.py``), on the schematic, the whole oscillator at
codes 0, 7 and 15, each at its own supply and temperature, in 125 ns runs
with en rising at 5 ns. Each run's frequency, duty and swing come from the same
measurement as the signoff benches.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, vdd, temp, passives
     - Code 0 (MHz)
     - Code 7 (MHz)
     - Code 15 (MHz)
     - Duty (%)
     - Supply current at code 15 (uA)
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 181.3
     - 203.4
     - 225.9
     - 47.7 to 48.2
     - 94.1
   * - ss_cold_high
     - ss, 1.32 V, 0 C, wcs
     - 164.7
     - 187.3
     - 211.9
     - 48.6 to 49.0
     - 101.6
   * - sf
     - sf, 1.20 V, 27 C, typ
     - 174.8
     - 198.1
     - 223.1
     - 49.0 to 49.3
     - 101.3
   * - fs
     - fs, 1.20 V, 27 C, typ
     - 179.0
     - 202.2
     - 226.8
     - 47.2 to 47.7
     - 101.3
   * - ss_cold_bcs
     - ss, 1.08 V, 0 C, bcs
     - 159.6
     - 179.5
     - 199.9
     - 47.8 to 48.0
     - 86.2
   * - ff_hot_wcs
     - ff, 1.32 V, 85 C, wcs
     - 176.4
     - 201.7
     - 228.5
     - 48.5 to 49.2
     - 117.9

Every crossing oscillates with full swing and a duty between 47 and 50%, and every
one reaches 200 MHz within the trim range. The slow cold crossings need the top of the
range: ss, 0 C, 1.08 V with fast passives gives 199.9 MHz at code 15, because the
lower rhigh sheet resistance lowers the cascode lift of the dac (XRC). The code 15
current of 117.9 uA at ff, 85 C, 1.32 V with slow passives is close to the 120 uA that
the specification states at typical only.

The supply sweep and the start-up, disable and lock-up benches were not run at the
crossings.
