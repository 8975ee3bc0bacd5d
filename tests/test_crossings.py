import re
import shutil
from pathlib import Path

import pytest

from brc import crossings
from brc.figures import FigureError
from tests.casefiles import value_log, writer

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "crossings"
PLACE = CASES.relative_to(ROOT)

CONFIG = f"""include = "{PLACE}/limits.toml"

[[bench]]
name = "function"
deck = "benches/function.sp"
post = "python3 -m brc.post function"

[[bench]]
name = "trim"
command = "python3 -m brc.benches trim"

[[bench]]
name = "lockup"
deck = "benches/lockup.sp"

[[bench]]
name = "notes"
command = "true"
no_corners = "reads no model"
"""

LIMITS = """[[spec]]
name = "trim_step"
figure = "trim.step_pct"
max = 3

[[spec]]
name = "duty"
figure = "trim.duty_pct"
min = 45
max = 55

[[spec]]
name = "clock_typical"
figure = "function.freq_mhz"
min = 180
max = 220
"""

SWEEPS = f"""include = "{PLACE}/config.toml"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[spec]]
name = "trim_error_mismatch"
figure = "trim.error_pct"
max = 2
samples = 10
"""

TRIM = [("freq_mhz", 192.5), ("duty_pct", 47.0), ("freq_mhz", 201.3), ("duty_pct", 53.5), ("freq_mhz", 210.0),
        ("duty_pct", 50.0), ("error_pct", 0.65), ("step_pct", 1.2), ("step_pct", 2.5), ("step_pct", 1.9)]


write = writer(CASES)


def log(pairs):
    return value_log(pairs, "g")


def fake_run(name, trim=TRIM):
    """A folder as make crossings leaves it: trim runs at both crossings, function fails at sf, lockup not run."""
    shutil.rmtree(CASES / name, ignore_errors=True)
    write("config.toml", CONFIG)
    write("limits.toml", LIMITS)
    write("sweeps.toml", SWEEPS)
    write(f"{name}/trim.log", "trim hot_low: freq_mhz=192.5..210, duty_pct=47..53.5\n"
                              "trim sf: freq_mhz=190..205, duty_pct=48..49\n"
                              "row duty, met: 53.5 % at hot_low\n")
    write(f"{name}/trim/spec/trim/hot_low/command.log", log(trim))
    write(f"{name}/trim/spec/trim/sf/command.log", log([("freq_mhz", 190.0), ("duty_pct", 48.0), ("freq_mhz", 205.0),
                                                         ("duty_pct", 49.0), ("error_pct", 1.1), ("step_pct", 2.0)]))
    write(f"{name}/function.log", "function hot_low: freq_mhz=207.6, duty_pct=46.8\n"
                                  "function sf: ngspice: timestep too small; see build/crossings/function/spec/function/sf/run.log\n")
    write(f"{name}/function/spec/function/hot_low/post.log", "freq_mhz = 207.6\nduty_pct = 46.8\n")
    (CASES / name / "function/spec/function/sf").mkdir(parents=True)
    return CASES / name


def tables(text):
    """{caption: [[cells of a row]]} of the list-tables in the text."""
    found, rows = {}, None
    for line in text.splitlines():
        if line.startswith(".. list-table:: "):
            rows = found.setdefault(line[len(".. list-table:: "):], [])
        elif line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return found


def make_table(run):
    return crossings.table(run, CASES / "config.toml", CASES / "sweeps.toml")


