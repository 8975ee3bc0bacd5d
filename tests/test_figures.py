import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from brc import figures
from brc.figures import FigureError
from tests.casefiles import value_log, writer

CASES = Path(__file__).parent / "cases" / "figures"
VDD = 1.2
EDGE = 0.2e-9
TRIM_MHZ = [161.3 + 3.1 * code for code in range(16)]
SUPPLY_MHZ = {1.08: 190.0, 1.14: 195.0, 1.26: 204.0, 1.32: 206.0}


write = writer(CASES)


def log(pairs):
    return value_log(pairs, ".6g")


def trim_pairs(frequencies, nearest, error):
    pairs = []
    for value in frequencies:
        pairs += [("freq_mhz", value), ("duty_pct", 47.5), ("swing_pct", 104.7)]
    pairs += [("nearest_code", nearest), ("error_pct", error), ("code0_mhz", frequencies[0]),
              ("code13_mhz", frequencies[13 % len(frequencies)])]
    return pairs + [("step_pct", 1.5)] * (len(frequencies) - 1)


def supply_pairs(code=12, nominal=200.0, settled=SUPPLY_MHZ):
    pairs = [("code", code), ("nominal_mhz", nominal)]
    for value in settled.values():
        pairs += [("freq_mhz", value), ("deviation_pct", abs(value / nominal - 1) * 100)]
    return pairs + [("excess_pct", 0.8)] * 8


def write_wave(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.5e}" for value in row) for row in table]
    return write(path, "\n".join(lines) + "\n")


def square(time, period, first, vdd=VDD):
    phase = np.mod(time - first, period)
    level = np.clip(np.minimum(phase, period / 2 - phase) / EDGE + 0.5, 0, 1)
    return np.where(time < first - EDGE, 0.0, level * vdd)


def startup_wave(path, vdd):
    time = np.arange(0, 70e-9, 0.25e-9)
    en = np.where(time > 5e-9, vdd, 0.0)
    clk = square(time, 5e-9, 8e-9, vdd)
    settle = 1 - np.exp(-np.maximum(time - 5e-9, 0) / 5e-9)
    write_wave(path, {"time": time, "v(clk0)": clk, "v(en0)": en, "v(clk15)": clk, "v(en15)": en,
                      "v(ibias0)": 0.45 * settle, "v(xd0.xcore.vbp)": 0.3 + 0.3 * settle,
                      "v(xd0.xcore.vbn)": 0.8 - 0.4 * settle})


def droop_wave(path):
    time = np.arange(0, 170e-9, 0.25e-9)
    rail = np.interp(time, [0, 80e-9, 83e-9, 130e-9, 133e-9], [VDD, VDD, 1.08, 1.08, 1.32])
    en = np.where(time > 5e-9, rail, 0.0)
    write_wave(path, {"time": time, "v(clk)": square(time, 5e-9, 6e-9), "v(en)": en, "v(vdd)": rail})


VALUES = """row,where,value,unit,netlist
trim_error,tt,0.5,%,layout
trim_error,ss_hot,11,%,layout
trim_error_mismatch,tt sample 1,0.4,%,layout
trim_error_mismatch,tt sample 2,0.6,%,layout
droop,tt,1.3,%,layout
droop,tt,1.1,%,layout
droop,ss_hot,2.2,%,layout
droop,ss_hot,0.5,%,layout
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the trim code nearest 200 MHz | at most 2 | 11 | % | ss_hot | 0.5 | 11 | missed |
| best trim code from 200 MHz, each mismatch sample | at most 2 | 0.6 | % | tt sample 2 | 0.4 | 0.6 | met |
| model frequency against the transistors | at most 2 |  | % |  |  |  | not measured |
| rail steps while the clock runs | at most 1 | 2.2 | % | ss_hot | 0.5 | 2.2 | missed |
"""


MODEL_CARD = (".model brc_osc_fit brc_osc fn=188512981 a1=0.3788 a2=-0.70102 cn=15 share=0.6501 m=1.0891 "
              "in0=9.8885e-06 rib=78957.2 ceff=3.8208e-13\n")
