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

RESULTS_TABLE

## Set-up

Two commands on a fresh machine. The first runs the whole oscillator at typical, at its
default trim code, and prints frequency, duty and supply current:

    make typical

The second runs the tests: the measurement tests, then `signoff run` on every
configuration in `signoff/`:

    make test

Both create the Python venv in `.venv` from `requirements.txt` on first use. CI runs
`.ci/run`, which installs what is missing and then calls `make test`.

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the open list `signoff/pending`, which CI prints.

## Ports of brc_top

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, 1.2 V nominal |
| vss | ground | |
| en | input | high runs the clock, low powers the block down; asynchronous to clk |
| ibias | input | 10 uA reference from the hub, sunk to vss inside the block |
| trim0 .. trim3 | input | static binary trim code, trim0 least significant; default code DEFAULT_CODE |
| clk | output | clock into 50 fF, held low in power-down |

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: brc_enable, brc_bias, brc_nand, brc_ring, brc_core, brc_buffer, brc_top |
| `benches/` | ngspice decks and the testbench surroundings |
| `brc/measure.py` | frequency, duty, swing, settle time and current from ngspice waveforms |
| `brc/benches.py`, `brc/post.py` | the command benches and the post-processing of the decks |
| `brc/sim.py`, `brc/sweep.py` | deck generation and runs outside signoff (crossings) |
| `brc/tables.py` | gm/ID and stage delay tables (`make tables`) |
| `brc/plots.py` | the figures in `doc/figures` (`make plots`) |
| `signoff/` | the configuration, the locked limits and the open list |
| `tests/` | pytest tests of the measurements, and the planted faults |
| `doc/` | sizing, testbenches, design review, crossings and design failures |