def test_table_known_answer():
    text, failed = make_table(fake_run("known"))
    found = tables(text)
    assert found["Crossings"] == [["Crossing", "MOS", "vdd (V)", "Temperature (C)", "Passives"],
                                  ["hot_low", "ff", "1.08", "85", "bcs"], ["sf", "sf", "1.2", "27", "typ"]]
    assert found["Bench ``trim`` at the crossings"] == [
        ["Crossing", "``freq_mhz`` (range)", "``duty_pct`` (nearest a limit)", "``error_pct``", "``step_pct`` (largest)"],
        ["hot_low", "192.5 to 210", "53.5", "0.65", "2.5"],
        ["sf", "190 to 205", "48", "1.1", "2"]]
    assert found["Bench ``function`` at the crossings"] == [
        ["Crossing", "``freq_mhz``", "``duty_pct``"],
        ["hot_low", "207.6", "46.8"],
        ["sf", *["failed: ngspice: timestep too small; see build/crossings/function/spec/function/sf/run.log"] * 2]]
    assert found["Bench ``lockup`` at the crossings"] == [["Crossing", "Figures"], ["hot_low", "not run"], ["sf", "not run"]]
    assert not any("notes" in caption for caption in found)
    assert failed == ["function at sf"]


def test_table_worst_in_either_order():
    for name, trim in (("forward", TRIM), ("reversed", TRIM[::-1])):
        text, _ = make_table(fake_run(name, trim))
        heads, cells = tables(text)["Bench ``trim`` at the crossings"][:2]
        assert dict(zip(heads, cells)) == {"Crossing": "hot_low", "``freq_mhz`` (range)": "192.5 to 210",
                                           "``duty_pct`` (nearest a limit)": "53.5", "``error_pct``": "0.65",
                                           "``step_pct`` (largest)": "2.5"}


@pytest.mark.parametrize("values, low, high, expected", [
    ([1.2, 2.5, 1.9], None, 3, 2.5),
    ([47.0, 44.0, 50.0], 45, None, 44.0),
    ([50.0, 54.5, 45.8], 45, 55, 54.5),
    ([50.0, 45.2, 54.0], 45, 55, 45.2),
])
def test_worst_against_the_limits(values, low, high, expected):
    assert crossings.worst(values, low, high) == expected
    assert crossings.worst(values[::-1], low, high) == expected


def test_missing_run_folder_fails(capsys):
    fake_run("present")
    assert crossings.main(["table", "--run", str(CASES / "absent"), "--config", str(CASES / "config.toml"),
                           "--sweeps", str(CASES / "sweeps.toml"), "--out", str(CASES / "absent.rst")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert not (CASES / "absent.rst").exists()


def test_garbled_value_line_fails(capsys):
    run = fake_run("garbled")
    write("garbled/trim/spec/trim/sf/command.log", "freq_mhz = 190\nstep_pct = 2.o\n")
    assert crossings.main(["table", "--run", str(run), "--config", str(CASES / "config.toml"),
                           "--sweeps", str(CASES / "sweeps.toml"), "--out", str(CASES / "garbled.rst")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_log_of_a_run_fails():
    run = fake_run("nolog")
    (run / "trim/spec/trim/sf/command.log").unlink()
    with pytest.raises(FigureError, match="no command.log or post.log"):
        make_table(run)


def test_figure_outside_the_logs_fails():
    run = fake_run("deckfigure")
    write("deckfigure/function.log", "function hot_low: freq_mhz=207.6, duty_pct=46.8, period_ns=4.8\n")
    with pytest.raises(FigureError, match="period_ns"):
        make_table(run)


def test_benches_of_the_project():
    taken, left = crossings.crossing_benches(ROOT / "signoff/babyringclock.toml")
    named = {"trim", "reach", "supply", "drift", "power", "powerdown", "disable", "disable_fine", "startup", "lockup",
             "function", "model"}
    assert named <= set(taken)
    assert "ripple" not in taken
    assert left == []
    corners = [corner["name"] for corner in crossings.crossing_corners(ROOT / "sweeps/babyringclock_sweeps.toml")]
    assert corners == ["ff_hot_low", "ss_cold_high", "sf", "fs", "ss_cold_bcs", "ff_hot_wcs"]


def test_bench_without_corners_is_named(capsys):
    fake_run("listing")
    assert crossings.main(["benches", str(CASES / "config.toml")]) == 0
    out, err = capsys.readouterr()
    assert out.split() == ["function", "trim", "lockup"]
    assert re.search(r"bench notes is left out", err)