MODEL_PAIRS = [("code", 15), *(("transistor_mhz", value) for value in (175.3, 183.1, 188.5, 192.6, 196.1)),
               ("fn_mhz", 188.51), ("ibias_sensitivity", 0.708), ("model_mhz", 182.95), ("error_pct", 0.091),
               ("model_mhz", 192.82), ("error_pct", 0.095), ("nominal_mhz", 188.51), ("ripple_pct", 0.9018)]


def make_run(name="run"):
    """A made-up signoff run at tt and ss_hot, with a trim sample that the figures leave out."""
    run = CASES / name
    shutil.rmtree(run, ignore_errors=True)
    spec = Path(name) / "spec"
    write(spec / "values.csv", VALUES)
    write(spec / "table.md", TABLE)
    for corner, vdd, shift in (("tt", 1.2, 0.0), ("ss_hot", 1.08, -30.0)):
        trim = [value + shift for value in TRIM_MHZ]
        write(spec / "trim" / corner / "command.log", log(trim_pairs(trim, 12 if shift == 0 else 15, 0.5)))
        write(spec / "supply" / corner / "command.log", log(supply_pairs(12 if shift == 0 else 15)))
        droop_wave(spec / "supply" / corner / "droop" / "wave.txt")
        startup_wave(spec / "startup" / corner / "wave.txt", vdd)
        write(spec / "startup" / corner / "run.sp", f"* run at {corner}\n.param vdd={vdd}\n")
        write(spec / "model" / corner / "brc_osc_fit.spice", MODEL_CARD)
        write(spec / "model" / corner / "command.log", log(MODEL_PAIRS))
    write(spec / "trim" / "tt_sample_1" / "command.log", log(trim_pairs(TRIM_MHZ, 12, 0.4)))
    return run


def run_main(monkeypatch, name="run"):
    monkeypatch.chdir(CASES)
    return figures.main(["--run", name, "--out", f"{name}_out/figures", "--tables", f"{name}_out/generated"])


# command logs

def test_trim_log_known_values():
    path = write("trim_good.log", log(trim_pairs(TRIM_MHZ, 12, 0.4)))
    trim = figures.trim_log(path)
    assert trim["mhz"] == [float(f"{value:.6g}") for value in TRIM_MHZ]
    assert trim["nearest"] == 12
    assert trim["error"] == 0.4


def test_trim_log_short():
    path = write("trim_short.log", log(trim_pairs(TRIM_MHZ[:15], 11, 0.4)))
    with pytest.raises(FigureError, match="15 freq_mhz lines, expected 16"):
        figures.trim_log(path)


@pytest.mark.parametrize("line", ["freq_mhz = fast", "freq_mhz = nan", "reach: 9 whole cycles in the window", "freq_mhz 161.3"])
def test_trim_log_garbled(line):
    path = write("trim_garbled.log", log(trim_pairs(TRIM_MHZ, 12, 0.4)) + line + "\n")
    with pytest.raises(FigureError, match="line 68"):
        figures.trim_log(path)


def test_trim_log_nearest_code_not_a_code():
    path = write("trim_code.log", log(trim_pairs(TRIM_MHZ, 16, 0.4)))
    with pytest.raises(FigureError, match="nearest_code 16 is not a trim code"):
        figures.trim_log(path)


def test_missing_log():
    with pytest.raises(FigureError, match="no such file"):
        figures.trim_log(CASES / "absent.log")


def test_supply_log_known_deviations():
    supply = figures.supply_log(write("supply_good.log", log(supply_pairs())))
    assert supply["code"] == 12
    assert supply["nominal"] == 200.0
    assert supply["mhz"] == {1.2: 200.0, **SUPPLY_MHZ}
    assert supply["deviation"] == pytest.approx({1.08: -5.0, 1.14: -2.5, 1.2: 0.0, 1.26: 2.0, 1.32: 3.0})


def test_supply_log_missing_pair():
    pairs = supply_pairs()
    del pairs[4:6]
    with pytest.raises(FigureError, match="3 pairs|4 pairs"):
        figures.supply_log(write("supply_short.log", log(pairs)))


