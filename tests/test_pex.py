from pathlib import Path

import pytest

from layout import pex

CASES = Path(__file__).parent / "cases" / "pex"

SCHEMATIC = """* cell
.subckt cell vdd vss a y
XN y mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ; two fingers
XP y mid vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XI mid a vdd vss inverter
.ends cell
"""

RAW = """* kpex
.SUBCKT cell a mid vdd vss y
XN_0 y mid vss vss sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=5e-14 ad=5e-14
+ ps=1e-06 pd=1e-06
XN_1 vss mid y vss sg13_lv_nmos w=1.5e-07 l=1.3e-07
XP y mid VDD vdd sg13_lv_pmos w=4.5e-07 l=1.3e-07
XI.XC \\$7 vss cap_cmim w=6e-06 l=6e-06 m=1
XI.XR a \\$7 vss rhigh w=5e-07 l=5.1e-06 ps=0 b=0 m=1
Cext_1 a \\$7 0.25f
Cext_2 vss VSS 1f
Cext_3 y vdd 1.5f
.ENDS cell
"""

HIERARCHY = """* top
.subckt part a b vss
XN x a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XR x b vss rhigh w=0.5e-6 l=5e-6
.ends part
.subckt top in out vss
XA in out vss part
.ends top
"""


def test_finish_known_answer():
    text, summary = pex.finish(RAW, SCHEMATIC, "cell")
    lines = text.splitlines()
    assert lines[1] == ".subckt cell vdd vss a y"
    assert lines[2] == ("XN_0 y mid vss vss sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=5e-14 ad=5e-14 "
                        "ps=1e-06 pd=1e-06 ng=1 pre_layout=0")
    assert "XP y mid vdd vdd sg13_lv_pmos w=4.5e-07 l=1.3e-07 ng=1 pre_layout=0" in lines
    assert "XI.XC net_7 vss cap_cmim w=6e-06 l=6e-06 m=1" in lines
    assert "Cext_1 a net_7 0.25f" in lines
    assert not any(line.startswith("Cext_2") for line in lines)
    assert lines[-1] == ".ends cell"
    assert summary["fingers"] == 3
    assert summary["capacitors"] == 2
    assert summary["wiring_ff"] == pytest.approx(1.75)
    assert summary["unnamed"] == []
    assert summary["labelled"] == ["mid"]


def test_unlabelled_internal_net_named_after_the_schematic():
    raw = RAW.replace(" mid", " \\$9").replace("a \\$9 vdd", "a vdd")
    text, summary = pex.finish(raw, SCHEMATIC, "cell")
    assert "XN_1 vss mid y vss sg13_lv_nmos w=1.5e-07 l=1.3e-07 ng=1 pre_layout=0" in text.splitlines()
    assert summary["unnamed"] == [] and summary["labelled"] == []


def test_internal_net_in_two_layout_pieces_left_unnamed():
    raw = RAW.replace(" mid", " \\$9").replace("a \\$9 vdd", "a vdd").replace("XN_1 vss \\$9", "XN_1 vss \\$10")
    text, summary = pex.finish(raw, SCHEMATIC, "cell")
    assert summary["split"] == ["mid"] and summary["unnamed"] == ["mid"]
    assert "XN_0 y net_9 vss vss" in text


def test_schematic_leaves_and_nets():
    lines = pex.logical_lines(HIERARCHY)
    reference = pex.leaves(lines, "top")
    assert reference["xa.xn"] == ("sg13_lv_nmos", ["xa.x", "in", "vss", "vss"])
    assert reference["xa.xr"] == ("rhigh", ["xa.x", "out", "vss"])
    devices = [("XA.XN_0", ["vss", "in", "$3", "vss"], "sg13_lv_nmos"),
               ("XA.XN_1", ["$3", "in", "vss", "vss"], "sg13_lv_nmos"),
               ("XA.XR", ["$7", "$3", "vss"], "rhigh")]
    assert pex.schematic_nets(devices, reference) == {"vss": "vss", "in": "in", "$3": "xa.x", "$7": "out"}


def test_missing_port_fails():
    with pytest.raises(pex.ExtractError, match="ports missing .*: y"):
        pex.finish(RAW.replace(".SUBCKT cell a mid vdd vss y", ".SUBCKT cell a mid vdd vss"), SCHEMATIC, "cell")


def test_layout_device_names_fail():
    with pytest.raises(pex.ExtractError, match="layout names"):
        pex.finish(RAW.replace("XP y", "X$12 y"), SCHEMATIC, "cell")


def test_tap_device_fails():
    with pytest.raises(pex.ExtractError, match="untap"):
        pex.finish(RAW.replace(".ENDS", "X$20 vss sub! ptap1\n.ENDS"), SCHEMATIC, "cell")


