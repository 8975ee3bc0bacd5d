import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brc import jitter, sim
from brc.jitter import JitterError

CASES = Path(__file__).parent / "cases" / "jitter"
VDD = 1.2
DEVICE = "onoise_n.xdut.xcore.xring.xp2s.nsg13_lv_pmos"
BIAS_DEVICE = "onoise_n.xdut.xcore.xbias.xpd.nsg13_lv_pmos"
BENCH_DEVICE = "onoise_n.xib.xm1.nsg13_lv_pmos"


def near(value, rel=1e-9):
    # the default absolute margin of pytest.approx, 1e-12, would swallow every figure here
    return pytest.approx(value, rel=rel, abs=0)


def raw_text(names, rows):
    lines = ["Title: * noise case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def write_case(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


def device_rows(frequency, ring, bias, bench):
    total = np.sqrt(ring ** 2 + bias ** 2 + bench ** 2)
    # every device also has generator vectors, which must not be counted twice
    return [[f, t, r, r, b, b, c] for f, t, r, b, c in zip(frequency, total, ring, bias, bench)]


DEVICE_NAMES = ["frequency", "onoise_spectrum", DEVICE, DEVICE + "_idid", BIAS_DEVICE, BIAS_DEVICE + "_flicker",
                BENCH_DEVICE]

# a small extracted core: ring nodes labelled except n2 (net_9), fingers, a continuation line
EXTRACTED = """* brc_core, extracted
.subckt brc_core vdd vss en ibias trim0 trim1 trim2 trim3 n1
XEN.XNQ enq qb vss vss sg13_lv_nmos w=5e-07 l=1.3e-07 ng=1 pre_layout=0
XBIAS.XPD_0 net_3 vbp vdd vdd sg13_lv_pmos w=1e-06 l=1e-06 ng=1 pre_layout=0
XBIAS.XRC net_4 vref vss rhigh w=5e-07 l=5.1e-06
XRING.XS1.XMP5 n1 n5 vdd vdd sg13_lv_pmos w=1e-06 l=4e-07 ng=1 pre_layout=0
XRING.XS1.XMN5 n1 n5 net_7 vss sg13_lv_nmos w=5.5e-07 l=4e-07 ng=1 pre_layout=0
XRING.XS1.XMNE net_7 enq vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 pre_layout=0
XRING.XP2S_0 net_10 vbp vdd vdd sg13_lv_pmos w=1e-06 l=1e-06 ng=1 pre_layout=0
XRING.XP2S_1 vdd vbp net_10 vdd sg13_lv_pmos w=1e-06 l=1e-06 ng=1 pre_layout=0
XRING.XP2W net_9 n1 net_10 vdd sg13_lv_pmos w=6e-07 l=1.3e-07 ng=1 pre_layout=0
XRING.XN2W net_9 n1 net_11 vss sg13_lv_nmos w=3e-07 l=1.3e-07 ng=1 pre_layout=0
XRING.XN2S_0 net_11 vbn vss vss sg13_lv_nmos w=1e-06 l=2e-06 ng=1 pre_layout=0
XRING.XP3S_0 net_12 vbp vdd vdd sg13_lv_pmos w=1e-06 l=1e-06 ng=1 pre_layout=0
XRING.XP3W n3 net_9 net_12 vdd sg13_lv_pmos w=1.36e-06
+ l=5e-07 ng=1 pre_layout=0
XRING.XN3W_0 n3 net_9 net_13 vss sg13_lv_nmos w=5.4e-07 l=5e-07 ng=1 pre_layout=0
XRING.XN3W_1 net_13 net_9 n3 vss sg13_lv_nmos w=5.4e-07 l=5e-07 ng=1 pre_layout=0
XRING.XN3S_0 net_13 vbn vss vss sg13_lv_nmos w=1e-06 l=2e-06 ng=1 pre_layout=0
XRING.XP4S_0 net_14 vbp vdd vdd sg13_lv_pmos w=1e-06 l=1e-06 ng=1 pre_layout=0
XRING.XP4W n4 n3 net_14 vdd sg13_lv_pmos w=6e-07 l=1.3e-07 ng=1 pre_layout=0
XRING.XN4W n4 n3 net_15 vss sg13_lv_nmos w=3e-07 l=1.3e-07 ng=1 pre_layout=0
XRING.XN4S_0 net_15 vbn vss vss sg13_lv_nmos w=1e-06 l=2e-06 ng=1 pre_layout=0
XRING.XC4 n4 vss cap_cmim w=1.15e-06 l=1.15e-06 m=1
XRING.XP5 vdd n4 n5 vdd sg13_lv_pmos w=1.25e-06 l=4e-07 ng=1 pre_layout=0
XRING.XN5 n5 n4 vss vss sg13_lv_nmos w=5e-07 l=4e-07 ng=1 pre_layout=0
Cext_1 n1 vss 1.5f
Cext_2 net_9 n3 0.25f
Cext_3 vss vdd 10.2f
.ends brc_core
"""
ELEMENTS = 26
CORE_NETS = ["vdd", "0", "en", "ibias", "t0", "t1", "t2", "t3", "xdut.n1"]
NODES = {"n1": "xdut.n1", "n2": "xdut.xcore.net_9", "n3": "xdut.xcore.n3", "n4": "xdut.xcore.n4",
         "n5": "xdut.xcore.n5", "vbp": "xdut.xcore.vbp", "vbn": "xdut.xcore.vbn"}


# edge arithmetic

def test_edge_sigma_known_answer():
    # 4e-24 A^2/Hz for 500 ps at 10 uA: 4e-24 * 5e-10 / (2 * 1e-10) = 1e-23 s^2
    assert jitter.edge_sigma(4e-24, 10e-6, 500e-12) == near(math.sqrt(1e-23), rel=1e-12)


def test_edge_sigma_follows_the_current():
    sigma = jitter.edge_sigma(4e-24, 10e-6, 500e-12)
    doubled = jitter.edge_sigma(4e-24, 20e-6, 500e-12)
    assert doubled == near(sigma / 2, rel=1e-12)
    assert doubled != near(sigma, rel=0.1)


def test_edge_sigma_follows_density_and_window():
    sigma = jitter.edge_sigma(4e-24, 10e-6, 500e-12)
    assert jitter.edge_sigma(16e-24, 10e-6, 500e-12) == near(2 * sigma, rel=1e-12)
    assert jitter.edge_sigma(4e-24, 10e-6, 2e-9) == near(2 * sigma, rel=1e-12)


@pytest.mark.parametrize("density, current, window", [(0, 1e-5, 1e-9), (1e-24, 0, 1e-9), (1e-24, 1e-5, -1e-9),
                                                      (float("nan"), 1e-5, 1e-9), (1e-24, float("inf"), 1e-9)])
def test_edge_sigma_refuses_bad_inputs(density, current, window):
    with pytest.raises(JitterError):
        jitter.edge_sigma(density, current, window)


def test_edges_add_in_power_in_either_order():
    sigmas = [3e-13, 4e-13, 12e-13]
    assert jitter.period_sigma(sigmas) == near(13e-13, rel=1e-12)
    assert jitter.period_sigma(reversed(sigmas)) == jitter.period_sigma(sigmas)
    assert jitter.period_sigma([12e-13, 3e-13, 4e-13]) == jitter.period_sigma(sigmas)


@pytest.mark.parametrize("sigmas", [[], [1e-12, float("nan")], [1e-12, -1e-12]])
def test_edges_refuse_bad_lists(sigmas):
    with pytest.raises(JitterError):
        jitter.period_sigma(sigmas)


def test_accumulated_white():
    assert jitter.accumulated_sigma(5e-12, 1000) == near(5e-12 * math.sqrt(1000), rel=1e-12)
    with pytest.raises(JitterError):
        jitter.accumulated_sigma(5e-12, 0)


# white and flicker

def test_white_fit_recovers_floor_and_corner():
    frequency = np.geomspace(100, 1e10, 81)
    power = 2e-24 * (1 + 3e6 / frequency)
    white, corner = jitter.white_fit(frequency, power, 1e3, 200e6)
    assert white == near(2e-24, rel=1e-6)
    assert corner == near(3e6, rel=1e-6)


def test_white_fit_ignores_points_outside_the_band():
    frequency = np.geomspace(100, 1e10, 81)
    power = 2e-24 * (1 + 3e6 / frequency) * np.where(frequency > 1e9, 100.0, 1.0)
    white, _ = jitter.white_fit(frequency, power, 1e3, 200e6)
    assert white == near(2e-24, rel=1e-6)


def test_white_fit_refuses_pure_flicker_and_other_shapes():
    frequency = np.geomspace(100, 1e10, 81)
    with pytest.raises(JitterError):
        jitter.white_fit(frequency, 1e-15 / frequency, 1e3, 200e6)
    resonance = 1e-24 * (1 + 10 * np.exp(-np.log(frequency / 1e6) ** 2))
    with pytest.raises(JitterError):
        jitter.white_fit(frequency, resonance, 1e3, 200e6)
    with pytest.raises(JitterError):
        jitter.white_fit(frequency, np.full_like(frequency, 1e-24), 1e11, 1e12)


def test_white_part_removes_flicker():
    frequency = np.array([1e3, 1e6, 1e9])
    filtered = 500 * (1 + 1e6 / frequency) / (1 + (frequency / 3e7) ** 2)
    assert jitter.white_part(frequency, filtered, 1e6) == near(500 / (1 + (frequency / 3e7) ** 2))


# frequency noise

def test_wander_of_white_frequency_noise():
    frequency = np.geomspace(100, 1e10, 81)
    value = jitter.wander(frequency, np.full_like(frequency, 100.0), 200e6, 1e3)
    assert value == near(math.sqrt(100 * (100e6 - 1e3)) / 200e6, rel=1e-6)


@pytest.mark.parametrize("cycles", [1, 1000])
def test_white_frequency_noise_accumulates_as_a_random_walk(cycles):
    frequency = np.geomspace(100, 1e11, 91)
    f0 = 200e6
    span = cycles / f0
    value = jitter.wander_period_sigma(frequency, np.full_like(frequency, 100.0), f0, 1e3, cycles)
    # the band starts at 1 kHz, which leaves out 1e3 * span^2 of the span / 2
    assert value == near(math.sqrt(100 * (span / 2 - 1e3 * span ** 2)) / f0, rel=1e-3)


def test_slow_frequency_noise_moves_the_period_by_its_rms():
    frequency = np.geomspace(100, 1e10, 81)
    f0 = 200e6
    power = np.where(frequency < 1e6, 100.0, 1e-12)
    rms = jitter.wander(frequency, power, f0, 1e3)
    assert jitter.wander_period_sigma(frequency, power, f0, 1e3) == near(rms / f0, rel=0.1)


def test_wander_band_outside_the_sweep():
    frequency = np.geomspace(1e4, 1e10, 61)
    with pytest.raises(JitterError):
        jitter.wander(frequency, np.ones_like(frequency), 200e6, 1e3)


# ngspice output

def test_raw_file_read():
    frequency = np.array([1e3, 1e6, 1e9])
    rows = device_rows(frequency, np.array([3e-12, 2e-12, 1e-12]), np.array([2e-12, 1e-12, 1e-14]),
                       np.array([1e-12, 1e-12, 1e-15]))
    names, table = jitter.read_raw(write_case("good.raw", raw_text(DEVICE_NAMES, rows)))
    assert names == DEVICE_NAMES
    assert table.shape == (3, 7)
    assert table[1, 2] == near(2e-12)


def test_noise_groups_count_each_device_once():
    frequency = np.array([1e3, 1e6, 1e9])
    ring, bias, bench = np.array([3e-12, 2e-12, 1e-12]), np.array([2e-12, 1e-12, 1e-14]), np.array([1e-12] * 3)
    names, table = jitter.read_raw(write_case("groups.raw", raw_text(DEVICE_NAMES, device_rows(
        frequency, ring, bias, bench))))
    found, groups = jitter.noise_groups(names, table)
    assert found == near(frequency)
    assert groups["block"] == near(ring ** 2, rel=1e-9)
    assert groups["bias"] == near(bias ** 2, rel=1e-9)
    assert groups["bench"] == near(bench ** 2, rel=1e-9)


def test_noise_groups_must_add_up():
    frequency = np.array([1e3, 1e6, 1e9])
    rows = device_rows(frequency, np.array([3e-12, 2e-12, 1e-12]), np.array([2e-12, 1e-12, 1e-14]),
                       np.array([1e-12] * 3))
    rows[1][1] *= 2
    names, table = jitter.read_raw(write_case("unbalanced.raw", raw_text(DEVICE_NAMES, rows)))
    with pytest.raises(JitterError, match="add up"):
        jitter.noise_groups(names, table)


def garbled_cases():
    good = raw_text(DEVICE_NAMES, device_rows(np.array([1e3, 1e6]), np.array([1e-12, 1e-12]),
                                              np.array([1e-12, 1e-12]), np.array([1e-12, 1e-12])))
    lines = good.splitlines()
    return {"truncated.raw": "\n".join(lines[:-3]) + "\n",
            "empty.raw": "",
            "no_values.raw": good.replace("Values:", "Valves:"),
            "word.raw": good.replace(lines[-1], "\tnoise"),
            "nan.raw": good.replace(lines[-1], "\tnan"),
            "count.raw": good.replace("No. Points: 2", "No. Points: 3"),
            "complex.raw": good.replace("Flags: real", "Flags: complex"),
            "renumbered.raw": good.replace("\t3\t", "\t4\t", 1)}


@pytest.mark.parametrize("name", sorted(garbled_cases()))
def test_garbled_raw_fails(name):
    with pytest.raises(JitterError):
        jitter.read_raw(write_case(name, garbled_cases()[name]))


def test_missing_raw_fails():
    with pytest.raises(JitterError, match="no such file"):
        jitter.read_raw(CASES / "absent.raw")


def test_printed_values():
    path = write_case("op.txt", "i(vholdn2) = 7.4460020265e-06\nv(xdut.xcore.vbp) = 5.6e-01\n")
    values = jitter.read_printed(path, ["i(vholdn2)", "v(xdut.xcore.vbp)"])
    assert values == {"i(vholdn2)": near(7.446002e-6, 1e-6), "v(xdut.xcore.vbp)": near(0.56)}


@pytest.mark.parametrize("text", ["", "i(vholdn3) = 1e-6\n", "i(vholdn2) = garbage\n", "i(vholdn2) = nan\n"])
def test_printed_values_garbled(text):
    with pytest.raises(JitterError):
        jitter.read_printed(write_case("op_bad.txt", text), ["i(vholdn2)"])


def extracted_core(name="brc_core.spice", text=EXTRACTED):
    return jitter.extracted_core(write_case(name, text))


def edge(node="n2", direction="rise"):
    levels = {name: 0.0 for name in jitter.RING}
    levels[node] = VDD / 2
    return jitter.Edge("s2", node, direction, 5e8, 0.0, 1e-9, 1e-9, levels, 5)


def fake_run(files, decks=None):
    def run(folder, text, outputs):
        if decks is not None:
            decks.append(text)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        for name, content in files.items():
            (folder / name).write_text(content)
        return folder
    return run


def test_frozen_edge_without_output_fails(monkeypatch):
    setup = jitter.sim.Setup.for_corner(CASES / "models", "tt", VDD, 27)
    monkeypatch.setattr(jitter, "_spice", fake_run({}))
    with pytest.raises(JitterError, match="no such file"):
        jitter.frozen_edge(setup, extracted_core(), CASES / "edge_silent", VDD, edge())


def test_frozen_edge_with_garbled_output_fails(monkeypatch):
    setup = jitter.sim.Setup.for_corner(CASES / "models", "tt", VDD, 27)
    files = {"op.txt": "i(vholdn2) = 7e-06\n", "noise.raw": garbled_cases()["truncated.raw"]}
    monkeypatch.setattr(jitter, "_spice", fake_run(files))
    with pytest.raises(JitterError, match="values"):
        jitter.frozen_edge(setup, extracted_core(), CASES / "edge_garbled", VDD, edge())


def test_frozen_edge_reads_current_and_noise(monkeypatch):
    setup = jitter.sim.Setup.for_corner(CASES / "models", "tt", VDD, 27)
    frequency = np.array([1e3, 1e6, 1e9])
    ring = np.array([3e-12, 2e-12, 1e-12])
    files = {"op.txt": "i(vholdn2) = 7e-06\n",
             "noise.raw": raw_text(DEVICE_NAMES, device_rows(frequency, ring, ring / 2, ring / 4))}
    decks = []
    monkeypatch.setattr(jitter, "_spice", fake_run(files, decks))
    current, (found, groups) = jitter.frozen_edge(setup, extracted_core(), CASES / "edge_good", VDD, edge())
    assert current == near(7e-6)
    assert found == near(frequency)
    assert groups["block"] == near(ring ** 2, 1e-6)
    lines = decks[0].splitlines()
    assert "venb enb_in 0 0" in lines
    assert "vholdn1 xdut.n1 0 0.000000" in lines
    assert "vholdn2 xdut.xcore.net_9 0 0.600000" in lines
    assert "vholdn5 xdut.xcore.n5 0 0.000000" in lines
    assert "hsense sense 0 vholdn2 1" in lines
    # the core is flattened into the deck, not placed as brc_top
    assert "xdut.xcore.xring.xp3w xdut.xcore.n3 xdut.xcore.net_9 xdut.xcore.net_12 vdd sg13_lv_pmos " \
           "w=1.36e-06 l=5e-07 ng=1 pre_layout=0" in lines
    assert "xdut.xbuf vdd 0 xdut.n1 clk brc_buffer" in lines
    assert not [line for line in lines if line.startswith("xdut ")]


@pytest.mark.parametrize("log, code", [("Note: Transient op started\n", 0), ("", 1),
                                       ("doAnalyses: Too many iterations without convergence\n", 0)])
def test_failed_operating_point_fails(monkeypatch, log, code):
    monkeypatch.setattr(sim.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, code, log, ""))
    with pytest.raises(JitterError, match="ngspice failed"):
        jitter._spice(CASES / "failed_run", "* deck\n.end\n", ("noise.raw",))