def test_supply_log_deviation_out_of_place():
    pairs = supply_pairs()
    pairs[3], pairs[5] = pairs[5], pairs[3]
    with pytest.raises(FigureError, match="does not follow"):
        figures.supply_log(write("supply_swapped.log", log(pairs)))


def test_supply_log_without_code():
    with pytest.raises(FigureError, match="expected code, nominal_mhz"):
        figures.supply_log(write("supply_no_code.log", log(supply_pairs()[1:])))


# values.csv and table.md

def test_droop_corner_either_order():
    lines = VALUES.splitlines()
    forward = figures.read_values(write("values_forward.csv", VALUES))
    backward = figures.read_values(write("values_backward.csv", "\n".join([lines[0], *reversed(lines[1:])]) + "\n"))
    assert figures.worst_corner(forward, "droop") == "ss_hot"
    assert figures.worst_corner(backward, "droop") == "ss_hot"


def test_worst_corner_leaves_samples_out():
    values = figures.read_values(write("values_samples.csv", VALUES))
    assert figures.worst_corner(values, "trim_error") == "ss_hot"
    with pytest.raises(FigureError, match="no trim_error_mismatch value at any corner"):
        figures.worst_corner(values, "trim_error_mismatch")


def test_values_missing_column():
    text = VALUES.replace("row,where,value,unit,netlist", "row,where,unit,netlist").replace(",0.5,%", ",%")
    with pytest.raises(FigureError, match="no column value"):
        figures.read_values(write("values_no_value.csv", text))


@pytest.mark.parametrize("line, message", [("droop,tt,,%,layout", "not a number"),
                                           ("droop,tt,inf,%,layout", "inf"),
                                           ("droop,tt sample,1.0,%,layout", "neither a corner"),
                                           ("droop,tt,1.0,%", "columns"),
                                           ("droop,tt,1.0,ns,layout", "units")])
def test_values_garbled(line, message):
    with pytest.raises(FigureError, match=message):
        figures.read_values(write("values_garbled.csv", VALUES + line + "\n"))


def test_table_matches_values_in_order():
    values = figures.read_values(write("values_table.csv", VALUES))
    rows = figures.match_table(values, figures.read_table(write("table_good.md", TABLE)))
    assert list(rows) == ["trim_error", "trim_error_mismatch", "droop"]
    assert rows["droop"]["Limit"] == "at most 1"


def test_table_that_does_not_match():
    values = figures.read_values(write("values_table.csv", VALUES))
    table = figures.read_table(write("table_other.md", TABLE.replace("| 0.5 | 2.2 |", "| 0.7 | 2.2 |")))
    with pytest.raises(FigureError, match="does not match row droop"):
        figures.match_table(values, table)


def test_table_missing_column():
    with pytest.raises(FigureError, match="no column Limit"):
        figures.read_table(write("table_no_limit.md", TABLE.replace("| Limit ", "| Bound ")))


# waveforms

def test_rail_spans():
    time = np.arange(0, 20.5, 0.5)
    rail = np.interp(time, [0, 5, 6, 12, 13], [1.2, 1.2, 1.08, 1.08, 1.32])
    spans = figures.rail_spans(time, rail, [1.08, 1.2, 1.32])
    assert spans == [(0.0, 5.0, 1.2), (6.0, 12.0, 1.08), (13.0, 20.0, 1.32)]


def test_rail_spans_off_every_level():
    with pytest.raises(FigureError, match="never sits"):
        figures.rail_spans(np.arange(4.0), np.full(4, 0.9), [1.08, 1.2, 1.32])


# model

def test_model_card_known_values():
    path = write("card.spice", MODEL_CARD)
    card = figures.model_card(path)
    assert card["fn"] == 188512981 and card["cn"] == 15 and card["ceff"] == pytest.approx(3.8208e-13)


