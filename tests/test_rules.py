import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

ACTIV, PSD, NWELL = rules.ACTIV, rules.PSD, rules.NWELL
METAL1, METAL4, TOPMETAL2 = rules.METAL1, rules.METAL4, rules.TOPMETAL2

# one small N+ area beside a tie, for cases about metal only
SMALL_TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, (2, 0, 3, 1))]


def write_gds(name, boxes, cell="brc_core", children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for child_name, child_boxes, offset in children:
        child = layout.cell(child_name) or layout.create_cell(child_name)
        for layer, box in child_boxes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*offset)))
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    layout.write(str(path))
    return path


def measure(capsys, path, cell="brc_core"):
    code = rules.main([str(path), "--cell", cell])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


# latch-up spacing (LU.b)

@pytest.mark.parametrize("far_edge, expected", [(16, 15.0), (26, 25.0)])
def test_lub_pass_and_fail(capsys, far_edge, expected):
    path = write_gds(f"lub_{far_edge}.gds", tie(0, 0, 1, 10) + [(ACTIV, (5, 2, far_edge, 8))])
    code, figures, _ = measure(capsys, path)
    assert code == 0
    assert figures["lub_um"] == pytest.approx(expected, abs=0.01)
    assert (figures["lub_um"] <= 20) == (expected < 20)


def test_lub_known_corner(capsys):
    path = write_gds("lub_corner.gds", tie(0, 0, 1, 1) + [(ACTIV, (10, 0, 13, 4))])
    code, figures, _ = measure(capsys, path)
    assert code == 0
    assert figures["lub_um"] == pytest.approx((12**2 + 3**2) ** 0.5, abs=0.01)


def test_lub_farthest_inside_edge(capsys):
    path = write_gds("lub_edge.gds", tie(-1, 0, 0, 1) + tie(40, 0, 41, 1) + [(ACTIV, (0.5, 0, 39.5, 1))])
    code, figures, _ = measure(capsys, path)
    assert code == 0
    assert figures["lub_um"] == pytest.approx(20.0, abs=0.01)


def test_lub_farthest_inside_area(capsys):
    ring = [(ACTIV, box) for box in [(-1, -1, 51, 0), (-1, 50, 51, 51), (-1, 0, 0, 50), (50, 0, 51, 50)]]
    ring_implant = [(PSD, box) for box in [(-1, -1, 51, 0), (-1, 50, 51, 51), (-1, 0, 0, 50), (50, 0, 51, 50)]]
    path = write_gds("lub_ring.gds", ring + ring_implant + [(ACTIV, (0, 0, 50, 50))])
    code, figures, _ = measure(capsys, path)
    assert code == 0
    assert figures["lub_um"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_lub_worst_area_in_either_order(capsys, order):
    near = tie(0, 0, 1, 4) + [(ACTIV, (5, 0, 13, 4))]
    far = tie(0, 100, 1, 104) + [(ACTIV, (5, 100, 19, 104))]
    boxes = near + far if order == "near_first" else far + near
    code, figures, _ = measure(capsys, write_gds(f"lub_{order}.gds", boxes))
    assert code == 0
    assert figures["lub_um"] == pytest.approx(18.0, abs=0.01)


def test_lub_flattens_hierarchy(capsys):
    child = tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 6, 1))]
    path = write_gds("lub_hierarchy.gds", [], children=[("pair", child, (0, 0)), ("pair", child, (100, 0))])
    code, figures, _ = measure(capsys, path)
    assert code == 0
    assert figures["lub_um"] == pytest.approx(5.0, abs=0.01)


def test_lub_ignores_well_areas(capsys):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 6, 1))]
    boxes += [(NWELL, (25, -5, 60, 10)), (ACTIV, (30, 0, 55, 5)), (ACTIV, (30, 6, 31, 7)), (PSD, (29.8, 5.8, 31.2, 7.2))]
    code, figures, _ = measure(capsys, write_gds("lub_well.gds", boxes))
    assert code == 0
    assert figures["lub_um"] == pytest.approx(5.0, abs=0.01)


def test_lub_p_active_in_well_is_no_tie(capsys):
    boxes = [(NWELL, (-2, -2, 3, 3)), (ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, (5, 0, 8, 1))]
    code, figures, err = measure(capsys, write_gds("lub_no_tie.gds", boxes))
    assert code != 0
    assert figures == {}
    assert "substrate tie" in err


def test_lub_no_nplus(capsys):
    code, figures, err = measure(capsys, write_gds("lub_no_nplus.gds", tie(0, 0, 1, 1)))
    assert code != 0
    assert figures == {}
    assert "N+" in err


# wide-metal spacing

WIDE = {
    # class: (layer, wide line width, neighbour width, limit, run threshold)
    "m1_wide": (METAL1, 0.5, 0.16, 0.22, 1.0),
    "m2m5_wide": (METAL4, 0.5, 0.2, 0.24, 1.0),
    "m1m5_10um": (METAL1, 12.0, 0.5, 0.6, 10.0),
    "tm2_wide": (TOPMETAL2, 6.0, 2.0, 5.0, 50.0),
}


