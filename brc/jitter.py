"""Period jitter of the ring, an estimate built from .noise.

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
figure is built from small-signal noise at frozen operating points, in the way of J. A. McNeill,
"Jitter in Ring Oscillators", and A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators".
Every run uses the core extracted from the layout (build/pex/brc_core.spice, from make extract)
with the schematic buffer and its clk wire load, in the testbench surroundings of brc.sim with
the 50 fF load, at the corner's supply and temperature and the default trim code 2, with the hub
reference of benches/surround.inc feeding brc_bias. The transient is brc.sim's own deck, whose
cells file includes the extracted brc_core in place of the schematic one
(brc.sim.Setup.for_corner writes it with the schematic cells, and it is written again here). The
decks that hold ring nodes or bias lines place their sources on nets inside the core. They take
brc_top flattened, with the extracted body in place of its core instance, and the sources land on
nets of the deck itself rather than on the names that ngspice makes up when it expands a
subcircuit. Every extracted device and capacitor is kept, and nets and instances take the names
that ngspice gives them in the hierarchical deck (xdut.xcore.n3), which are the names the
transient is probed by. The extracted nets carry their schematic names (n2 as xring.n2), and
every node is found at the gates of the devices it drives.

A transient gives, for each of the ten ring edges (S1 to S5, output rising and falling), the
voltages of the five ring nodes at the instant the output crosses vdd/2, and the window t over
which the output has been moving, both averaged over the settled cycles. The window is the
shorter of two measures: the time since the output was last within 5% of vdd of the level it
started from, and the time its slew at vdd/2 would need from that level. The first is too long
where the output leaves its rail while the input still moves and the other half of the stage
still holds the node (S1, S3 and S5), the second where the next stage's Miller capacitance slows
the crossing (S2 and S4). Each edge is then frozen: the five ring nodes are held at those
voltages by voltage sources, which opens the loop while vbp and vbn still come from brc_bias.
The current in the output's source is the charging current I of the edge, and .noise of that
current gives its one-sided density S_i(f), counting only the devices of the block outside
brc_bias (the stage and the gates it drives). A fit S_i = W + K/f from 1 kHz to the oscillation
frequency f0 gives the white part W.

A noise charge q added to the output during the window moves its crossing by q/I, whatever the
node capacitance, so sigma_t^2 = W t / (2 I^2). This assumes that the node has no restoring
conductance over the window and that the density of the crossing instant holds for the whole
window. The errors of the ten edges are independent of each other and of earlier cycles, so they
add in power to the period jitter, and the error after N cycles is sqrt(N) times the period jitter.

Flicker noise is left out of the period jitter. It is correlated over many cycles, so it moves the
frequency slowly rather than one period against the next. The corner K/W of each edge is written
with the results.

The noise of vbp and vbn reaches the three starved stages at once and moves the frequency. The
sensitivities df/dvbp and df/dvbn come from transients with the two lines held 5 mV above and
below their mean. With the ring held as at the first edge, .noise of df/dvbp v(vbp) + df/dvbn
v(vbn) gives the frequency noise S_f(f) of brc_bias, and apart from it that of the bench's hub
reference. The quasi-static sensitivity is used at every frequency. A fit W + K/f below f0/100,
where the line capacitors do not yet roll the noise off, gives the white part S_f W / (W + K/f).
Its share of one period, and of N periods, is
sigma^2 = (1/f0^2) integral of S_f(f) sin^2(pi f N / f0) / (pi f)^2 df from 1 kHz up. The rms
wander of the whole S_f from 1 kHz to f0/2 is given as a fraction of f0.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brc import measure, sim
from layout import pex

RING = ("n1", "n2", "n3", "n4", "n5")
STAGES = (("s1", "n1"), ("s2", "n2"), ("s3", "n3"), ("s4", "n4"), ("s5", "n5"))
LINES = ("vbp", "vbn")
BIAS = "xdut.xcore.xbias."
BLOCK = "xdut."

NETLIST = "build/pex/brc_core.spice"
CORE = "brc_core"
TOP = "brc_top"
CORE_INSTANCE = "xcore"
# devices of the extracted core whose gates each node drives, fingers carry a suffix _0, _1 and so on
GATES = {"n1": ("xring.xp2w", "xring.xn2w"), "n2": ("xring.xp3w", "xring.xn3w"),
         "n3": ("xring.xp4w", "xring.xn4w"), "n4": ("xring.xp5", "xring.xn5"),
         "n5": ("xring.xs1.xmp5", "xring.xs1.xmn5"),
         "vbp": ("xring.xp2s", "xring.xp3s", "xring.xp4s"), "vbn": ("xring.xn2s", "xring.xn3s", "xring.xn4s")}

CYCLES = 1000
STOP = 100e-9
SETTLE = 45e-9
TIME_STEP = 2e-12
SLOPE_SPAN = 2e-12
DEPARTURE = 0.05
NUDGE = 5e-3
CLOCK_CYCLES = 10
LOW_FREQUENCY = 1e3
EDGE_FIT_TOP = 1.0
LINE_FIT_TOP = 0.01
SWEEP = (100.0, 1e10, 10)
MIN_EDGES = 3
FIT_TOLERANCE = 0.1
WHITE_SHARE = 0.5

_TROUBLE = re.compile(r"transient op|iterations without convergence|singular matrix", re.I)


class JitterError(Exception):
    pass


@dataclass
class Core:
    """brc_top flattened around the extracted core, and the deck names of the ring nodes and bias lines."""
    netlist: Path
    dut: list
    nodes: dict


@dataclass
class Edge:
    stage: str
    node: str
    direction: str
    slew: float
    start: float
    window: float
    departure: float
    levels: dict
    count: int

    @property
    def name(self):
        return f"{self.stage}_{self.node}_{self.direction}"


# arithmetic

def edge_sigma(density, current, window):
    """Timing error (s) of a node charged by current (A) for window (s), with white one-sided density (A^2/Hz)."""
    for label, value in (("density", density), ("current", current), ("window", window)):
        if not math.isfinite(value) or value <= 0:
            raise JitterError(f"{label} must be positive and finite, not {value}")
    return math.sqrt(density * window / (2 * current ** 2))


def period_sigma(sigmas):
    values = np.asarray(list(sigmas), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise JitterError("edge contributions must be finite, positive and at least one")
    # summed smallest first, so that the order of the edges cannot change the last digit
    return float(math.sqrt(np.sum(np.sort(values) ** 2)))


def accumulated_sigma(period, cycles):
    if cycles < 1 or not math.isfinite(period) or period < 0:
        raise JitterError(f"cannot accumulate {period} s over {cycles} cycles")
    return period * math.sqrt(cycles)


def white_fit(frequency, power, low, high):
    """White level W (unit^2/Hz) and flicker corner K/W (Hz) of power = W + K/f between low and high."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise JitterError(f"{np.count_nonzero(inside)} noise points between {low:.3g} and {high:.3g} Hz, need 4")
    frequency, power = frequency[inside], power[inside]
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise JitterError("noise density must be positive and finite")

    # relative error, so the flicker end does not outweigh the white end
    rows = np.column_stack((1 / power, 1 / (frequency * power)))
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(power), rcond=None)
    flicker = max(flicker, 0.0)
    if white < WHITE_SHARE * (white + flicker / frequency[-1]):
        raise JitterError(f"no white floor in the noise between {low:.3g} and {high:.3g} Hz")
    error = np.abs((white + flicker / frequency) / power - 1).max()
    if error > FIT_TOLERANCE:
        raise JitterError(f"white plus 1/f fits the noise only to {error:.0%}")
    return float(white), float(flicker / white)