@pytest.mark.parametrize("text", [
    MODEL_CARD.replace(" m=1.0891", ""),
    MODEL_CARD.replace("share=0.6501", "share=fast"),
    MODEL_CARD.replace("brc_osc_fit", "other"),
    MODEL_CARD.replace("rib=", "rib "),
    "",
])
def test_model_card_missing_or_garbled(text):
    path = write("card_bad.spice", text)
    with pytest.raises(figures.FigureError):
        figures.model_card(path)


def test_model_log_known_values_and_short_log():
    path = write("model.log", log(MODEL_PAIRS))
    model = figures.model_log(path)
    assert model["error_pct"] == [0.091, 0.095] and model["ripple_pct"] == 0.9018
    path = write("model_short.log", log(MODEL_PAIRS[:-3]))
    with pytest.raises(figures.FigureError, match="1 error_pct lines, expected 2"):
        figures.model_log(path)


# the whole script

def test_main_writes_figures_and_tables(monkeypatch):
    make_run()
    assert run_main(monkeypatch) == 0
    out = CASES / "run_out"
    for name in ("trim", "supply", "startup", "droop"):
        size = (out / "figures" / f"{name}.png").stat().st_size
        assert 0 < size < 60_000

    trim = (out / "generated" / "trim_table.rst").read_text().splitlines()
    assert trim[0] == ".. generated by brc/figures.py from the signoff run in run; do not edit"
    cells = [line.split("- ", 1)[1] for line in trim if line.lstrip().startswith(("* -", "-"))]
    assert cells[:3] == ["Code", "tt", "ss_hot"]
    assert cells[3:6] == ["0", "161.3", "131.3"]
    assert cells[-3:] == ["Nearest 200 MHz", "code 12, 0.50%", "code 15, 0.50%"]
    assert "tt_sample_1" not in "\n".join(trim)

    model = (out / "generated" / "model_table.rst").read_text()
    assert "   * - ``fn`` (MHz)\n     - 188.51\n     - 188.51\n" in model
    assert "   * - error at 1.26 V (%)\n     - 0.095\n" in model

    table = (out / "generated" / "characteristics.rst").read_text()
    assert table.startswith(".. generated by brc/figures.py from the signoff run in run; do not edit\n")
    assert "``droop``\n     - at most 1\n     - 1.100 to 1.300\n     - 0.5000 to 2.200\n     - not run\n" in table
    assert "``trim_error_mismatch``\n     - at most 2\n     - not run\n     - not run\n     - 0.6000 (tt sample 2)\n" in table


@pytest.mark.parametrize("damage, message", [
    (lambda run: shutil.rmtree(run / "spec/supply/ss_hot"), "supply: no folder for ss_hot"),
    (lambda run: shutil.rmtree(run / "spec/startup/ss_hot"), "startup/ss_hot: no such folder"),
    (lambda run: (run / "spec/supply/tt/droop/wave.txt").unlink(), "no such file"),
    (lambda run: (run / "spec/startup/tt/run.sp").write_text("* run\n"), "no .param vdd"),
    (lambda run: (run / "spec/table.md").unlink(), "table.md: no such file"),
    (lambda run: (run / "spec/model/ss_hot/brc_osc_fit.spice").unlink(), "brc_osc_fit.spice: no such file"),
    (lambda run: (run / "spec/trim/tt/command.log").write_text(log(trim_pairs(TRIM_MHZ[:15], 12, 0.5))),
     "15 freq_mhz lines"),
    (lambda run: (run / "spec/startup/tt/wave.txt").write_text(
        (run / "spec/startup/tt/wave.txt").read_text().replace("v(xd0.xcore.vbp)", "v(xd0.xcore.vbq)")),
     "no column 'v\\(xd0.xcore.vbp\\)'"),
])
def test_main_fails_on_damaged_run(monkeypatch, capsys, damage, message):
    run = make_run("damaged")
    damage(run)
    assert run_main(monkeypatch, "damaged") == 1
    error = capsys.readouterr().err
    assert error.startswith("figures: ")
    assert re.search(message, error)


def test_main_fails_without_run(monkeypatch, capsys):
    CASES.mkdir(parents=True, exist_ok=True)
    assert run_main(monkeypatch, "nowhere") == 1
    assert "values.csv: no such file" in capsys.readouterr().err
