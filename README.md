# babyringclock

babyringclock is a 200 MHz clock oscillator hard block for wearable sensor hubs on
IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. It is a combined ring of
five inverting stages: two basic stages, whose delay falls as the supply rises, and three
current-starved stages, whose delay rises with the supply. A bias mirror with a 4-bit
binary trim sets the starving current from a 10 uA hub reference, an enable latch powers
the block down and parks clk low, and a squaring buffer drives 50 fF.
In power-down the bias lines are joined and parked low, and a start-up of the bias lets en
rise at any time after the rail comes up, or stay high while it ramps.

The ring follows Biabanifard et al., "Combined Skewed CMOS Ring Oscillator",
section 2 (basic and current-starved stages with opposite supply slopes).

## Block diagram

```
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
```

## Results

The datasheet, `doc/datasheet.rst`, gives every figure by corner, the trim table, the
curves, the Verilog-A model and its parameters, and what was and was not run.

The core brc_core (enable latch, bias and ring) is drawn (`doc/layout.rst`) and every
figure below is simulated on its netlist extracted by klayout-pex, with the buffer as its
schematic and the estimated clk wire load. The figures come from the whole `signoff run`
of both configurations that `.ci/run` made in a clean clone with an empty HOME, at the
five corners of the corner table, with 10 fixed-seed mismatch samples at tt (and at
ss_cold for the reach row). The datasheet's tables and curves are made from the same run
folder. `doc/sizing.rst` gives the figures by corner, the balance of the ring and the
attempts behind it.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| trim_error | at most 2% | 0.61% | tt (code 1) | met |
| trim_step | at most 3% | 2.17% | ff_cold, code 0 to 1 | met |
| trim_error_mismatch | at most 2% | 0.89% | tt, sample 8 | met |
| trim_step_mismatch | at most 3% | 2.12% | tt, sample 8 | met |
| supply_deviation | at most 5% | 3.76% | ff_hot | met |
| startup | at most 40 ns | 25.4 ns | ff_hot, code 0 | met |
| supply_current | at most 120 uA | 112.9 uA | tt, code 15 | met |
| powerdown_current | at most 100 nA | 83.9 nA | ff_hot | met |
| duty | 45 to 55% | 48.32% | ss_hot | met |
| duty_mismatch | 45 to 55% | 48.05% | tt, sample 1 | met |
| clock_typical | 180 to 220 MHz | 202.4 MHz | tt, code 2 | met |
| clock_swing | at least 90% | 102.9% | ff_hot | met |
| model_error | at most 2% | 0.09% | ss_hot | met (model against the extracted core) |
| ripple | at most 1% | 0.52% | ff_hot | met (model) |
| supply_deviation_typical (stretch) | at most 2% | 1.78% | tt | printed, met |
| temperature_drift (stretch) | at most 4% | 1.67% | tt | printed, met |

Rows of the project's own, from the same run:

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| trim_window_low | code 13 at least 200 MHz | 210.1 MHz | ss_hot | met |
| trim_window_high | code 0 at most 200 MHz | 195.0 MHz | tt | met |
| trim_reach_mismatch | at most 2% | 0.61% | ss_cold, sample 7 | met |
| ramp_start | at most 10% of vdd from the reset rail | -0.12% | ff_hot | met |
| trim_monotonic | no step against the sense of the law | 0 | every corner | met |
| droop | at most 1% | 2.91% | tt | open, out of reach after three attempts |
| disable_pulse | at least 45% of the period | 48.85% | ss_hot | met |
| disable_stop | at most 2 periods | 0.99 | ss_cold | met |
| disable_fine_pulse | at least 45% | 48.88% | ss_hot | met |
| disable_fine_stop | at most 2 periods | 0.87 | ss_hot | met |
| lockup_current | at most 100 nA | 93.0 nA | ff_hot | met |
| lockup_clk | at most 10% of vdd | 0.0002% | ff_hot | met |
| lockup_park | at most 100 ns | 10.1 ns | ss_cold | met |
| ramp_startup | at most 40 ns from en, 1 us after a rail ramp | 28.1 ns | ss_cold, code 0 | met |
| ramp_startup_enabled | at most 40 ns from the end of a rail ramp with en high | 39.5 ns | ff_hot, code 0 | met |
| ramp_park_high | n1, n3, n5 at least 90% of vdd before en | 99.99% | ff_hot | met |
| ramp_park_low | n4, clk at most 10% of vdd before en | 0.004% | ff_hot | met |
| bias_ratio | at most 0.5% | 0.46% | ss_hot, code 15 | met (schematic bias cell) |
| bias_compliance | at most 0.6 V | 0.47 V | ss_cold | met (schematic bias cell) |

The clean-clone `.ci/run` behind these figures took 39.3 minutes on 8 cores and 232 CPU
minutes (user time), over the 200 CPU minutes that a 2-core machine needs within CI's limit.
`doc/benches.rst`, section Run length and cost, gives each bench's share and the levers
behind it.