# edges from a waveform

def ring_waves(period, corners, step=1e-12, cycles=12):
    """Five waves, each a tenth of a period behind the last and every other one inverted, whose rising half
    follows corners, a list of (time, fraction of vdd), and whose falling half mirrors it."""
    time = np.arange(0, cycles * period, step)
    moments, fractions = zip(*corners)
    waves = {}
    for index, name in enumerate(jitter.RING):
        phase = np.mod(time - index * period / 10 - (index % 2) * period / 2, period)
        rising = np.interp(phase, moments, fractions)
        falling = np.interp(phase - period / 2, moments, fractions, left=0)
        waves[f"v({NODES[name]})"] = VDD * (rising - falling)
    return {"time": time, **waves}


def test_edges_from_trapezoids():
    ramp = 400e-12
    edges = jitter.find_edges(ring_waves(4e-9, [(0, 0), (ramp, 1)]), VDD, 10e-9, NODES)
    assert [item.name for item in edges][:3] == ["s1_n1_rise", "s1_n1_fall", "s2_n2_rise"]
    assert len(edges) == 10
    for item in edges:
        sign = 1 if item.direction == "rise" else -1
        assert item.slew == near(sign * VDD / ramp, 1e-3)
        # departure at 5% of vdd, crossing at half: 45% of the ramp, shorter than the 50% of the slew
        assert item.departure == near(0.45 * ramp, 1e-2)
        assert item.window == near(0.45 * ramp, 1e-2)
        assert item.start == pytest.approx(0 if sign > 0 else VDD, abs=1e-6)
        assert item.levels[item.node] == pytest.approx(VDD / 2, abs=1e-3)
        assert item.count >= jitter.MIN_EDGES


