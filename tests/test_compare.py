from pathlib import Path

import pytest

from brc import compare
from brc.figures import FigureError
from casefiles import value_log, writer

CASES = Path(__file__).parent / "cases" / "compare"
write = writer(CASES)


def logs(name, run, reference, corner="tt", bench="trim"):
    write(f"{name}/run/spec/{bench}/{corner}/command.log", value_log(run))
    write(f"{name}/reference/spec/{bench}/{corner}/command.log", value_log(reference))
    return CASES / name / "run", CASES / name / "reference"


def test_frequency_in_percent_and_percentage_in_points():
    run, reference = logs("units", [("freq_mhz", 201.0), ("duty_pct", 48.5), ("code", 2)],
                          [("freq_mhz", 200.0), ("duty_pct", 48.3), ("code", 2)])
    rows = compare.compare(run, reference, "trim", ["tt"])
    found = {row[1]: row[-1] for row in rows}
    assert found["freq_mhz"] == pytest.approx(0.5)
    assert found["duty_pct"] == pytest.approx(0.2)
    assert "code" not in found


@pytest.mark.parametrize("order", [(1.0, -3.0), (-3.0, 1.0)])
def test_worst_in_either_order_and_sign(order):
    rows = [("tt", "step_pct", index, 0.0, 0.0, value) for index, value in enumerate(order)]
    assert compare.worst(rows)[-1] == -3.0


def test_exit_follows_the_bound(capsys):
    run, reference = logs("bound", [("freq_mhz", 200.3)], [("freq_mhz", 200.0)])
    assert compare.main(["--run", str(run), "--reference", str(reference), "--bench", "trim", "--corners", "tt"]) == 1
    run, reference = logs("inside", [("freq_mhz", 200.1)], [("freq_mhz", 200.0)])
    assert compare.main(["--run", str(run), "--reference", str(reference), "--bench", "trim", "--corners", "tt"]) == 0
    assert "+0.05" in capsys.readouterr().out


def test_unequal_counts_missing_and_garbled_logs_fail():
    run, reference = logs("counts", [("freq_mhz", 200.0), ("freq_mhz", 201.0)], [("freq_mhz", 200.0)])
    with pytest.raises(FigureError, match="2 freq_mhz figures against 1"):
        compare.compare(run, reference, "trim", ["tt"])
    with pytest.raises(FigureError, match="no such file"):
        compare.compare(run, reference, "trim", ["ss_cold"])
    run, reference = logs("garbled", [("freq_mhz", 200.0)], [("freq_mhz", 200.0)])
    write("garbled/run/spec/trim/tt/command.log", "freq_mhz = 200\nfreq_mhz 201\n")
    with pytest.raises(FigureError, match="line 2"):
        compare.compare(run, reference, "trim", ["tt"])
    run, reference = logs("nothing", [("code", 2)], [("code", 2)])
    with pytest.raises(FigureError, match="no frequency or percentage"):
        compare.compare(run, reference, "trim", ["tt"])