`signoff run signoff/brc_core.toml` (kind analog) gives zero DRC errors in the kit's
deck, an LVS match (Magic and netgen against `cells/brc_core.sp`), and its row
`core_clock` (n1 at the default code, within 150 to 250 MHz at every corner). The
project's own rule figures (`make rules`) are LU.b 19.4 um against 20 um and no
wide-metal violation; signoff does not run them (a `tool:` row in `signoff/pending`).
The planted faults are `startup_sense_on_vbn` (the pmos that senses vbp for the start-up
of the cascode gate loop on vbn, in the cell and in the drawn core, caught by
`ramp_startup_enabled`: a rail ramp with en high then leaves the dac off),
`swapped_starving_bias` (the starving pmos of S2 on vbn, in the cell and in the drawn
core, caught by the model's `ripple`) and `sparse_substrate_ties` (substrate ties under
every second vss rail, caught by the kit's LU.b in `drc`). A fourth,
`forced_reset_polarity` (the forced-reset pull-up of the latch on the wrong enable
phase), is planted but caught by no bench, because the start-up keeps a ring whose
reference was removed running until it parks through the latch window. It stands in
`signoff/pending` as a miss.

The block has no synthesisable logic: the enable latch is a transistor cell. No RTL
bench, reset test, OpenROAD flow or logic fault applies.

## Set-up

Two commands on a fresh machine. The first draws and extracts the core, then runs the
whole oscillator at typical, at its default trim code, and prints frequency, duty and
supply current:

    make typical

The second draws and extracts the core, runs the tests of the project's own
measurements, then `signoff run` on every configuration in `signoff/`:

    make test

Both create two Python venvs on first use: `.venv` from `requirements.txt` (numpy,
matplotlib, pytest, gdstk and klayout from PyPI) and `.venv-pex` from
`requirements-pex.txt` (klayout-pex, which needs Python 3.12, taken from pyenv's 3.12.1).
CI runs `.ci/run`, which installs what is missing and then calls `make test`.

The project needs `signoff`, its tested sign-off command, together with ngspice 45,
OpenVAF (which compiles the Verilog-A model), KLayout (its Python module in `$PYTHON_EXE` draws the kit's PCells), Magic and netgen
(used by signoff's LVS) and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the open list `signoff/pending`, which CI prints.

## Ports of brc_top

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, 1.2 V nominal |
| vss | ground | |
| en | input | high runs the clock, low powers the block down; asynchronous to clk |
| ibias | input | 10 uA reference from the hub, sunk to vss inside the block |
| trim0 .. trim3 | input | static binary trim code, trim0 least significant; default code 2 |
| clk | output | clock into 50 fF, held low in power-down |

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: brc_enable, brc_bias, brc_nand, brc_ring, brc_core, brc_buffer, brc_top |
| `benches/` | ngspice decks and the testbench surroundings; `benches/bias.sp` is typed out by `benches/bias_deck.py` |
| `brc/measure.py` | frequency, duty, swing, settle time and current from ngspice waveforms |
| `brc/benches.py`, `brc/post.py` | the command benches and the post-processing of the decks |
| `brc/sim.py`, `brc/sweep.py` | deck generation, and schematic runs at any corner, code and supply |
| `brc/merge.py` | the corner runs' netlist with the extracted fingers of each device merged |
| `brc/compare.py` | the bench settings against converged runs and merged fingers against every finger (`make compare`) |
| `sizing/target_wiring.txt` | the wiring table stated for the compact drawing before it was drawn, which the first sizing runs took |
| `brc/sizing.py` | the sizing run: the core cells on post-layout devices with the wiring table of the drawn core (`make sizing`), and the pre-layout slow bound of the extracted core (`make slow-bound`) |
| `brc/daccheck.py` | dac currents of the extracted core against the schematic (`make dac-check`) |
| `layout/brc_core.py`, `layout/pcells.py` | the drawn core from the kit's PCells (`make layout`) |
| `layout/pex.py` | the klayout-pex run made ready for simulation (`make extract`) |
| `layout/rules.py` | the project's own measurement of the kit rules LU.b and wide-metal spacing |
| `layout/plot.py` | the layout picture in `doc/figures` (`make layout-plot`) |
| `model/brc_osc.va` | the Verilog-A model for OpenVAF (`make model` builds `build/model/brc_osc.osdi`) |
| `brc/model.py` | the model bench: transistor runs, the fit, and the model runs; the transistor ripple run (`make ripple`) |
| `brc/jitter.py` | the period jitter estimate from `.noise` (`make jitter`) |
| `sweeps/` | the configuration of the runs outside CI (`make crossings`, `make mismatch`, `make ripple`, `make drift`, `make compare`) |
| `brc/crossings.py` | the benches and crossings of `make crossings`, and its tables in `doc/generated` (`make crossings-table`) |
| `brc/tables.py` | gm/ID and stage delay tables (`make tables`) |
| `brc/figures.py` | the datasheet's curves in `doc/figures` and tables in `doc/generated`, from the last whole signoff run (`make plots`) |
| `signoff/` | the two configurations, the locked limits and the open list |
| `tests/` | pytest tests of the measurements, and the planted faults |
| `doc/` | the datasheet, sizing, layout, testbenches, design review, crossings and design failures |