def test_edges_from_a_slow_start():
    # a quarter of the swing in 1 ns, then the rest in 100 ps: the slew at vdd/2 gives the shorter window
    edges = jitter.find_edges(ring_waves(4e-9, [(0, 0), (1e-9, 0.25), (1.1e-9, 1)]), VDD, 10e-9, NODES)
    for item in edges:
        assert abs(item.slew) == near(0.75 * VDD / 100e-12, 1e-3)
        assert item.departure == near(1e-9 - 0.2e-9 + 100e-12 / 3, 1e-2)
        assert item.window == near(VDD / 2 / (0.75 * VDD / 100e-12), 1e-2)


def test_edges_refuse_a_stopped_ring():
    data = ring_waves(4e-9, [(0, 0), (400e-12, 1)])
    data[f"v({NODES['n3']})"] = np.full_like(data["time"], VDD)
    with pytest.raises(JitterError, match="n3"):
        jitter.find_edges(data, VDD, 10e-9, NODES)


# the extracted core

def test_flatten_maps_the_ports_and_keeps_internal_nets():
    lines, nets = jitter.flatten(EXTRACTED, "brc_core", CORE_NETS, "xdut.xcore.")
    assert len(lines) == ELEMENTS
    assert "xdut.xcore.xring.xp2w xdut.xcore.net_9 xdut.n1 xdut.xcore.net_10 vdd sg13_lv_pmos " \
           "w=6e-07 l=1.3e-07 ng=1 pre_layout=0" in lines
    assert "xdut.xcore.xbias.xrc xdut.xcore.net_4 xdut.xcore.vref 0 rhigh w=5e-07 l=5.1e-06" in lines
    assert "c.xdut.xcore.cext_2 xdut.xcore.net_9 xdut.xcore.n3 0.25f" in lines
    assert "c.xdut.xcore.cext_3 0 vdd 10.2f" in lines
    assert nets["net_9"] == "xdut.xcore.net_9"
    assert nets["trim2"] == "t2"
    assert nets["vss"] == "0"
    # a port never turns into an internal net of its own
    tokens = {token for line in lines for token in line.split()}
    assert not tokens & {f"xdut.xcore.{port}" for port in ("vdd", "vss", "en", "ibias", "trim0", "n1")}


