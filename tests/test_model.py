import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brc import measure, model
from brc.model import FitError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"

KNOWN = {"fn": 190e6, "a1": 0.45, "a2": -1.6, "cn": 9, "share": 0.6, "m": 1.1, "in0": 9.9e-6, "rib": 60e3,
         "ceff": 350e-15}


def law(volts, code=KNOWN["cn"], ibias=KNOWN["in0"]):
    return model.frequency(KNOWN, volts, code, ibias)


# supply fit

def test_known_quadratic_recovered_exactly():
    fn, a1, a2 = model.fit_supply([(volts, law(volts)) for volts in (1.08, 1.20, 1.32)])
    assert fn == pytest.approx(190e6, rel=1e-12)
    assert a1 == pytest.approx(0.45, rel=1e-9)
    assert a2 == pytest.approx(-1.6, rel=1e-9)


def test_doubled_slope_is_seen():
    points = [(volts, 190e6 * (1 + 0.9 * (volts - 1.2))) for volts in (1.08, 1.20, 1.32)]
    _, a1, a2 = model.fit_supply(points)
    assert a1 == pytest.approx(0.9, rel=1e-9)
    assert abs(a2) < 1e-6


def test_points_in_either_order():
    points = [(volts, law(volts)) for volts in (1.08, 1.20, 1.32)]
    assert model.fit_supply(points) == pytest.approx(model.fit_supply(points[::-1]), rel=1e-12)


def test_left_out_points_follow_the_law():
    parameters = dict(KNOWN)
    parameters["fn"], parameters["a1"], parameters["a2"] = model.fit_supply(
        [(volts, law(volts)) for volts in (1.32, 1.08, 1.20)])
    for volts in (1.14, 1.26):
        assert model.frequency(parameters, volts, KNOWN["cn"], KNOWN["in0"]) == pytest.approx(law(volts), rel=1e-9)


@pytest.mark.parametrize("points", [
    [(1.08, 180e6), (1.32, 200e6)],
    [(1.08, 180e6), (1.14, 185e6), (1.32, 200e6)],
    [(1.08, 180e6), (1.2, 190e6), (1.2, 191e6)],
    [(1.08, 180e6), (1.2, float("nan")), (1.32, 200e6)],
    [(1.08, 180e6), (1.2, -190e6), (1.32, 200e6)],
    [(1.08, 180e6), ("1.2 V", 190e6), (1.32, 200e6)],
    [(1.08,), (1.2, 190e6), (1.32, 200e6)],
    [],
])
def test_missing_or_garbled_supply_points_fail(points):
    with pytest.raises(FitError):
        model.fit_supply(points)


# trim and ibias laws

def test_known_share_recovered():
    frequencies = {code: law(1.2, code) for code in (0, 9, 15)}
    assert model.fit_share(frequencies, 9) == pytest.approx(0.6, rel=1e-9)


def test_share_of_half_is_not_taken_for_one():
    half = dict(KNOWN, share=0.3)
    frequencies = {code: model.frequency(half, 1.2, code, KNOWN["in0"]) for code in (15, 0, 9)}
    assert model.fit_share(frequencies, 9) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("frequencies, trimmed", [
    ({0: 200e6, 9: 190e6, 15: 180e6}, 9),
    ({0: 170e6, 15: 200e6}, 9),
    ({9: 190e6}, 9),
    ({0: 170e6, 9: "fast", 15: 200e6}, 9),
    ({0: 0.0, 9: 190e6, 15: 200e6}, 9),
])
def test_wrong_or_garbled_codes_fail(frequencies, trimmed):
    with pytest.raises(FitError):
        model.fit_share(frequencies, trimmed)


def test_known_sensitivity_in_either_order():
    points = [(current, law(1.2, ibias=current)) for current in (9.0e-6, 11.0e-6)]
    expected = math.log(points[1][1] / points[0][1]) / math.log(11 / 9)
    assert model.fit_sensitivity(points) == pytest.approx(expected, rel=1e-12)
    assert model.fit_sensitivity(points[::-1]) == pytest.approx(expected, rel=1e-12)
    assert 0.6 < expected < 0.7


