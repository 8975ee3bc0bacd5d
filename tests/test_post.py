import re
from pathlib import Path

import numpy as np
import pytest

from brc import benches, post, sim
from brc.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE = 50e-12


def write_wave(folder, columns):
    folder = CASES / folder
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    lines = [" " + "".join(f"{key:<22}" for key in names)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")
    return folder


def square(time, period, high, first):
    phase = np.mod(time - first, period)
    level = np.clip(np.minimum(phase, high - phase) / EDGE + 0.5, 0, 1)
    return np.where(time < first - EDGE, 0.0, level * VDD)


def figures(capsys):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out):
        found.setdefault(name, []).append(float(value))
    return found


def test_function_figures(capsys):
    time = np.arange(0, 115e-9, 5e-12)
    en = np.where(time > 5e-9, VDD, 0.0)
    clk = square(time, 5e-9, 2.0e-9, 6e-9)
    folder = write_wave("post_function", {"time": time, "v(clk)": clk, "v(en)": en,
                                          "i(vdd1)": np.full_like(time, -80e-6), "i(vib)": np.full_like(time, 10e-6)})
    post.function(folder, VDD)
    found = figures(capsys)
    assert found["freq_mhz"] == [pytest.approx(200, rel=1e-3)]
    assert found["duty_pct"] == [pytest.approx(40, abs=0.5)]
    assert found["idd_ua"] == [pytest.approx(90, rel=1e-3)]


def test_startup_each_code(capsys):
    time = np.arange(0, 125e-9, 5e-12)
    en = np.where(time > 5e-9, VDD, 0.0)
    slow = square(time, 5e-9, 2.5e-9, 6e-9) * (time > 24e-9)
    fast = square(time, 4e-9, 2e-9, 6e-9)
    folder = write_wave("post_startup", {"time": time, "v(clk0)": slow, "v(en0)": en, "v(clk15)": fast, "v(en15)": en})
    post.startup(folder, VDD)
    settle = figures(capsys)["settle_ns"]
    assert settle[0] == pytest.approx(21, abs=0.1)
    assert settle[1] == pytest.approx(1, abs=0.1)


def test_power_reference_counted_in_both_orders(capsys):
    time = np.arange(0, 115e-9, 5e-12)
    en = np.where(time > 5e-9, VDD, 0.0)
    clk = square(time, 5e-9, 2.5e-9, 6e-9)
    folder = write_wave("post_power", {"time": time, "v(clk0)": clk, "v(en0)": en, "v(clk15)": clk, "v(en15)": en,
                                       "i(vdd0)": np.full_like(time, -60e-6), "i(vib0)": np.full_like(time, 10e-6),
                                       "i(vdd15)": np.full_like(time, -95e-6), "i(vib15)": np.full_like(time, 10e-6)})
    post.power(folder, VDD)
    assert figures(capsys)["idd_ua"] == [pytest.approx(70, rel=1e-3), pytest.approx(105, rel=1e-3)]


def test_power_too_few_cycles():
    time = np.arange(0, 100e-9, 5e-12)
    en = np.where(time > 5e-9, VDD, 0.0)
    clk = square(time, 10e-9, 5e-9, 6e-9)
    current = np.full_like(time, -1e-6)
    folder = write_wave("post_power_short", {"time": time, "v(clk0)": clk, "v(en0)": en, "v(clk15)": clk, "v(en15)": en,
                                             "i(vdd0)": current, "i(vib0)": current, "i(vdd15)": current, "i(vib15)": current})
    with pytest.raises(MeasureError, match="whole cycles"):
        post.power(folder, VDD)


def test_lockup_reads_each_case(capsys):
    time = np.linspace(0, 1e-6, 2001)
    folder = write_wave("post_lockup", {"time": time, "v(clk_ramp)": np.zeros_like(time), "v(clk_lock)": np.full_like(time, 0.6),
                                        "v(clk_late)": np.full_like(time, 1.2),
                                        "i(vdd_ramp)": np.full_like(time, -20e-9), "i(vib_ramp)": np.zeros_like(time),
                                        "i(vdd_lock)": np.full_like(time, -50e-9), "i(vib_lock)": np.full_like(time, 10e-9),
                                        "i(vdd_late)": np.full_like(time, -3e-6), "i(vib_late)": np.zeros_like(time)})
    post.lockup(folder, VDD)
    found = figures(capsys)
    assert found["ipd_na"] == [pytest.approx(20, rel=1e-3), pytest.approx(60, rel=1e-3), pytest.approx(3000, rel=1e-3)]
    assert found["clk_pct"] == [pytest.approx(0, abs=1e-6), pytest.approx(50, rel=1e-6), pytest.approx(100, rel=1e-6)]