def test_flatten_joins_continuation_lines():
    lines, _ = jitter.flatten(EXTRACTED, "brc_core", CORE_NETS, "xdut.xcore.")
    wide = [line for line in lines if line.startswith("xdut.xcore.xring.xp3w ")]
    assert wide == ["xdut.xcore.xring.xp3w xdut.xcore.n3 xdut.xcore.net_9 xdut.xcore.net_12 vdd sg13_lv_pmos "
                    "w=1.36e-06 l=5e-07 ng=1 pre_layout=0"]


def test_flatten_without_ends_fails():
    with pytest.raises(JitterError, match="no .ends"):
        jitter.flatten(EXTRACTED.replace(".ends brc_core\n", ""), "brc_core", CORE_NETS, "xdut.xcore.")


@pytest.mark.parametrize("nets", [CORE_NETS[:-1], CORE_NETS + ["spare"]])
def test_flatten_with_the_wrong_port_count_fails(nets):
    with pytest.raises(JitterError, match=f"9 ports, the deck gives it {len(nets)} nets"):
        jitter.flatten(EXTRACTED, "brc_core", nets, "xdut.xcore.")


@pytest.mark.parametrize("text", ["", EXTRACTED + EXTRACTED, EXTRACTED.replace("brc_core", "other_core")])
def test_flatten_needs_exactly_one_definition(text):
    with pytest.raises(JitterError, match="definitions of subcircuit brc_core"):
        jitter.flatten(text, "brc_core", CORE_NETS, "xdut.xcore.")


