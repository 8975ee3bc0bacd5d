# babyringclock

babyringclock is a 200 MHz clock oscillator hard block for wearable sensor hubs on
IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. It is a combined ring of
five inverting stages: two basic stages, whose delay falls as the supply rises, and three
current-starved stages, whose delay rises with the supply. A bias mirror with a 4-bit
binary trim sets the starving current from a 10 uA hub reference, an enable latch powers
the block down without a runt pulse, and a squaring buffer drives 50 fF.

The ring follows Biabanifard et al., "Combined Skewed CMOS Ring Oscillator",
section 2 (basic and current-starved stages with opposite supply slopes).

## Block diagram

```
                     en
                      |
          +-----------+---------------------------------------+
          | brc_core          brc_enable (latch: set by en,   |
          |                   reset while n1 high, n3 low)    |
          |                        | enq                      |
 ibias -->| brc_bias -- vbp, vbn --> brc_ring                 |
 trim --->|   (enq)                   S1 nand (n5, enq) > n1  |
          |                           S2 starved ramp  n1 > n2|
          |                           S3 starved comp  n2 > n3|
          |                           S4 starved ramp  n3 > n4|
          |                           S5 inverter      n4 > n5|
          +------------------------------------+--------------+
                                               n1
                                          brc_buffer --> clk (50 fF)
```

## Results

Every figure below comes from one `signoff run signoff/babyringclock.toml` of the
schematic (brc_core and brc_buffer as SPICE subcircuits with estimated wire loads, no
extracted layout), at the five corners of the corner table and 10 fixed-seed mismatch
samples at tt. The verdict of that run is SIGNOFF OPEN: every binding row is met but the
two model rows, which stand on the open list because the Verilog-A model is not written
yet.

| Row | Limit | Worst figure | At |
|---|---|---|---|
| trim_error | at most 2% | 0.45% | ff_hot (code 10) |
| trim_step | at most 3% | 2.06% | ff_cold |
| trim_error_mismatch | at most 2% | 0.66% | tt, sample 2 |
| trim_step_mismatch | at most 3% | 2.19% | tt, sample 5 |
| supply_deviation | at most 5% | 4.79% | ss_hot, 1.08 V |
| startup | at most 40 ns | 18.0 ns | tt, code 0 |
| supply_current | at most 120 uA | 101.3 uA | tt, code 15 |
| powerdown_current | at most 100 nA | 91.7 nA | ff_hot |
| duty | 45 to 55% | 47.7% | ss_cold |
| duty_mismatch | 45 to 55% | 47.0% | tt, sample 5 |
| clock_typical | 180 to 220 MHz | 200.5 MHz | tt, code 7 |
| clock_swing | at least 90% | 103.3% | ff_hot |
| model_error | at most 2% | not built | open |
| ripple | at most 1% | not built | open |
| supply_deviation_typical (stretch) | at most 2% | 1.71% | tt |
| temperature_drift (stretch) | at most 4% | 0.30% | tt, 0 and 85 C |

Rows of the project's own, from the same run:

| Row | Limit | Worst figure | At |
|---|---|---|---|
| disable_pulse | at least 45% of the period | 47.8% | ss_cold |
| disable_stop | at most 2 periods | 0.86 | ss_hot |
| disable_fine_pulse | at least 45% | 47.8% | ss_cold |
| disable_fine_stop | at most 2 periods | 0.84 | ss_hot |
| lockup_current | at most 100 nA | 93.7 nA | ff_hot |
| lockup_clk | at most 10% of vdd | 0.0002% | ff_hot |

Swing above 100% is coupling overshoot of the clk edges into 50 fF, measured as the mean
cycle maximum less the mean cycle minimum. The planted fault `forced_reset_polarity` is
caught by `lockup_clk`. The corner crossings that CI does not run are in
`doc/crossings.rst`, and the trim window and supply slope in `doc/sizing.rst`.

The main curves, from `make plots` on the schematic: frequency against trim code at
each corner (`doc/figures/trim.png`), frequency against supply at each corner's nearest
code (`doc/figures/supply.png`), and vref, vbp and vbn after enable at code 0
(`doc/figures/startup_bias.png`).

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
KLayout (its Python module in `$PYTHON_EXE` draws the kit's PCells), Magic and netgen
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
| trim0 .. trim3 | input | static binary trim code, trim0 least significant; default code 12 |
| clk | output | clock into 50 fF, held low in power-down |

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: brc_enable, brc_bias, brc_nand, brc_ring, brc_core, brc_buffer, brc_top |
| `benches/` | ngspice decks and the testbench surroundings |
| `brc/measure.py` | frequency, duty, swing, settle time and current from ngspice waveforms |
| `brc/benches.py`, `brc/post.py` | the command benches and the post-processing of the decks |
| `brc/sim.py`, `brc/sweep.py` | deck generation, and schematic runs at any corner, code and supply |
| `brc/daccheck.py` | dac currents of the extracted core against the schematic (`make dac-check`) |
| `layout/brc_core.py`, `layout/pcells.py` | the drawn core from the kit's PCells (`make layout`) |
| `layout/pex.py` | the klayout-pex run made ready for simulation (`make extract`) |
| `layout/rules.py` | the project's own measurement of the kit rules LU.b and wide-metal spacing |
| `layout/plot.py` | the layout picture in `doc/figures` (`make layout-plot`) |
| `sweeps/` | the configuration of the runs outside CI (`make crossings`, `make mismatch`) |
| `brc/tables.py` | gm/ID and stage delay tables (`make tables`) |
| `brc/plots.py` | the figures in `doc/figures` (`make plots`) |
| `signoff/` | the two configurations, the locked limits and the open list |
| `tests/` | pytest tests of the measurements, and the planted faults |
| `doc/` | sizing, layout, testbenches, design review, crossings and design failures |