def white_part(frequency, power, corner):
    """The white share of a filtered noise whose unfiltered shape is W + K/f, with corner K/W."""
    frequency = np.asarray(frequency, dtype=float)
    if corner < 0 or np.any(frequency <= 0):
        raise JitterError("flicker corner and frequencies must be positive")
    return np.asarray(power, dtype=float) / (1 + corner / frequency)


def _integral(frequency, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)


def _fine(frequency, power, low, high, spacing=None):
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise JitterError(f"band {low:.3g} to {high:.3g} Hz lies outside the noise sweep")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise JitterError("frequency noise must be positive and finite")
    grid = np.geomspace(low, high, 4000)
    if spacing:
        grid = np.unique(np.concatenate((grid, np.arange(low, high, spacing))))
    return grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))


def wander(frequency, power, f0, low):
    """Rms fractional frequency from low to f0/2, for a one-sided frequency noise power (Hz^2/Hz)."""
    grid, fine = _fine(frequency, power, low, f0 / 2, f0 / 2)
    return math.sqrt(_integral(grid, fine)) / f0


def wander_period_sigma(frequency, power, f0, low, cycles=1):
    """Rms error (s) of a span of cycles periods under a one-sided frequency noise power (Hz^2/Hz)."""
    span = cycles / f0
    high = float(np.max(frequency))
    split = min(high, 200 / span)
    grid, fine = _fine(frequency, power, low, split, 1 / span / 40)
    total = _integral(grid, fine * np.sin(np.pi * grid * span) ** 2 / (np.pi * grid) ** 2)

    # far above 1/span the sine only averages to one half
    if split < high:
        grid, fine = _fine(frequency, power, split, high)
        total += _integral(grid, fine / 2 / (np.pi * grid) ** 2)
    return math.sqrt(total) / f0