@pytest.mark.parametrize("line", [".include other.spice", "VX vdd vss 1", ".subckt inner a b"])
def test_flatten_refuses_what_it_cannot_place(line):
    text = EXTRACTED.replace("Cext_1 ", f"{line}\nCext_1 ")
    with pytest.raises(JitterError):
        jitter.flatten(text, "brc_core", CORE_NETS, "xdut.xcore.")


def test_extracted_core_inside_brc_top():
    core = extracted_core()
    assert core.nodes == NODES
    assert core.netlist == (CASES / "brc_core.spice").resolve()
    assert len([line for line in core.dut if line.startswith(("xdut.xcore.", "c.xdut.xcore."))]) == ELEMENTS
    assert "xdut.xbuf vdd 0 xdut.n1 clk brc_buffer" in core.dut
    assert "c.xdut.cwclk clk 0 5f" in core.dut
    assert len(core.dut) == ELEMENTS + 2


def test_missing_extracted_core_fails():
    with pytest.raises(JitterError, match="no such file"):
        jitter.extracted_core(CASES / "absent.spice")


def _without_n2_devices(text):
    return "\n".join(line for line in text.splitlines()
                     if not line.startswith("XRING.XP3W") and not line.startswith("+")) + "\n"


@pytest.mark.parametrize("name, damage, message", [
    ("no_ends", lambda text: text.replace(".ends brc_core\n", ""), "no_ends.spice: subcircuit brc_core has no .ends"),
    ("no_n2", _without_n2_devices, "no ring node n2 .no device xring.xp3w"),
    ("split_n2", lambda text: text.replace("XRING.XN3W_1 net_13 net_9 n3", "XRING.XN3W_1 net_13 net_8 n3"),
     "no ring node n2 .the gates .* on 2 nets"),
    ("split_vbn", lambda text: text.replace("XRING.XN2S_0 net_11 vbn", "XRING.XN2S_0 net_11 vss"), "no ring node vbn"),
    ("swapped", lambda text: text.replace(".subckt brc_core vdd vss en", ".subckt brc_core vss vdd en"),
     "the schematic has vdd vss en"),
])
def test_damaged_extracted_core_fails(name, damage, message):
    with pytest.raises(JitterError, match=message):
        extracted_core(f"{name}.spice", damage(EXTRACTED))