def bias_columns(dac, pin=0.4):
    """Columns of the bias bench for dac currents {(volts, code): amperes}, 10 uA into ibias at each."""
    columns = {"time": np.array([0.0, 1e-9, 2e-9])}
    for (volts, code), current in dac.items():
        key = f"{round(volts * 100)}_{code}"
        values = {f"v(ibias{key})": pin, f"i(vib{key})": -10e-6, f"@n.xb{key}.xcs.nsg13_lv_nmos[ids]": current,
                  f"i(vsp{key})": -current / 8, f"i(vsn{key})": current / 8,
                  f"@n.xib{key}.xm4.nsg13_lv_pmos[vsat]": 0.3, f"@n.xb{key}.xcas.nsg13_lv_nmos[vsat]": 0.05}
        values |= {f"@n.xb{key}.xu{leg}.nsg13_lv_nmos[vsat]": 0.02 + leg / 100 for leg in range(5)}
        columns |= {name: np.full(3, value) for name, value in values.items()}
    return columns


def bias_folder(name, dac, pin=0.4):
    columns = bias_columns(dac, pin)
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(columns)] + [" ".join(f"{columns[key][row]:.10e}" for key in columns) for row in range(3)]
    (folder / "bias.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_bias_figures(capsys):
    # code 0: 24 uA with 1% less at 1.08 V; code 15: 34 uA with 2% more at 1.32 V
    dac = {(1.08, 0): 23.76e-6, (1.2, 0): 24e-6, (1.32, 0): 24e-6,
           (1.08, 15): 34e-6, (1.2, 15): 34e-6, (1.32, 15): 34.68e-6}
    post.bias(bias_folder("post_bias", dac), 1.08)
    found = figures(capsys)
    assert found["ratio_move_pct"] == [pytest.approx(1.0, rel=1e-6), pytest.approx(2.0, rel=1e-6)]
    assert found["ratio"][1] == pytest.approx(2.4, rel=1e-6)
    assert found["pin_v"] == [pytest.approx(0.4)] * 6
    assert found["unit_margin_v"] == [pytest.approx(0.02), pytest.approx(0.02)]
    assert found["starve_p_move_pct"] == found["starve_n_move_pct"] == found["ratio_move_pct"]


def test_bias_missing_column_fails():
    dac = {(volts, code): 24e-6 for volts in (1.08, 1.2, 1.32) for code in (0, 15)}
    del dac[1.32, 15]
    with pytest.raises(MeasureError, match="no column"):
        post.bias(bias_folder("post_bias_missing", dac), 1.2)


def test_bias_missing_and_garbled_files_fail(capsys):
    missing = CASES / "post_bias_nofile"
    missing.mkdir(parents=True, exist_ok=True)
    (missing / "bias.txt").unlink(missing_ok=True)
    assert post.main(["bias", "--dir", str(missing), "--vdd", "1.2"]) == 1
    garbled = bias_folder("post_bias_garbled", {(1.2, 0): 24e-6})
    (garbled / "bias.txt").write_text((garbled / "bias.txt").read_text().replace("2.4", "x.4", 1))
    assert post.main(["bias", "--dir", str(garbled), "--vdd", "1.2"]) == 1
    assert "bias:" in capsys.readouterr().err


def test_bias_without_current_fails():
    dac = {(volts, code): 24e-6 for volts in (1.08, 1.2, 1.32) for code in (0, 15)}
    dac[1.2, 0] = 0.0
    with pytest.raises(MeasureError, match="no current at 1.2 V, code 0"):
        post.bias(bias_folder("post_bias_zero", dac), 1.2)


def test_missing_and_garbled_runs_fail(capsys):
    missing = CASES / "post_missing"
    missing.mkdir(parents=True, exist_ok=True)
    (missing / "wave.txt").unlink(missing_ok=True)
    assert post.main(["function", "--dir", str(missing), "--vdd", "1.2"]) == 1
    garbled = CASES / "post_garbled"
    garbled.mkdir(parents=True, exist_ok=True)
    (garbled / "wave.txt").write_text(" time v(clk) v(en)\n 0 0 oops\n 1e-9 1.2 1.2\n")
    assert post.main(["function", "--dir", str(garbled), "--vdd", "1.2"]) == 1
    assert "function:" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["power"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_benches_need_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["trim"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# bench helpers

@pytest.mark.parametrize("code", [0, 5, 10, 15])
def test_ties_encode_the_code(code):
    lines = sim.ties(code)
    value = sum(1 << bit for bit, line in enumerate(lines) if line.endswith("sg13g2_tiehi"))
    assert value == code


def test_ties_reject_a_code_out_of_range():
    with pytest.raises(sim.SimError):
        sim.ties(16)


@pytest.mark.parametrize("deck", ["function.sp", "powerdown.sp"])
def test_decks_use_the_default_code(deck):
    text = (ROOT / "benches" / deck).read_text()
    cells = dict(re.findall(r"(?m)^xt(\d) t\d vhub 0 (sg13g2_tie\w+)", text))
    assert sorted(cells) == ["0", "1", "2", "3"]
    assert sum(1 << int(bit) for bit, cell in cells.items() if cell == "sg13g2_tiehi") == sim.DEFAULT_CODE


def test_ramp_deck_starts_dead_with_en_high_or_late():
    setup = sim.Setup(Path("header.spice"), Path("cells.spice"), Path("x"), VDD, 27)
    rail = [(0.0, 0.0), (10e-9, VDD)]
    high = sim.deck(setup, code=2, supply=VDD, stop=110e-9, rail=rail, en_rise=None, dead=True, max_step=100e-12)
    late = sim.deck(setup, code=2, supply=VDD, stop=1.11e-6, rail=rail, en_rise=1.01e-6, dead=True)
    plain = sim.deck(setup, code=2, supply=VDD, stop=100e-9)

    assert "venb enb_in 0 pwl(0 0)" in high
    assert re.search(r"(?m)^tran 20p 1\.1e-07 0 100p uic$", high)
    assert f"venb enb_in 0 pwl(0 {VDD} 1.01e-06 {VDD} 1.0101e-06 0)" in late
    assert re.search(r"(?m)^tran 20p 1\.11e-06 uic$", late)
    assert re.search(r"(?m)^tran 20p 1e-07$", plain)
    assert f"vdd1 vdd 0 pwl(0 0 1e-08 {VDD})" in high


def test_unknown_process_fails():
    with pytest.raises(sim.SimError, match="nokit|no process"):
        sim.Setup.for_corner(CASES / "nokit", "nokit", 1.2, 27)


# trim search

RISING = [152e6 * 1.025 ** code for code in range(16)]
FALLING = [260e6 / 1.03 ** code for code in range(16)]


def search(monkeypatch, table):
    calls = []

    def fake(setup, code, supply, tag, temp=None, period=None):
        calls.append(code)
        return {"freq": table[code]}

    monkeypatch.setattr(benches, "frequency", fake)
    code, found = benches.nearest_code(None, 1.2)
    return code, found, calls


@pytest.mark.parametrize("table, expected", [(RISING, 11), (FALLING, 9)])
def test_nearest_code_in_both_senses(monkeypatch, table, expected):
    code, found, calls = search(monkeypatch, table)
    assert code == expected
    assert found[code] == table[code]
    assert len(calls) <= 6


def test_nearest_code_falling_from_above(monkeypatch):
    # code 0 at 260 MHz: a search that takes the law as rising stops there
    code, _, _ = search(monkeypatch, FALLING)
    assert FALLING[0] > 200e6
    assert code != 0


@pytest.mark.parametrize("table, expected", [
    ([210e6 + code * 1e6 for code in range(16)], 0),
    ([150e6 + code * 1e6 for code in range(16)], 15),
    ([240e6 - code * 2e6 for code in range(16)], 15),
    ([190e6 - code * 3e6 for code in range(16)], 0),
])
def test_nearest_code_at_either_end(monkeypatch, table, expected):
    code, _, calls = search(monkeypatch, table)
    assert code == expected
    assert sorted(calls) == [0, 15]


@pytest.mark.parametrize("table", [RISING, FALLING])
@pytest.mark.parametrize("shift", [0.82, 0.95, 1.0, 1.07, 1.18])
def test_nearest_code_simulation_count(monkeypatch, table, shift):
    shifted = [value * shift for value in table]
    code, found, calls = search(monkeypatch, shifted)
    assert code == min(range(16), key=lambda k: abs(shifted[k] - 200e6))
    assert len(calls) == len(set(calls)) <= 6
    assert sorted(found) == sorted(calls)


def test_nearest_code_not_monotonic(monkeypatch):
    # code 3 is nearer 200 MHz, but the search closes the pair 6 and 7 and never runs it
    table = [190e6 + code * 1.45e6 for code in range(16)]
    table[3] = 199.98e6
    code, found, _ = search(monkeypatch, table)
    assert code == 7
    assert 6 in found and 3 not in found


def test_nearest_code_linear_law_in_four_runs(monkeypatch):
    table = [180e6 + code * 2.9e6 for code in range(16)]
    code, found, calls = search(monkeypatch, table)
    assert code == 7
    assert sorted(calls) == [0, 6, 7, 15]


@pytest.mark.parametrize("bad", [float("nan"), None])
@pytest.mark.parametrize("where", [11, 12])
def test_nearest_code_without_a_frequency(monkeypatch, bad, where):
    # the search runs code 11, where the line through the ends crosses 200 MHz, and then its neighbour 12
    table = list(RISING)
    table[where] = bad
    with pytest.raises(MeasureError, match=f"code {where}"):
        search(monkeypatch, table)


# ramp figures and trim law

def ramp_data(with_n4=True):
    time = np.arange(0, 125e-9, 5e-12)
    ramp = np.clip((np.mod(time - 7e-9, 5e-9) / 5e-9 - 0.1) / 0.7, 0.0, 1.0)
    # n2 ramps up from 0.12 V and is reset to it, n4 ramps down from 1.2 V and stops 0.3 V short of vss
    columns = {"time": time, "v(clk)": square(time, 5e-9, 2.5e-9, 6e-9), "v(en)": np.where(time > 5e-9, VDD, 0.0),
               "v(xdut.xcore.xring.n2)": 0.12 + 0.9 * ramp}
    if with_n4:
        columns["v(xdut.xcore.n4)"] = VDD - 0.9 * ramp
    return columns


def test_ramp_figures_of_each_node():
    data = ramp_data()
    found = benches.ramp_figures(data, VDD, 5e-9)
    assert found[0] == (pytest.approx(15, abs=0.01), pytest.approx(10, abs=0.01))
    assert found[1] == (pytest.approx(25, abs=0.01), pytest.approx(0, abs=0.01))


def test_ramp_figures_without_a_node():
    with pytest.raises(MeasureError, match="xdut.xcore.n4"):
        benches.ramp_figures(ramp_data(with_n4=False), VDD, 5e-9)


def fake_trim(monkeypatch, table, periods=None):
    asked = []
    periods = [] if periods is None else periods

    def fake(setup, code, supply, tag, temp=None, period=None, ramps=False):
        asked.append((code, ramps))
        periods.append(period)
        figures = {"freq": table[code], "duty": 50.0, "swing": 99.0}
        if ramps:
            figures["ramps"] = [(12.0 + code, 3.0), (18.0, 1.0 + code)]
        return figures

    monkeypatch.setattr(benches, "frequency", fake)
    benches.trim(sim.Setup(None, None, None, VDD, 27))
    return asked


def test_trim_prints_ramps_and_sense(monkeypatch, capsys):
    table = list(RISING)
    table[6] = table[4]
    asked = fake_trim(monkeypatch, table)
    found = figures(capsys)
    assert [code for code, ramps in asked if ramps] == [0, 15]
    assert found["ramp_rail_pct"] == [12, 18, 27, 18]
    assert found["ramp_start_pct"] == [3, 1, 3, 16]
    assert found["sense_reversals"] == [1]


def test_trim_with_a_flat_law_fails(monkeypatch):
    with pytest.raises(MeasureError, match="same frequency"):
        fake_trim(monkeypatch, [200e6 + (code % 3) * 1e6 for code in range(15)] + [200e6])


def test_trim_expects_the_period_of_the_code_before(monkeypatch):
    periods = []
    fake_trim(monkeypatch, RISING, periods)
    assert periods[0] == benches.SLOWEST
    assert periods[1:] == pytest.approx([1 / value for value in RISING[:-1]])


# runs that end on ten settled cycles

def clock_wave(stop, period, supply=VDD):
    time = np.arange(0, stop, 5e-12)
    en = np.clip((time - sim.EN_RISE) / 100e-12, 0, 1) * supply
    clk = square(time, period, period / 2, sim.EN_RISE + 2e-9)
    return {"time": time, "v(clk)": clk, "v(en)": en}


def fake_runs(monkeypatch, period):
    stops = []

    def run(folder, text):
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
        stops.append(stop)
        return clock_wave(stop, period)

    monkeypatch.setattr(sim, "run", run)
    return stops


def test_settled_run_ends_after_ten_cycles_of_the_expected_period(monkeypatch):
    stops = fake_runs(monkeypatch, 5e-9)
    benches.settled(sim.Setup(None, None, Path("x"), VDD, 27), 2, VDD, "run", 5e-9)
    assert stops == pytest.approx([sim.EN_RISE + benches.WINDOW + 11 * 5e-9 * 1.03])
    # twice the period would leave the 95 ns run with six cycles, so a factor of 2 shows
    assert stops[0] < sim.EN_RISE + benches.WINDOW + 10 * 10e-9


def test_settled_run_slower_than_expected_runs_once_more(monkeypatch):
    stops = fake_runs(monkeypatch, 7e-9)
    data = benches.settled(sim.Setup(None, None, Path("x"), VDD, 27), 2, VDD, "run", 5e-9)
    assert len(stops) == 2
    assert stops[1] > stops[0]
    figures = sim.clock(data, VDD, benches.WINDOW)
    assert figures["freq"] == pytest.approx(1 / 7e-9, rel=1e-3)


def test_settled_run_that_stays_short_fails(monkeypatch):
    stops = []

    def run(folder, text):
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
        stops.append(stop)
        # the clock slows down after the first run, so the second run is short as well
        return clock_wave(stop, 7e-9 if len(stops) == 1 else 12e-9)

    monkeypatch.setattr(sim, "run", run)
    with pytest.raises(MeasureError, match="clk cycles"):
        benches.settled(sim.Setup(None, None, Path("x"), VDD, 27), 2, VDD, "run", 5e-9)
    assert len(stops) == 2


# rail-ramp bench

def ramp_run(worst_high, worst_low, settle_period=5e-9):
    """A fake sim.run for rampup: a parked ring with one node off its rail, then a clock from en."""
    def run(folder, text, output="wave.txt"):
        late = "enb_in 0 pwl(0 0)" not in text
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
        time = np.arange(0.0, stop, 20e-12)
        start = benches.RAMP + (benches.RAMP_WAIT if late else 0.0)
        phase = np.clip(time - start - 1e-9, 0.0, None) / settle_period
        clk = np.where((time > start + 1e-9) & (phase % 1 < 0.5), VDD, 0.0)
        data = {"time": time, "v(clk)": clk, "v(en)": np.where(time > start, VDD, 0.0)}
        for probe in benches.PARKED_HIGH:
            data[probe] = np.full_like(time, (0.5 if probe == worst_high else 0.99) * VDD)
        data[benches.PARKED_LOW[0]] = np.full_like(time, (0.3 if worst_low == benches.PARKED_LOW[0] else 0.01) * VDD)
        if worst_low == "v(clk)":
            data["v(clk)"] = np.where(time < start, 0.2 * VDD, clk)
        return data
    return run


@pytest.mark.parametrize("worst_high", benches.PARKED_HIGH)
@pytest.mark.parametrize("worst_low", benches.PARKED_LOW)
def test_rampup_picks_the_worst_park_level(monkeypatch, capsys, worst_high, worst_low):
    monkeypatch.setattr(sim, "run", ramp_run(worst_high, worst_low))
    benches.rampup(sim.Setup(None, None, Path("x"), VDD, 27))
    found = figures(capsys)
    assert found["park_high_pct"] == [pytest.approx(50.0)] * 2
    assert found["park_low_pct"] == [pytest.approx(30.0 if worst_low == benches.PARKED_LOW[0] else 20.0)] * 2
    assert found["late_settle_ns"] == [pytest.approx(1.0, abs=0.05)] * 2
    assert found["high_settle_ns"] == [pytest.approx(1.0, abs=0.05)] * 2


def test_rampup_prints_the_run_length_for_a_dead_clock(monkeypatch, capsys):
    def dead(folder, text, output="wave.txt"):
        data = ramp_run("v(xdut.n1)", "v(clk)")(folder, text, output)
        data["v(clk)"] = np.zeros_like(data["time"])
        return data
    monkeypatch.setattr(sim, "run", dead)
    benches.rampup(sim.Setup(None, None, Path("x"), VDD, 27))
    found = figures(capsys)
    assert found["high_settle_ns"] == [pytest.approx(benches.RAMP_RUN * 1e9, abs=0.1)] * 2
    assert found["late_settle_ns"] == [pytest.approx(benches.RAMP_RUN * 1e9, abs=0.1)] * 2