# ngspice output

def read_raw(path):
    """Names and table of the first plot of an ascii raw file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise JitterError(f"{path}: no such file") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise JitterError(f"{path}: no variable list")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise JitterError(f"{path}: variable or point count missing") from None
    if header.get("Flags") != "real":
        raise JitterError(f"{path}: not a real ascii plot")

    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise JitterError(f"{path}: variable {len(names)} garbled")
        names.append(fields[1])
    start = number + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise JitterError(f"{path}: no values after {len(names)} variables")

    values = []
    for line in lines[start + 1:]:
        if not line.strip():
            continue
        if len(values) == count * points:
            break
        fields = line.split()
        if len(values) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(values) // count):
                raise JitterError(f"{path}: point {len(values) // count} garbled")
        elif len(fields) != 1:
            raise JitterError(f"{path}: value {len(values)} garbled")
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise JitterError(f"{path}: value {len(values)} is not a number") from None
    if len(values) != count * points:
        raise JitterError(f"{path}: {len(values)} values, expected {count * points}")
    table = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: NaN or inf")
    return names, table


def read_printed(path, names):
    """Values of an ngspice print redirected to a file, one 'name = value' a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise JitterError(f"{path}: no such file") from None
    found = {key.lower(): value for key, value in re.findall(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", text)}
    values = {}
    for name in names:
        try:
            values[name] = float(found[name.lower()])
        except KeyError:
            raise JitterError(f"{path}: no {name}") from None
        except ValueError:
            raise JitterError(f"{path}: {name} is not a number") from None
        if not math.isfinite(values[name]):
            raise JitterError(f"{path}: {name} is NaN or inf")
    return values


def noise_groups(names, table):
    """Frequency and output noise power (unit^2/Hz) of the bias, the rest of the block and the bench."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise JitterError("noise plot without frequency or onoise_spectrum")
    frequency = table[:, names.index("frequency")]
    total = table[:, names.index("onoise_spectrum")] ** 2

    # every device has a total and one vector for each of its generators, which are skipped
    known = set(names)
    groups = {"bias": np.zeros_like(total), "block": np.zeros_like(total), "bench": np.zeros_like(total)}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name[:cut] in known for cut in range(len("onoise_") + 1, len(name)) if name[cut] == "_"):
            continue
        path = name[len("onoise_"):].partition(".")[2]
        group = "bias" if path.startswith(BIAS) else "block" if path.startswith(BLOCK) else "bench"
        groups[group] += table[:, index] ** 2
    if np.any(frequency <= 0):
        raise JitterError("noise plot with a frequency at or below zero")
    if not np.allclose(sum(groups.values()), total, rtol=0.01, atol=0):
        raise JitterError("device noise does not add up to onoise_spectrum")
    return frequency, groups


# extracted core

def statements(text):
    """SPICE statements with continuations joined and comments dropped."""
    try:
        return pex.logical_lines(text)
    except pex.ExtractError as error:
        raise JitterError(str(error)) from None


def subcircuit(text, cell):
    """Ports and body statements of one subcircuit, which must hold elements only."""
    lines = statements(text)
    try:
        ports, body = pex.subckt(lines, cell)
    except pex.ExtractError as error:
        raise JitterError(str(error)) from None
    header = next(line for line in lines if line.split()[0].lower() == ".subckt"
                  and len(line.split()) > 1 and line.split()[1].lower() == cell.lower())
    if any("=" in token for token in header.split()[2:]):
        raise JitterError(f"subcircuit {cell} takes parameters, which are not flattened")
    if len({port.lower() for port in ports}) != len(ports):
        raise JitterError(f"subcircuit {cell} names a port twice")
    for line in body:
        word = line.split()[0].lower()
        if word.startswith("."):
            raise JitterError(f"subcircuit {cell} holds a {word} line, which is not flattened")
    return ports, body


def instance(tokens):
    """Nodes, model and parameters of an X line."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise JitterError(f"instance {tokens[0]} has no nodes")
    return positional[:-1], positional[-1], tokens[len(positional) + 1:]


def flatten(text, cell, nodes, prefix, inner=None):
    """The body of a subcircuit as top-level lines, and {net of the cell: net of the deck}.

    nodes are the deck's nets on the ports, in port order. Every other net and every element is named as
    ngspice names it inside an instance called prefix without its dot (net xdut.n1, instance xdut.xbuf,
    capacitor c.xdut.cwclk). An instance of a cell in inner, {name: text}, is flattened in its turn, and
    its nets join the map under the instance name (xcore.xring.n2).
    """
    ports, body = subcircuit(text, cell)
    if len(ports) != len(nodes):
        raise JitterError(f"subcircuit {cell} has {len(ports)} ports, the deck gives it {len(nodes)} nets")
    nets = {"0": "0", **{port.lower(): node for port, node in zip(ports, nodes)}}
    inner = {name.lower(): value for name, value in (inner or {}).items()}

    def net(name):
        return nets.setdefault(name.lower(), prefix + name.lower())

    lines, nested = [], {}
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            found, model, parameters = instance(tokens)
            mapped = [net(node) for node in found]
            name = prefix + tokens[0].lower()
            if model.lower() in inner:
                more, inside = flatten(inner[model.lower()], model, mapped, name + ".", inner)
                lines += more
                nested.update((f"{tokens[0].lower()}.{key}", value) for key, value in inside.items())
            else:
                lines.append(" ".join([name, *mapped, model, *parameters]))
        elif kind in "crl":
            if len(tokens) < 4:
                raise JitterError(f"{tokens[0]} of {cell} has no value")
            lines.append(" ".join([f"{kind}.{prefix}{tokens[0].lower()}", net(tokens[1]), net(tokens[2]),
                                   *tokens[3:]]))
        else:
            raise JitterError(f"{tokens[0]} of {cell} is not an instance, capacitor, resistor or inductor")
    return lines, {**nets, **nested}


def gate_net(body, devices):
    """The one net on the gates of the devices and of all their fingers."""
    gates, missing = set(), []
    for device in devices:
        finger = re.compile(rf"{re.escape(device)}(_\d+)?", re.I)
        found = [instance(line.split())[0] for line in body if finger.fullmatch(line.split()[0])]
        if not found:
            missing.append(device)
        for nodes in found:
            if len(nodes) != 4:
                raise JitterError(f"{device} is not a transistor with four terminals")
            gates.add(nodes[1].lower())
    if missing:
        raise JitterError(f"no device {' '.join(missing)}")
    if len(gates) != 1:
        raise JitterError(f"the gates of {' '.join(devices)} are on {len(gates)} nets: {' '.join(sorted(gates))}")
    return gates.pop()


def extracted_core(netlist):
    netlist = Path(netlist).resolve()
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise JitterError(f"{netlist}: no such file, make extract writes it") from None
    try:
        ports, body = subcircuit(text, CORE)
    except JitterError as error:
        raise JitterError(f"{netlist}: {error}") from None
    wanted, _ = subcircuit((sim.ROOT / "cells/brc_core.sp").read_text(), CORE)
    if [port.lower() for port in ports] != [port.lower() for port in wanted]:
        raise JitterError(f"{netlist}: ports {' '.join(ports)}, the schematic has {' '.join(wanted)}")

    # the deck's nets on brc_top, as sim.TOP places it
    outer = sim.TOP.split()
    dut, nets = flatten((sim.ROOT / "cells/brc_top.sp").read_text(), TOP, outer[1:-1], f"{outer[0].lower()}.",
                        {CORE: text})
    nodes = {}
    for name, devices in GATES.items():
        try:
            found = gate_net(body, devices)
        except JitterError as error:
            raise JitterError(f"{netlist}: no ring node {name} ({error})") from None
        key = f"{CORE_INSTANCE}.{found}"
        if key not in nets:
            raise JitterError(f"brc_top has no instance {CORE_INSTANCE} of {CORE} that holds net {found}")
        nodes[name] = nets[key]
    return Core(netlist, dut, nodes)


def extracted_setup(folder, corner, core):
    """brc.sim's models of the corner, and a cells file with the extracted core and the schematic buffer."""
    if corner not in sim.CORNERS:
        raise JitterError(f"no corner {corner}")
    process, supply, temp, passive = sim.CORNERS[corner]
    setup = sim.Setup.for_corner(folder, process, supply, temp, passive)
    setup.netlist.write_text("".join(f".include {path}\n" for path in
                                     (core.netlist, sim.ROOT / "cells/brc_buffer.sp", sim.STDCELL)))
    return setup


# runs

def _spice(folder, text, outputs):
    try:
        sim.ngspice(folder, text, outputs, timeout=600, trouble=_TROUBLE)
    except sim.SimError as error:
        raise JitterError(str(error)) from None
    return Path(folder)


def _surroundings(setup, core, supply, title):
    """brc.sim's deck around the flattened core up to its control block, with en held high."""
    text = sim.deck(setup, code=sim.DEFAULT_CODE, supply=supply, stop=STOP, dut=core.dut, probes=("v(en)",),
                    title=title)
    head, found, _ = text.partition(".control")
    head, count = re.subn(r"(?m)^venb enb_in 0 .*$", "venb enb_in 0 0", head)
    if not found or count != 1:
        raise JitterError("brc.sim deck has no enable source or control block to replace")
    return head


def _fine_steps(text):
    text, count = re.subn(r"(?m)^tran 20p ", f"tran {TIME_STEP:g} ", text)
    if count != 1:
        raise JitterError("brc.sim deck has no tran line to refine")
    return text


def transient(setup, core, folder, supply):
    probes = ("v(clk)", "v(en)", *(f"v({core.nodes[name]})" for name in (*RING, *LINES)))
    text = _fine_steps(sim.deck(setup, code=sim.DEFAULT_CODE, supply=supply, stop=STOP, probes=probes,
                                title="babyringclock ring edges"))
    try:
        return sim.run(folder, text)
    except (sim.SimError, measure.MeasureError) as error:
        raise JitterError(str(error)) from None


def find_edges(data, supply, start, nodes):
    """The ten ring edges, each averaged over its crossings after start; nodes gives the deck name of each."""
    time = data["time"]
    waves = {name: measure.column(data, f"v({nodes[name]})") for name in RING}
    half = supply / 2
    edges = []
    for stage, node in STAGES:
        for direction, opposite in (("rise", "fall"), ("fall", "rise")):
            crossings = measure.crossings(time, waves[node], half, direction)
            previous = measure.crossings(time, waves[node], half, opposite)
            rows = []
            for moment in crossings[crossings >= start]:
                before = previous[previous < moment]
                if len(before) == 0:
                    continue
                span = (time >= before[-1]) & (time <= moment)
                wave, clock = waves[node][span], time[span]
                level = wave.min() if direction == "rise" else wave.max()
                margin = DEPARTURE * supply if direction == "rise" else -DEPARTURE * supply
                leaving = measure.crossings(clock, wave, level + margin, direction)
                if len(leaving) == 0:
                    continue
                slew = (np.interp(moment + SLOPE_SPAN, time, waves[node])
                        - np.interp(moment - SLOPE_SPAN, time, waves[node])) / (2 * SLOPE_SPAN)
                departure = moment - leaving[-1]
                window = min(departure, abs((half - level) / slew))
                levels = [np.interp(moment, time, waves[name]) for name in RING]
                rows.append([slew, level, window, departure, *levels])
            if len(rows) < MIN_EDGES:
                raise JitterError(f"{len(rows)} {direction} edges of {node} after {start * 1e9:.1f} ns, "
                                  f"need {MIN_EDGES}")
            mean = np.mean(rows, axis=0)
            if (mean[0] > 0) != (direction == "rise") or mean[2] <= 0:
                raise JitterError(f"{node} {direction} edge has slew {mean[0]:.3g} V/s and window {mean[2]:.3g} s")
            edges.append(Edge(stage, node, direction, *map(float, mean[:4]), dict(zip(RING, map(float, mean[4:]))),
                              len(rows)))
    return edges


def _held(core, levels):
    return [f"vhold{name} {core.nodes[name]} 0 {levels[name]:.6f}" for name in RING]


def _noise_control(output, prints):
    low, high, points = SWEEP
    return [".control",
            "set filetype=ascii",
            f"noise {output} vac dec {points} {low:g} {high:g} 1",
            "setplot noise1",
            "write noise.raw all",
            "op",
            f"print {' '.join(prints)} > op.txt",
            ".endc", ".end"]


def frozen_edge(setup, core, folder, supply, edge):
    """Charging current (A, signed) and the noise groups of the edge's output current."""
    lines = [_surroundings(setup, core, supply, f"babyringclock frozen edge {edge.name}"),
             # KLU breaks .noise
             ".option sparse",
             *_held(core, edge.levels),
             # .noise takes only a voltage as its output, so the held current is turned into one
             f"hsense sense 0 vhold{edge.node} 1",
             "vac acin 0 dc 0 ac 1",
             *_noise_control("v(sense)", [f"i(vhold{edge.node})"])]
    _spice(folder, "\n".join(lines) + "\n", ("noise.raw", "op.txt"))
    current = read_printed(folder / "op.txt", [f"i(vhold{edge.node})"])[f"i(vhold{edge.node})"]
    return current, noise_groups(*read_raw(folder / "noise.raw"))


def bias_noise(setup, core, folder, supply, levels, sensitivity):
    """Noise groups of the frequency (Hz^2/Hz) that vbp and vbn move."""
    vbp, vbn = core.nodes["vbp"], core.nodes["vbn"]
    lines = [_surroundings(setup, core, supply, "babyringclock bias line noise"),
             ".option sparse",
             *_held(core, levels),
             f"ebp bp 0 {vbp} 0 {sensitivity['vbp']:.8e}",
             f"ebn shift bp {vbn} 0 {sensitivity['vbn']:.8e}",
             "vac acin 0 dc 0 ac 1",
             *_noise_control("v(shift)", [f"v({vbp})", f"v({vbn})"])]
    _spice(folder, "\n".join(lines) + "\n", ("noise.raw", "op.txt"))
    return noise_groups(*read_raw(folder / "noise.raw"))


def nudged_frequency(setup, core, folder, supply, lines, stop):
    """Frequency of clk with vbp and vbn held by sources at the given volts."""
    text = sim.deck(setup, code=sim.DEFAULT_CODE, supply=supply, stop=stop, dut=core.dut,
                    title="babyringclock bias line sensitivity")
    held = "".join(f"vhold{name} {core.nodes[name]} 0 {volts:.6f}\n" for name, volts in lines.items())
    text = text.replace(".control", held + ".control", 1)
    try:
        return sim.clock(sim.run(folder, text), supply)["freq"]
    except (sim.SimError, measure.MeasureError) as error:
        raise JitterError(str(error)) from None


# estimate

def estimate(corner, out, jobs=2, netlist=NETLIST):
    if corner not in sim.CORNERS:
        raise JitterError(f"no corner {corner}")
    supply = sim.CORNERS[corner][1]
    folder = Path(out).resolve() / corner
    core = extracted_core(netlist)
    setup = extracted_setup(folder / "models", corner, core)

    data = transient(setup, core, folder / "transient", supply)
    time = data["time"]
    enable = measure.enable_time(time, measure.column(data, "v(en)"), supply)
    start = enable + SETTLE
    rises = measure.crossings(time, measure.column(data, f"v({core.nodes['n1']})"), supply / 2, "rise")
    rises = rises[rises >= start]
    if len(rises) < MIN_EDGES + 1:
        raise JitterError(f"{len(rises) - 1} whole cycles of n1 after {start * 1e9:.1f} ns")
    period = float((rises[-1] - rises[0]) / (len(rises) - 1))
    edges = find_edges(data, supply, start, core.nodes)

    lines = {name: float(np.mean(measure.column(data, f"v({core.nodes[name]})")[time >= start])) for name in LINES}

    # sim.clock counts at least ten clk cycles after the settling time, and a slow corner needs a longer run
    # for them, with three cycles to spare for the nudge and for clk behind n1
    stop = max(STOP + 10e-9, start + (CLOCK_CYCLES + 3) * period)

    def nudge(item):
        name, sign = item
        held = dict(lines)
        held[name] += sign * NUDGE
        return nudged_frequency(setup, core, folder / f"nudge_{name}_{'up' if sign > 0 else 'down'}", supply, held,
                                stop)

    nudges = [(name, sign) for name in LINES for sign in (1, -1)]
    with ThreadPoolExecutor(jobs) as pool:
        frozen = [pool.submit(frozen_edge, setup, core, folder / f"edge_{edge.name}", supply, edge) for edge in edges]
        nudged = [pool.submit(nudge, item) for item in nudges]
        frozen = [job.result() for job in frozen]
        frequencies = dict(zip(nudges, (job.result() for job in nudged)))
    sensitivity = {name: (frequencies[(name, 1)] - frequencies[(name, -1)]) / (2 * NUDGE) for name in LINES}
    frequency, bias = bias_noise(setup, core, folder / "bias", supply, edges[0].levels, sensitivity)

    rows = []
    for edge, (current, (noise_frequency, groups)) in zip(edges, frozen):
        if (current > 0) != (edge.direction == "rise"):
            raise JitterError(f"{edge.name}: the held stage drives {current:.3g} A against its edge")
        white, flicker_corner = white_fit(noise_frequency, groups["block"], LOW_FREQUENCY, EDGE_FIT_TOP / period)
        rows.append((edge, abs(current), white, flicker_corner, edge_sigma(white, abs(current), edge.window)))
    ring = period_sigma(row[-1] for row in rows)

    f0 = 1 / period
    lines_white = {}
    for group in ("bias", "bench"):
        _, flicker_corner = white_fit(frequency, bias[group], LOW_FREQUENCY, LINE_FIT_TOP * f0)
        lines_white[group] = white_part(frequency, bias[group], flicker_corner)
    line_period = wander_period_sigma(frequency, lines_white["bias"], f0, LOW_FREQUENCY)
    line_cycles = wander_period_sigma(frequency, lines_white["bias"], f0, LOW_FREQUENCY, CYCLES)
    ring_cycles = accumulated_sigma(ring, CYCLES)

    figures = [("period_ps", period * 1e12), ("frequency_mhz", f0 / 1e6)]
    figures += [(f"{edge.name}_fs", sigma * 1e15) for edge, *_, sigma in rows]
    figures += [("period_jitter_fs", ring * 1e15),
                (f"accumulated_{CYCLES}_ps", ring_cycles * 1e12),
                ("vbp_sensitivity_mhz_per_v", sensitivity["vbp"] / 1e6),
                ("vbn_sensitivity_mhz_per_v", sensitivity["vbn"] / 1e6),
                ("bias_period_jitter_fs", line_period * 1e15),
                (f"bias_accumulated_{CYCLES}_ps", line_cycles * 1e12),
                ("bias_wander_ppm", wander(frequency, bias["bias"], f0, LOW_FREQUENCY) * 1e6),
                ("with_bias_period_jitter_fs", math.hypot(ring, line_period) * 1e15),
                (f"with_bias_accumulated_{CYCLES}_ps", math.hypot(ring_cycles, line_cycles) * 1e12),
                ("reference_period_jitter_fs",
                 wander_period_sigma(frequency, lines_white["bench"], f0, LOW_FREQUENCY) * 1e15),
                ("reference_wander_ppm", wander(frequency, bias["bench"], f0, LOW_FREQUENCY) * 1e6)]

    _record(folder, figures, rows, lines, frequencies, frequency, bias, lines_white)
    return figures


def _record(folder, figures, rows, lines, frequencies, frequency, bias, lines_white):
    table = ["edge count slew_v_per_ns start_v departure_ps window_ps current_ua white_a2_per_hz flicker_corner_mhz "
             "charge_per_volt_ff sigma_fs"]
    for edge, current, white, flicker_corner, sigma in rows:
        table.append(f"{edge.name} {edge.count} {edge.slew / 1e9:.4f} {edge.start:.4f} {edge.departure * 1e12:.1f} "
                     f"{edge.window * 1e12:.1f} "
                     f"{current * 1e6:.4f} {white:.4e} {flicker_corner / 1e6:.3f} "
                     f"{current / abs(edge.slew) * 1e15:.2f} {sigma * 1e15:.1f}")
    (folder / "edges.txt").write_text("\n".join(table) + "\n")

    spectrum = ["frequency_hz bias_hz2_per_hz bias_white_hz2_per_hz reference_hz2_per_hz"]
    spectrum += [f"{f:.6e} {b:.6e} {w:.6e} {r:.6e}" for f, b, w, r in
                 zip(frequency, bias["bias"], lines_white["bias"], bias["bench"])]
    (folder / "frequency_noise.txt").write_text("\n".join(spectrum) + "\n")

    held = [f"{name}_mean_v = {volts:.6f}" for name, volts in lines.items()]
    held += [f"{name}_{'up' if sign > 0 else 'down'}_mhz = {value / 1e6:.6f}"
             for (name, sign), value in frequencies.items()]
    (folder / "lines.txt").write_text("\n".join(held) + "\n")
    (folder / "jitter.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brc.jitter",
                                     description="period jitter estimate of the ring from .noise, extracted core")
    parser.add_argument("--netlist", default=NETLIST, help="the extracted brc_core")
    parser.add_argument("--out", default="build/jitter")
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args(argv)
    try:
        figures = estimate(arguments.corner, arguments.out, arguments.jobs, arguments.netlist)
    except (JitterError, sim.SimError, measure.MeasureError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
