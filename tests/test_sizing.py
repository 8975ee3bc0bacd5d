import numpy as np
import pytest

from brc import measure, sizing

RING = """* ring
.subckt brc_ring vdd vss vbp n1 n3
XP2S p2 vbp vdd vdd sg13_lv_pmos w=1.30u l=1.00u ng=1 ; one unit
XP2W n2 n1 p2 vdd sg13_lv_pmos
+ w=0.60u l=0.13u ng=1
XN2W n2 n1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XC2 n2 vss cap_cmim w=1u l=1u
.ends brc_ring
"""

CORE = """* core
.include brc_ring.sp
.subckt brc_core vdd vss vbp n1 n3
XRING vdd vss vbp n1 n3 brc_ring
XN1 n3 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends brc_core
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_read_wiring_as_make_extract_prints_it(tmp_path):
    path = write(tmp_path, "wiring.txt", "# wiring of some netlist\nn1    1.420 fF\nxring.n2  1.76\n\n")
    table = sizing.read_wiring(path)
    assert table == {"n1": pytest.approx(1.42e-15), "xring.n2": pytest.approx(1.76e-15)}


@pytest.mark.parametrize("text, message", [
    ("", "no net"),
    ("n1 1.0 pF\n", "expected"),
    ("n1 many\n", "not a number"),
    ("n1 -1\n", "wiring of"),
    ("n1 nan\n", "wiring of"),
    ("n1 1\nN1 2\n", "twice"),
])
def test_read_wiring_rejects(tmp_path, text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_wiring(write(tmp_path, "wiring.txt", text))


def test_read_wiring_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such"):
        sizing.read_wiring(tmp_path / "none.txt")


def test_post_layout_marks_every_mos_and_nothing_else():
    text = sizing.post_layout(RING)
    lines = text.splitlines()
    assert lines[2] == "XP2S p2 vbp vdd vdd sg13_lv_pmos w=1.30u l=1.00u ng=1 pre_layout=0 ; one unit"
    assert lines[3] == "XP2W n2 n1 p2 vdd sg13_lv_pmos"
    assert lines[4] == "+ w=0.60u l=0.13u ng=1 pre_layout=0"
    assert lines[5].endswith("ng=1 pre_layout=0")
    assert "pre_layout" not in lines[6]
    assert text.count("pre_layout=0") == 3


def test_post_layout_refuses_a_second_setting():
    with pytest.raises(sizing.SizingError, match="already"):
        sizing.post_layout("XN1 d g s b sg13_lv_nmos w=1u l=1u pre_layout=1\n")


def test_wiring_lands_in_the_subcircuit_that_holds_the_net():
    texts = sizing.add_wiring({"brc_core.sp": CORE, "brc_ring.sp": RING},
                              {"n1": 1e-15, "xring.n2": 2e-15})
    ring = [line for line in texts["brc_ring.sp"].split(".ends brc_ring")[0].splitlines() if line.startswith("cwire")]
    core = [line for line in texts["brc_core.sp"].split(".ends brc_core")[0].splitlines() if line.startswith("cwire")]
    assert [line.split()[1:] for line in ring] == [["n2", "vss", "2e-15"]]
    assert [line.split()[1:] for line in core] == [["n1", "vss", "1e-15"]]


def test_wiring_on_an_unknown_instance_fails():
    with pytest.raises(sizing.SizingError, match="no instance xbias"):
        sizing.add_wiring({"brc_core.sp": CORE, "brc_ring.sp": RING}, {"xbias.vref": 1e-15})


def test_ramp_levels_after_start():
    time = np.linspace(0, 10e-9, 1001)
    values = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    values[time < 2e-9] = 1.3
    low, high = sizing.ramp_levels({"time": time, "v(n2)": values}, "v(n2)", 2e-9)
    assert low == pytest.approx(0.1, abs=2e-3)
    assert high == pytest.approx(1.1, abs=2e-3)


def test_ramp_levels_need_points_and_the_column():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError, match="too few"):
        sizing.ramp_levels({"time": time, "v(n2)": time}, "v(n2)", 9.95e-9)
    with pytest.raises(measure.MeasureError, match="no column"):
        sizing.ramp_levels({"time": time, "v(n2)": time}, "v(n4)", 0)


def test_with_pre_layout_sets_every_extracted_device():
    text = "X1 d g s b sg13_lv_nmos w=1e-06 pre_layout=0\nC1 d s 1f\nX2 d g s b sg13_lv_pmos pre_layout=0\n"
    changed, count = sizing.with_pre_layout(text, 1)
    assert count == 2
    assert changed.count("pre_layout=1") == 2 and "pre_layout=0" not in changed


def test_with_pre_layout_needs_an_extracted_netlist():
    with pytest.raises(sizing.SizingError, match="no pre_layout=0"):
        sizing.with_pre_layout("X1 d g s b sg13_lv_nmos w=1e-06\n", 1)