def wide_case(name, space, run):
    layer, width, neighbour, _, threshold = WIDE[name]
    length = 3 * threshold + 10
    boxes = SMALL_TIE + [(layer, (0, 10, length, 10 + width))]
    top = 10 + width + space
    boxes.append((layer, (5, top, 5 + run, top + neighbour)))
    return write_gds(f"{name}_{space:g}_{run:g}.gds", boxes)


@pytest.mark.parametrize("name", sorted(WIDE))
@pytest.mark.parametrize("factor, long_run, violations", [(0.9, True, 1), (1.1, True, 0), (0.9, False, 0)])
def test_wide_space(capsys, name, factor, long_run, violations):
    _, _, _, limit, threshold = WIDE[name]
    space = round(limit * factor, 3)
    run = threshold + 0.5 if long_run else threshold - 0.5
    code, figures, err = measure(capsys, wide_case(name, space, run))
    assert code == 0
    assert figures[f"{name}_violations"] == violations
    assert figures["wide_space_violations"] >= violations
    if long_run:
        assert figures[f"{name}_space_um"] == pytest.approx(space, abs=0.0005)
    else:
        assert f"{name}_space_um" not in figures
        assert "no neighbour" in err


def test_wide_space_between_two_wide_lines(capsys):
    boxes = SMALL_TIE + [(METAL1, (0, 10, 20, 10.5)), (METAL1, (0, 10.7, 20, 11.2))]
    code, figures, _ = measure(capsys, write_gds("m1_two_wide.gds", boxes))
    assert code == 0
    assert figures["m1_wide_space_um"] == pytest.approx(0.2)
    assert figures["m1_wide_violations"] == 1


def test_wide_space_exactly_at_limit_passes(capsys):
    boxes = SMALL_TIE + [(METAL1, (0, 10, 20, 10.5)), (METAL1, (2, 10.72, 8, 10.88))]
    code, figures, _ = measure(capsys, write_gds("m1_at_limit.gds", boxes))
    assert code == 0
    assert figures["m1_wide_space_um"] == pytest.approx(0.22)
    assert figures["m1_wide_violations"] == 0


def test_narrow_lines_are_not_wide(capsys):
    boxes = SMALL_TIE + [(METAL1, (0, 10, 20, 10.3)), (METAL1, (0, 10.48, 20, 10.64))]
    code, figures, err = measure(capsys, write_gds("m1_narrow.gds", boxes))
    assert code == 0
    assert "m1_wide_space_um" not in figures
    assert figures["m1_wide_violations"] == 0
    assert "no line wider than 0.3 um" in err


def test_no_metal_reports_zero_violations_and_no_space(capsys):
    code, figures, err = measure(capsys, write_gds("no_metal.gds", SMALL_TIE))
    assert code == 0
    assert figures["wide_space_violations"] == 0
    assert not any(name.endswith("_space_um") for name in figures)
    assert err.count("no line wider") == len(WIDE)


# unusable input

def test_missing_file(capsys):
    code, figures, err = measure(capsys, CASES / "missing.gds")
    assert code != 0 and figures == {} and "no such file" in err


def test_zero_byte_file(capsys):
    CASES.mkdir(exist_ok=True)
    path = CASES / "zero.gds"
    path.write_bytes(b"")
    code, figures, err = measure(capsys, path)
    assert code != 0 and figures == {} and "empty" in err


def test_layout_without_cells(capsys):
    CASES.mkdir(exist_ok=True)
    path = CASES / "no_cells.gds"
    db.Layout().write(str(path))
    code, figures, err = measure(capsys, path)
    assert code != 0 and figures == {} and "no cells" in err


def test_empty_cell(capsys):
    code, figures, err = measure(capsys, write_gds("empty_cell.gds", []))
    assert code != 0 and figures == {}


def test_garbled_file(capsys):
    path = write_gds("garbled.gds", SMALL_TIE)
    data = bytearray(path.read_bytes())
    data[4:40] = b"\xff" * 36
    path.write_bytes(bytes(data))
    code, figures, err = measure(capsys, path)
    assert code != 0 and figures == {} and "unreadable" in err


def test_truncated_file(capsys):
    path = write_gds("truncated.gds", SMALL_TIE)
    path.write_bytes(path.read_bytes()[:60])
    code, figures, err = measure(capsys, path)
    assert code != 0 and figures == {} and "unreadable" in err


def test_missing_cell(capsys):
    code, figures, err = measure(capsys, write_gds("other_cell.gds", SMALL_TIE, cell="other"))
    assert code != 0 and figures == {} and "no cell brc_core" in err


def test_command_line(capsys):
    path = write_gds("command_line.gds", tie(0, 0, 1, 10) + [(ACTIV, (5, 2, 16, 8))], cell="top")
    result = subprocess.run([sys.executable, "-m", "layout.rules", str(path), "--cell", "top"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lub_um = 15.000" in result.stdout.splitlines()
    failed = subprocess.run([sys.executable, "-m", "layout.rules", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode != 0 and failed.stdout == ""