def test_cells_file_holds_the_extracted_core():
    core = extracted_core()
    setup = jitter.extracted_setup(CASES / "models_extracted", "tt", core)
    includes = setup.netlist.read_text().splitlines()
    assert includes[0] == f".include {core.netlist}"
    assert includes[1] == f".include {jitter.sim.ROOT / 'cells/brc_buffer.sp'}"
    assert not [line for line in includes if line.endswith("cells/brc_core.sp")]
    assert setup.supply == VDD


def test_transient_places_brc_top_and_probes_the_extracted_nodes(monkeypatch):
    core = extracted_core()
    setup = jitter.extracted_setup(CASES / "models_extracted", "tt", core)
    decks = []
    monkeypatch.setattr(jitter.sim, "run", lambda folder, text: decks.append(text) or {})
    jitter.transient(setup, core, CASES / "transient", VDD)
    lines = decks[0].splitlines()
    assert jitter.sim.TOP in lines
    assert f".include {setup.netlist}" in lines
    assert "save v(clk) v(en) " + " ".join(f"v({NODES[name]})" for name in (*jitter.RING, *jitter.LINES)) in lines


def test_command_without_the_extracted_core_fails(capsys):
    assert jitter.main(["--netlist", str(CASES / "absent.spice"), "--out", str(CASES / "out")]) == 1
    assert "absent.spice: no such file" in capsys.readouterr().err


def test_nudged_deck_holds_the_flattened_bias_lines(monkeypatch):
    core = extracted_core()
    setup = jitter.extracted_setup(CASES / "models_extracted", "tt", core)
    decks = []

    def run(folder, text):
        decks.append(text)
        raise jitter.sim.SimError("stopped here")

    monkeypatch.setattr(jitter.sim, "run", run)
    with pytest.raises(JitterError, match="stopped here"):
        jitter.nudged_frequency(setup, core, CASES / "nudge", VDD, {"vbp": 0.565, "vbn": 0.44}, 125e-9)
    lines = decks[0].splitlines()
    assert "vholdvbp xdut.xcore.vbp 0 0.565000" in lines
    assert "vholdvbn xdut.xcore.vbn 0 0.440000" in lines
    assert "tran 20p 1.25e-07" in lines
    assert "xdut.xcore.xring.xp2s_1 vdd xdut.xcore.vbp xdut.xcore.net_10 vdd sg13_lv_pmos " \
           "w=1e-06 l=1e-06 ng=1 pre_layout=0" in lines
    assert not [line for line in lines if line.startswith("xdut ")]