def test_garbled_netlist_fails():
    with pytest.raises(pex.ExtractError, match="no .ends"):
        pex.finish(RAW.replace(".ENDS cell", ""), SCHEMATIC, "cell")
    with pytest.raises(pex.ExtractError, match="not a number"):
        pex.finish(RAW.replace("0.25f", "0.2x5f"), SCHEMATIC, "cell")
    with pytest.raises(pex.ExtractError, match="0 definitions"):
        pex.finish(RAW, SCHEMATIC, "other")


def test_spice_numbers():
    assert pex.spice_number("0.25f") == pytest.approx(0.25e-15)
    assert pex.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert pex.spice_number("2meg") == pytest.approx(2e6)
    assert pex.spice_number("3pF") == pytest.approx(3e-12)


def test_inline_resolves_includes(tmp_path):
    (tmp_path / "part.sp").write_text(".subckt part a b\nR1 a b 1k\n.ends part\n")
    (tmp_path / "top.sp").write_text("* top\n.include part.sp\n.subckt top a\nX1 a 0 part\n.ends top\n")
    text = pex.inline(tmp_path / "top.sp")
    assert ".subckt part a b" in text
    assert not any(line.startswith(".include") for line in text.splitlines())


def test_inline_missing_or_circular_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".include gone.sp\n")
    with pytest.raises(pex.ExtractError, match="no such file"):
        pex.inline(tmp_path / "top.sp")
    (tmp_path / "loop.sp").write_text(".include loop.sp\n")
    with pytest.raises(pex.ExtractError, match="includes itself"):
        pex.inline(tmp_path / "loop.sp")


def test_floating_conductor_folded_known_answer():
    capacitors = [("C1", "a", "f", 1e-15), ("C2", "f", "b", 1e-15), ("C3", "f", "vss", 2e-15),
                  ("C4", "a", "b", 0.5e-15), ("C5", "g", "h", 1e-15)]
    folded, floating = pex.fold_floating(capacitors, {"a", "b", "vss"})
    assert floating == ["f", "g", "h"]

    def between(first, second):
        return sum(value for _, one, other, value in folded if {one, other} == {first, second})

    assert len(folded) == 4
    assert between("a", "b") == pytest.approx(0.75e-15)
    assert between("a", "vss") == pytest.approx(0.5e-15)
    assert between("b", "vss") == pytest.approx(0.5e-15)


def test_floating_net_in_extracted_netlist_folded():
    raw = RAW.replace("Cext_3 y vdd 1.5f", "Cext_3 y \\$40 1f\nCext_4 \\$40 vdd 1f")
    text, summary = pex.finish(raw, SCHEMATIC, "cell")
    assert summary["floating"] == ["net_40"]
    assert "net_40" not in text
    assert "Cfloat_1 vdd y 0.5f" in text


EXTRACTED = """* extracted
.subckt ring vdd vss n1
XRING.XN2W xring.n2 n1 vss vss sg13_lv_nmos w=3e-07 l=1.3e-07 ng=1
XRING.XC2 xring.n2 vss cap_cmim w=1.4e-06 l=1.4e-06 m=1
C1 n1 vss 0.5f
C2 n1 xring.n2 0.25f
C3 XRING.N2 vdd 1e-15
C4 vdd vss 3f
C5 n1 n1 7f
.ends ring
"""


def test_wiring_known_answer():
    totals = pex.wiring(EXTRACTED, "ring", ["n1", "xring.n2", "vdd"])
    assert totals["n1"] == pytest.approx(0.75e-15)
    assert totals["xring.n2"] == pytest.approx(1.25e-15)
    assert totals["vdd"] == pytest.approx(4e-15)


def test_wiring_coupling_counts_on_both_nets():
    alone = pex.wiring(EXTRACTED.replace("C2 n1 xring.n2 0.25f\n", ""), "ring", ["n1", "xring.n2"])
    both = pex.wiring(EXTRACTED, "ring", ["n1", "xring.n2"])
    assert both["n1"] - alone["n1"] == pytest.approx(0.25e-15)
    assert both["xring.n2"] - alone["xring.n2"] == pytest.approx(0.25e-15)


def test_wiring_missing_net_fails():
    with pytest.raises(pex.ExtractError, match="no capacitor on n5"):
        pex.wiring(EXTRACTED, "ring", ["n1", "n5"])


