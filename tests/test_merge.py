import pytest

from brc import merge
from brc.merge import MergeError

CORE = """* cells
.subckt brc_core vdd vss a y
XU_0 d a vss vss sg13_lv_nmos w=3e-07 l=2.5e-06 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06 ng=1 pre_layout=0
XU_1 vss a d vss sg13_lv_nmos w=3e-07 l=2.5e-06 as=4e-13 ad=8e-13 ps=4e-06 pd=8e-06 ng=1 pre_layout=0
XU_2 d a vss vss sg13_lv_nmos w=3e-07
+ l=2.5e-06 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06 ng=1 pre_layout=0
XP_0 y a vdd vdd sg13_lv_pmos w=1e-06 l=1.3e-07 as=3e-13 ad=3e-13 ps=2e-06 pd=2e-06 ng=1 pre_layout=0
XL_0 d y vss vss sg13_lv_nmos w=3e-07 l=2.5e-06 as=1e-13 ad=1e-13 ps=1e-06 pd=1e-06 ng=1 pre_layout=0
Cext_1 d y 0.5f
.ends brc_core
.subckt brc_buffer vdd vss a y
XN0 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends brc_buffer
"""


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    tokens = line.split()
    return tokens[1:6], dict(token.split("=") for token in tokens[6:])


def test_fingers_join_with_areas_on_their_nets():
    text, before, after = merge.merge_fingers(CORE, "brc_core")
    assert (before, after) == (5, 3)
    nodes, parameters = device(text, "XU_0")
    assert nodes == ["d", "a", "vss", "vss", "sg13_lv_nmos"]
    assert float(parameters["w"]) == pytest.approx(9e-7)
    assert parameters["ng"] == "3"
    # the flipped finger puts its source area on d and its drain area on vss
    assert float(parameters["ad"]) == pytest.approx(2e-13 + 4e-13 + 2e-13)
    assert float(parameters["as"]) == pytest.approx(1e-13 + 8e-13 + 1e-13)
    assert float(parameters["pd"]) == pytest.approx(2e-6 + 4e-6 + 2e-6)
    assert float(parameters["ps"]) == pytest.approx(1e-6 + 8e-6 + 1e-6)
    assert parameters["pre_layout"] == "0"
    assert "XU_1" not in text and "XU_2" not in text


def test_kept_fingers_stay_devices():
    text, before, after = merge.merge_fingers(CORE, "brc_core", keep=("XU_",))
    assert (before, after) == (2, 2)
    assert all(name in text for name in ("XU_0 ", "XU_1 ", "XU_2 "))
    assert "ng=3" not in text


def test_other_gate_and_other_cells_stay_apart():
    text, _, _ = merge.merge_fingers(CORE, "brc_core")
    assert device(text, "XL_0")[1]["ng"] == "1"
    assert device(text, "XP_0")[1]["ng"] == "1"
    assert "XN1 y a vss vss" in text
    assert "Cext_1 d y 0.5f" in text


def test_finger_without_areas_fails():
    broken = CORE.replace("as=4e-13 ", "")
    with pytest.raises(MergeError, match="XU_1: no as"):
        merge.merge_fingers(broken, "brc_core")


def test_garbled_parameter_fails():
    with pytest.raises(MergeError):
        merge.merge_fingers(CORE.replace("w=3e-07 l=2.5e-06 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06 ng=1 pre_layout=0\nXU_1",
                                         "w=3e-07 l=2.5e-06 as=1e-13 ad=junk ps=1e-06 pd=2e-06 ng=1 pre_layout=0\nXU_1"),
                            "brc_core")


def test_missing_cell_fails():
    with pytest.raises(MergeError, match="0 definitions"):
        merge.merge_fingers(CORE, "brc_top")
    with pytest.raises(MergeError, match="no .ends"):
        merge.merge_fingers(CORE.split(".ends brc_core")[0], "brc_core")


def test_header_mismatch_sections():
    corner = ".lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerRES.lib res_wcs\n"
    sample = ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/models/cornerCAP.lib cap_typ_mismatch\n"
    assert not merge.draws_mismatch(corner)
    assert merge.draws_mismatch(sample)
    with pytest.raises(MergeError):
        merge.draws_mismatch(".lib /kit/models/cornerRES.lib res_typ\n")


def test_corner_runs_merge_and_samples_keep_fingers():
    from pathlib import Path

    from brc import sim
    folder = Path(__file__).parent / "cases" / "merge"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(CORE)
    corner = folder / "corner.spice"
    corner.write_text(".lib /kit/models/cornerMOSlv.lib mos_ff\n")
    sample = folder / "sample.spice"
    sample.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n")
    merged = sim.corner_netlist(corner, netlist, folder, "brc_core")
    assert merged != netlist and "ng=3" in merged.read_text()
    assert sim.corner_netlist(sample, netlist, folder, "brc_core") == netlist
    with pytest.raises(sim.SimError):
        sim.corner_netlist(folder / "absent.spice", netlist, folder, "brc_core")