@pytest.mark.parametrize("points", [
    [(9e-6, 180e6)],
    [(9e-6, 180e6), (10e-6, 190e6), (11e-6, 200e6)],
    [(10e-6, 180e6), (10e-6, 190e6)],
    [(-9e-6, 180e6), (11e-6, 200e6)],
    [(9e-6, "x"), (11e-6, 200e6)],
])
def test_garbled_ibias_points_fail(points):
    with pytest.raises(FitError):
        model.fit_sensitivity(points)


def test_card_holds_every_parameter():
    text = model.card(KNOWN)
    assert text.startswith(".model brc_osc_fit brc_osc ")
    for name in KNOWN:
        assert f" {name}=" in text


# cycle change under ripple

def test_cycle_change_known_answer():
    periods = [5e-9] * 10 + [5e-9 / 1.01] + [5e-9] * 5
    cycles = list(zip(np.cumsum(periods).tolist(), periods))
    assert measure.cycle_change_pct(cycles, 200e6) == pytest.approx(1.0, rel=1e-9)


def test_cycle_change_takes_the_worst_in_either_order():
    periods = [5e-9 / 1.004] + [5e-9] * 10 + [5e-9 / 0.992]
    cycles = list(zip(np.cumsum(periods).tolist(), periods))
    assert measure.cycle_change_pct(cycles, 200e6) == pytest.approx(0.8, rel=1e-9)
    assert measure.cycle_change_pct(cycles[::-1], 200e6) == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("cycles, nominal", [
    ([(0.0, 5e-9)] * 5, 200e6),
    ([(0.0, 5e-9)] * 12, 0.0),
    ([(0.0, 5e-9)] * 11 + [(0.0, 0.0)], 200e6),
    ([(0.0, 5e-9)] * 11 + [(0.0, float("nan"))], 200e6),
])
def test_cycle_change_bad_input_fails(cycles, nominal):
    with pytest.raises(measure.MeasureError):
        measure.cycle_change_pct(cycles, nominal)


# the compiled model against its law

def _deck(volts, code, ibias):
    ties = " ".join(f"vt{bit} t{bit} 0 {volts if (code >> bit) & 1 else 0}\n" for bit in range(4))
    return (f"* brc_osc against its law\n{model.card(KNOWN)}vdd vdd 0 {volts}\n"
            f"ven en 0 pwl(0 0 5n 0 5.1n {volts})\niib 0 ibias {ibias}\n{ties}"
            "nosc vdd 0 en ibias t0 t1 t2 t3 clk brc_osc_fit\ncl clk 0 50f\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\ntran 10p 160n 0 10p\n"
            "wrdata wave.txt v(clk) v(en)\n.endc\n.end\n")


@pytest.mark.parametrize("volts, code, ibias", [(1.2, 9, 9.9e-6), (1.08, 0, 9.9e-6), (1.32, 15, 12e-6)])
def test_compiled_model_runs_at_its_law(volts, code, ibias):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = CASES / f"law_{volts:.2f}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "brc_osc.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/brc_osc.va"), "-o", str(osdi)], check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "deck.sp").write_text(_deck(volts, code, ibias))
    (folder / "wave.txt").unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env={"PATH": shutil.os.environ["PATH"],
                   "SPICE_USERINIT_DIR": str(folder)}, check=True, capture_output=True)
    data = measure.load(folder / "wave.txt")
    time = data["time"]
    enable = measure.enable_time(time, measure.column(data, "v(en)"), volts)
    measured = measure.frequency(time, measure.column(data, "v(clk)"), volts, enable)
    assert measured == pytest.approx(law(volts, code, ibias), rel=5e-4)


def test_supply_fit_with_the_bench_current_divided_out():
    # the bench current rises 5% per volt with the rail, as a mirror sharing it would
    points = []
    for volts in (1.08, 1.20, 1.32):
        current = KNOWN["in0"] * (1 + 0.05 * (volts - 1.2))
        points.append((volts, law(volts, ibias=current) * model.starving(KNOWN, KNOWN["cn"], current)))
    fn, a1, a2 = model.fit_supply(points)
    assert (fn, a1, a2) == pytest.approx((KNOWN["fn"], KNOWN["a1"], KNOWN["a2"]), rel=1e-9)