def test_wiring_garbled_capacitor_fails():
    with pytest.raises(pex.ExtractError, match="without a value"):
        pex.wiring(EXTRACTED.replace("C1 n1 vss 0.5f", "C1 n1 vss"), "ring", ["n1"])
    with pytest.raises(pex.ExtractError, match="not a number"):
        pex.wiring(EXTRACTED.replace("0.5f", "0.5ff5"), "ring", ["n1"])


SPLIT = """* extracted
.subckt bias vdd vss vbp vbn
XBIAS.XCP vbp vdd cap_cmim w=1e-05 l=1e-05 m=1
XBIAS.XCN vbn vss cap_cmim w=1e-05 l=1e-05 m=1
XBIAS.XPD_0 dp vbp vdd vdd sg13_lv_pmos w=1e-06 l=1e-06 ng=1
C1 vbp vdd 40f
C2 VDD vbp 1f
C3 vbp vss 3f
C4 vbp vbn 0.5f
C5 vbn vss 30f
C6 vbp vbp 9f
.ends bias
"""


def test_split_known_answer():
    found = pex.split(SPLIT, "bias", "vbp")
    assert list(found) == ["vdd", "vss", "vbn"]
    wiring, mim = found["vdd"]
    assert wiring == pytest.approx(41e-15)
    assert mim == pytest.approx(150e-15 + 1.6e-15)
    assert found["vss"] == pytest.approx((3e-15, 0.0))
    assert found["vbn"] == pytest.approx((0.5e-15, 0.0))
    assert pex.split(SPLIT, "bias", "vbn")["vbp"] == pytest.approx((0.5e-15, 0.0))


def test_split_table_totals():
    table = pex.split_table(pex.split(SPLIT, "bias", "vbp"), "vbp", "netlist")
    assert table.splitlines()[-1].split() == ["total", "44.500", "151.600", "196.100"]


def test_split_missing_net_fails():
    with pytest.raises(pex.ExtractError, match="no capacitor on vcn"):
        pex.split(SPLIT, "bias", "vcn")


def test_split_garbled_input_fails():
    with pytest.raises(pex.ExtractError, match="without w and l"):
        pex.split(SPLIT.replace("w=1e-05 l=1e-05 m=1\nXBIAS.XCN", "m=1\nXBIAS.XCN"), "bias", "vbp")
    with pytest.raises(pex.ExtractError, match="not a number"):
        pex.split(SPLIT.replace("40f", "4o0f"), "bias", "vbp")
    with pytest.raises(pex.ExtractError, match="without a value"):
        pex.split(SPLIT.replace("C3 vbp vss 3f", "C3 vbp vss"), "bias", "vbp")


def test_split_command_missing_netlist_fails(monkeypatch, capsys):
    CASES.mkdir(parents=True, exist_ok=True)
    gone = CASES / "gone.spice"
    gone.unlink(missing_ok=True)
    monkeypatch.setattr("sys.argv", ["pex.py", "split", str(gone), "vbp", "--cell", "bias"])
    with pytest.raises(SystemExit, match="no such file"):
        pex.main()


def test_split_command_prints_table(monkeypatch, capsys):
    CASES.mkdir(parents=True, exist_ok=True)
    netlist = CASES / "split.spice"
    netlist.write_text(SPLIT)
    monkeypatch.setattr("sys.argv", ["pex.py", "split", str(netlist), "vbp", "--cell", "bias"])
    pex.main()
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[2:]}
    assert rows["vdd"] == ["41.000", "151.600", "192.600"]


def test_flatten_keeps_parameters():
    devices = pex.flatten(pex.logical_lines(HIERARCHY), "top")
    assert devices["xa.xn"] == ("sg13_lv_nmos", ["xa.x", "in", "vss", "vss"], {"w": "0.3u", "l": "0.13u", "ng": "2"})
    assert devices["xa.xr"][2] == {"w": "0.5e-6", "l": "5e-6"}


def test_net_inside_a_subcircuit_named_by_its_path():
    schematic = """* top
.subckt pair a y vss
XN1 h a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2 y h vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends pair
.subckt top in out vss
XP in out vss pair
.ends top
"""
    raw = """* kpex
.SUBCKT top in out vss
XP.XN1 \\$7 in vss vss sg13_lv_nmos w=3e-07 l=1.3e-07
XP.XN2 out \\$7 vss vss sg13_lv_nmos w=3e-07 l=1.3e-07
Cext_1 \\$7 vss 0.2f
.ENDS top
"""
    text, summary = pex.finish(raw, schematic, "top")
    assert "Cext_1 xp.h vss 0.2f" in text.splitlines()
    assert "XP.XN2 out xp.h vss vss sg13_lv_nmos w=3e-07 l=1.3e-07 ng=1 pre_layout=0" in text.splitlines()
    assert summary["unnamed"] == []
