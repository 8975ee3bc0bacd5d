import pytest

from brc import daccheck, measure

NETLIST = """* extracted
.subckt brc_core vdd vss en ibias trim0 trim1 trim2 trim3 n1
XBIAS.XCS dp enq dc vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1
XBIAS.XCD d vss cap_cmim w=6e-06 l=6e-06 m=1
Cext_1 vbp vss 1.5f
cext_2 vbp
+ vdd 0.2f
XBIAS.XU0_0 l0 vref vss vss sg13_lv_nmos w=1.5e-07
+ l=2.5e-06 ng=1
.ends brc_core
"""


def write_wave(path, names, rows):
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def probes(fingers):
    return [daccheck.probe(code, finger) for code in daccheck.CODES for finger in fingers]


def test_capacitors_dropped_with_their_continuations():
    text = daccheck.without_capacitors(NETLIST)
    assert "Cext_1" not in text and "cext_2" not in text and "+ vdd 0.2f" not in text
    assert "XBIAS.XCD d vss cap_cmim" in text
    assert "+ l=2.5e-06 ng=1" in text
    assert text.count("\n") == NETLIST.count("\n") - 3


def test_switch_found_alone_and_in_fingers():
    assert daccheck.switch_fingers(NETLIST) == ["xbias.xcs"]
    split = NETLIST.replace("XBIAS.XCS dp", "XBIAS.XCS_0 dp") + "XBIAS.XCS_1 dp enq dc vss sg13_lv_nmos\n"
    assert daccheck.switch_fingers(split) == ["xbias.xcs_0", "xbias.xcs_1"]


def test_switch_missing_fails():
    with pytest.raises(measure.MeasureError, match="no device xbias.xcs"):
        daccheck.switch_fingers(NETLIST.replace("XBIAS.XCS ", "XBIAS.XCSW "))


def test_currents_summed_over_fingers_at_the_operating_point(tmp_path):
    fingers = ["xbias.xcs_0", "xbias.xcs_1"]
    first = [1e-5 * (index + 1) for index in range(len(fingers) * len(daccheck.CODES))]
    wave = write_wave(tmp_path / "dac.txt", probes(fingers), [[0, *first], [1e-11, *(2 * value for value in first)]])
    result = daccheck.currents(measure.load(wave), fingers)
    assert result == pytest.approx({0: 3e-5, 7: 7e-5, 8: 11e-5, 15: 15e-5})


def test_difference_known_answer():
    assert daccheck.difference_pct(25.25e-6, 25e-6) == pytest.approx(1.0)
    assert daccheck.difference_pct(24.75e-6, 25e-6) == pytest.approx(-1.0)


def test_missing_probe_fails(tmp_path):
    names = probes(["xbias.xcs"])[:-1]
    wave = write_wave(tmp_path / "dac.txt", names, [[0, *[1e-5] * len(names)], [1e-11, *[1e-5] * len(names)]])
    with pytest.raises(measure.MeasureError, match="no column"):
        daccheck.currents(measure.load(wave), ["xbias.xcs"])


def test_zero_current_fails(tmp_path):
    names = probes(["xbias.xcs"])
    wave = write_wave(tmp_path / "dac.txt", names, [[0, *[0.0] * len(names)], [1e-11, *[0.0] * len(names)]])
    with pytest.raises(measure.MeasureError, match="code 0"):
        daccheck.currents(measure.load(wave), ["xbias.xcs"])


def test_garbled_output_fails(tmp_path):
    wave = tmp_path / "dac.txt"
    wave.write_text("time " + " ".join(probes(["xbias.xcs"])) + "\n0 1e-5 oops\n")
    with pytest.raises(measure.MeasureError):
        daccheck.currents(measure.load(wave), ["xbias.xcs"])
