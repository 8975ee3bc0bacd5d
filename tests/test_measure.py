from pathlib import Path

import numpy as np
import pytest

from brc.measure import (
    MeasureError, column, cycle_extremes, duty, enable_time, frequency, high_pulses, largest_step_pct, load,
    mean_current, nearest_error_pct, periods, ramp_rail_pct, ramp_start_pct, ratio_move_pct, sense_reversals,
    level_at, park_time, ramp_settle, settle_time, settled_edges, starved_share, step_excess_pct, swing)

CASES = Path(__file__).parent / "cases"
VDD = 1.2
EDGE = 50e-12
STEP = 5e-12


def write_text(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


def write(name, columns):
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    lines = [" " + "".join(f"{key:<18}" for key in names)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in table]
    return write_text(name, "\n".join(lines) + "\n")


def pulse_wave(pulses, stop):
    corner_times, corner_levels = [0.0], [0.0]
    for rise, width in pulses:
        corner_times += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        corner_levels += [0.0, VDD, VDD, 0.0]
    time = np.linspace(0.0, stop, round(stop / STEP) + 1)
    return time, np.interp(time, corner_times, corner_levels)


def clock_case(name, pulses, stop, t_enable=10e-9):
    time, clk = pulse_wave(pulses, stop)
    en = np.interp(time, [0.0, t_enable - EDGE / 2, t_enable + EDGE / 2], [0.0, 0.0, VDD])
    data = load(write(name, {"time": time, "v(clk)": clk, "v(en)": en}))
    return data["time"], column(data, "v(clk)"), enable_time(data["time"], column(data, "V(EN)"), VDD)


def square_pulses(freq, high_fraction, first, stop):
    period = 1 / freq
    count = int((stop - first) / period) + 1
    return [(first + k * period, high_fraction * period) for k in range(count)]


def pulses_from_periods(first, lengths):
    rises = first + np.concatenate(([0.0], np.cumsum(lengths)))
    return [(rise, 2.5e-9) for rise in rises]


# clock measurements

@pytest.mark.parametrize("freq", [200e6, 100e6])
def test_square_wave(freq):
    stop = 200e-9
    time, clk, t_enable = clock_case(f"square_{freq / 1e6:.0f}.txt", square_pulses(freq, 0.4, 12.3e-9, stop), stop)

    assert t_enable == pytest.approx(10e-9, abs=1e-12)
    assert frequency(time, clk, VDD, t_enable) == pytest.approx(freq, rel=1e-3)
    assert duty(time, clk, VDD, t_enable) == pytest.approx(40, abs=0.5)
    assert swing(time, clk, VDD, t_enable) == pytest.approx(100, rel=0.01)


def test_periods_after_start():
    stop = 60e-9
    time, clk, _ = clock_case("periods.txt", square_pulses(200e6, 0.4, 12.3e-9, stop), stop)
    cycles = periods(time, clk, VDD, 40e-9)

    assert cycles[0][0] == pytest.approx(42.3e-9, abs=1e-12)
    assert len(cycles) == 3
    assert all(length == pytest.approx(5e-9, abs=1e-12) for _, length in cycles)


def test_too_few_cycles():
    stop = 160e-9
    time, clk, t_enable = clock_case("few_cycles.txt", square_pulses(100e6, 0.4, 12.3e-9, stop), stop)

    with pytest.raises(MeasureError, match=r"\b9 whole cycles"):
        frequency(time, clk, VDD, t_enable)
    with pytest.raises(MeasureError, match=r"\b9 whole cycles"):
        duty(time, clk, VDD, t_enable)
    assert frequency(time, clk, VDD, t_enable, min_cycles=9) == pytest.approx(100e6, rel=1e-3)


def test_settle_time_decaying_period():
    lengths = np.array([8.0, 7.0, 6.0, 5.5, 5.2, 5.1] + [5.0] * 20) * 1e-9
    pulses = pulses_from_periods(12e-9, lengths)
    time, clk, t_enable = clock_case("settle.txt", pulses, pulses[-1][0] + 4e-9)

    assert settle_time(time, clk, VDD, t_enable) == pytest.approx(28.5e-9, abs=0.1e-9)
    assert settle_time(time, clk, VDD, t_enable, tolerance=0.01) == pytest.approx(38.8e-9, abs=0.1e-9)


def test_settle_time_already_settled():
    pulses = pulses_from_periods(12e-9, [5e-9] * 30)
    time, clk, t_enable = clock_case("settled.txt", pulses, pulses[-1][0] + 4e-9)

    assert settle_time(time, clk, VDD, t_enable) == pytest.approx(2e-9, abs=0.1e-9)


def test_settle_time_too_few_periods():
    pulses = pulses_from_periods(12e-9, [5e-9] * 6)
    time, clk, t_enable = clock_case("settle_short.txt", pulses, pulses[-1][0] + 4e-9)

    with pytest.raises(MeasureError, match="6 periods"):
        settle_time(time, clk, VDD, t_enable)


def test_ramp_settle_decaying_period():
    lengths = np.array([8.0, 7.0, 6.0, 5.5, 5.2, 5.1] + [5.0] * 20) * 1e-9
    pulses = pulses_from_periods(12e-9, lengths)
    time, clk, t_enable = clock_case("ramp_settle.txt", pulses, pulses[-1][0] + 4e-9)

    settle, settled = ramp_settle(time, clk, VDD, t_enable)
    assert settled
    assert settle == pytest.approx(28.5e-9, abs=0.1e-9)


def test_ramp_settle_still_drifting():
    lengths = 5e-9 * 0.98 ** np.arange(26)
    pulses = pulses_from_periods(12e-9, lengths)
    time, clk, t_enable = clock_case("ramp_drift.txt", pulses, pulses[-1][0] + 4e-9)

    settle, settled = ramp_settle(time, clk, VDD, t_enable)
    assert not settled
    assert settle == pytest.approx(time[-1] - t_enable)


def test_ramp_settle_too_few_periods():
    pulses = pulses_from_periods(12e-9, [5e-9] * 10)
    time, clk, t_enable = clock_case("ramp_short.txt", pulses, pulses[-1][0] + 4e-9)

    assert ramp_settle(time, clk, VDD, t_enable) == (pytest.approx(time[-1] - t_enable), False)
    with pytest.raises(MeasureError, match="outside the data"):
        ramp_settle(time, clk, VDD, time[-1] + 1e-9)


def test_level_at():
    time = np.linspace(0.0, 10e-9, 11)
    values = np.linspace(0.0, 1.0, 11)

    assert level_at(time, values, 2.5e-9) == pytest.approx(0.25)
    assert level_at(time, values[::-1], 2.5e-9) == pytest.approx(0.75)
    with pytest.raises(MeasureError, match="outside the data"):
        level_at(time, values, 11e-9)
    with pytest.raises(MeasureError):
        level_at(time, values[:5], 2e-9)


@pytest.mark.parametrize("runt", [2, 17])
def test_high_pulses_runt(runt):
    pulses = [(12e-9 + k * 5e-9, 0.4e-9 if k == runt else 2.5e-9) for k in range(20)]
    time, clk, _ = clock_case(f"runt_{runt}.txt", pulses, 120e-9)
    found = high_pulses(time, clk, VDD, 0.0, 120e-9)

    assert len(found) == len(pulses)
    for (rise, width), (expected_rise, expected_width) in zip(found, pulses):
        assert rise == pytest.approx(expected_rise, abs=1e-12)
        assert width == pytest.approx(expected_width, abs=1e-12)
    assert min(range(len(found)), key=lambda k: found[k][1]) == runt


def test_high_pulses_window_and_open_end():
    pulses = [(12e-9 + k * 5e-9, 2.5e-9) for k in range(10)]
    time, clk, _ = clock_case("open_end.txt", pulses, pulses[-1][0] + 1e-9)

    assert [rise for rise, _ in high_pulses(time, clk, VDD, 21.9e-9, 37.1e-9)] == pytest.approx(
        [22e-9, 27e-9, 32e-9, 37e-9], abs=1e-12)
    assert len(high_pulses(time, clk, VDD, 0.0, time[-1])) == 9


def test_enable_never_rises():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError, match="enable"):
        enable_time(time, np.zeros_like(time), VDD)


def test_nan_input():
    time = np.linspace(0.0, 10e-9, 11)
    clk = np.zeros_like(time)
    clk[4] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        periods(time, clk, VDD, 0.0)


# supply current

def test_mean_current():
    time = np.array([0.0, 50e-9, 100e-9, 100e-9, 150e-9, 200e-9])
    current = np.array([-1e-3, -1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    data = load(write("current.txt", {"time": time, "i(vdd1)": current}))
    time, current = data["time"], column(data, "I(VDD1)")

    assert mean_current(time, current, 0.0, 200e-9) == pytest.approx(2e-3, rel=1e-9)
    assert mean_current(time, current, 25e-9, 175e-9) == pytest.approx(2e-3, rel=1e-9)
    assert mean_current(time, current, 0.0, 150e-9) == pytest.approx(5e-3 / 3, rel=1e-9)
    assert mean_current(time, -current, 0.0, 150e-9) == pytest.approx(-5e-3 / 3, rel=1e-9)

    with pytest.raises(MeasureError, match="outside"):
        mean_current(time, current, 150e-9, 250e-9)
    with pytest.raises(MeasureError, match="points"):
        mean_current(time, current, 10e-9, 20e-9)


# trim tables

def test_largest_step_pct():
    ascending = [180e6, 185e6, 190e6, 210e6, 214e6]
    expected = [5 / 180 * 100, 5 / 185 * 100, 20 / 190 * 100, 4 / 210 * 100]

    assert largest_step_pct(ascending) == pytest.approx(expected, rel=1e-9)
    assert largest_step_pct(ascending[::-1]) == pytest.approx(expected[::-1], rel=1e-9)
    assert max(largest_step_pct(ascending[::-1])) == pytest.approx(20 / 190 * 100, rel=1e-9)


def test_nearest_error_pct():
    ascending = [190e6, 197e6, 204e6, 215e6]
    code, error = nearest_error_pct(ascending, 200e6)
    assert code == 1
    assert error == pytest.approx(1.5, rel=1e-9)

    code, error = nearest_error_pct(ascending[::-1], 200e6)
    assert code == 2
    assert error == pytest.approx(1.5, rel=1e-9)


def test_sense_reversals_of_monotonic_laws():
    assert sense_reversals([150e6 * 1.025 ** code for code in range(16)]) == 0
    assert sense_reversals([260e6 / 1.03 ** code for code in range(16)]) == 0


@pytest.mark.parametrize("dips, count", [((7,), 1), ((4, 11), 2)])
def test_sense_reversals_count_steps_against_the_law(dips, count):
    rising = [150e6 + code * 5e6 for code in range(16)]
    for code in dips:
        rising[code] = rising[code - 1] - 1e6
        rising[code + 1] = rising[code - 1] + 2e6
    assert sense_reversals(rising) == count
    assert sense_reversals(rising[::-1]) == count


@pytest.mark.parametrize("law, message", [
    ([200e6 + (code % 2) * 3e6 for code in range(15)] + [200e6], "same frequency"),
    ([150e6 + code * 5e6 for code in range(15)], "16 frequencies, got 15"),
    ([150e6 + code * 5e6 for code in range(15)] + [float("nan")], "NaN"),
    ([150e6 + code * 5e6 for code in range(15)] + [None], "NaN"),
    ([-150e6 + code * 5e6 for code in range(16)], "positive"),
    ([150e6 + code * 5e6 for code in range(15)] + ["fast"], "not a number"),
])
def test_sense_reversals_rejects(law, message):
    with pytest.raises(MeasureError, match=message):
        sense_reversals(law)


# ramp swing of the starved stages

def ramp_case(name, levels, period=5e-9, first=12.3e-9):
    """clk at a fixed period and a node that falls to each cycle's low at 30% of the cycle and rises to its
    high at 80%, with en at 10 ns, so the window from 55 ns starts at the ninth rise."""
    stop = first + (len(levels) + 0.5) * period
    time, clk = pulse_wave([(first + k * period, period / 2) for k in range(len(levels) + 1)], stop)
    corners, values = [0.0], [levels[0][1]]
    for k, (low, high) in enumerate(levels):
        corners += [first + (k + 0.3) * period, first + (k + 0.8) * period]
        values += [low, high]
    en = np.interp(time, [0.0, 10e-9 - EDGE / 2, 10e-9 + EDGE / 2], [0.0, 0.0, VDD])
    data = load(write(name, {"time": time, "v(clk)": clk, "v(en)": en, "v(n2)": np.interp(time, corners, values)}))
    edges = settled_edges(data["time"], column(data, "v(clk)"), VDD, enable_time(data["time"], data["v(en)"], VDD))
    return data["time"], column(data, "v(n2)"), edges


def test_ramp_between_known_levels():
    # 0.24 V above vss and 0.18 V below vdd in every cycle
    time, node, edges = ramp_case("ramp_levels.txt", [(0.24, 1.02)] * 30)
    assert len(edges) - 1 >= 10
    lows, highs = cycle_extremes(time, node, edges)
    assert lows == pytest.approx(np.full(len(edges) - 1, 0.24), abs=1e-9)
    assert highs == pytest.approx(np.full(len(edges) - 1, 1.02), abs=1e-9)
    assert ramp_rail_pct(time, node, edges, VDD) == pytest.approx(20, abs=1e-6)
    assert ramp_start_pct(time, node, edges, VDD, "vss") == pytest.approx(20, abs=1e-6)
    assert ramp_start_pct(time, node, edges, VDD, "vdd") == pytest.approx(15, abs=1e-6)


def test_ramp_clipped_at_the_rails():
    time, node, edges = ramp_case("ramp_clipped.txt", [(-0.05, VDD + 0.05)] * 30)
    node = np.clip(node, 0.0, VDD)
    assert ramp_rail_pct(time, node, edges, VDD) == pytest.approx(0, abs=1e-9)
    assert ramp_start_pct(time, node, edges, VDD, "vdd") == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.36, 0.30), (0.30, 0.36)])
def test_ramp_worst_cycle_in_either_order(first, second):
    # two short cycles inside the window, unequal, and a worse one before the window that must not count
    levels = [(0.12, 1.14)] * 30
    levels[2] = (0.6, 0.6)
    levels[14], levels[21] = (first, 1.14), (0.12, VDD - second)
    time, node, edges = ramp_case(f"ramp_worst_{first:.2f}.txt", levels)
    assert ramp_rail_pct(time, node, edges, VDD) == pytest.approx(30, abs=1e-6)
    assert ramp_start_pct(time, node, edges, VDD, "vss") == pytest.approx(first / VDD * 100, abs=1e-6)
    assert ramp_start_pct(time, node, edges, VDD, "vdd") == pytest.approx(second / VDD * 100, abs=1e-6)


def test_ramp_rejects_bad_input():
    time, node, edges = ramp_case("ramp_bad.txt", [(0.24, 1.02)] * 30)
    with pytest.raises(MeasureError, match="4 cycles"):
        ramp_rail_pct(time, node, edges[:5], VDD)
    broken = node.copy()
    broken[len(node) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        ramp_rail_pct(time, broken, edges, VDD)
    with pytest.raises(MeasureError, match="shape"):
        ramp_start_pct(time, node[:-3], edges, VDD, "vss")
    with pytest.raises(MeasureError, match="inside the data"):
        ramp_rail_pct(time, node, edges + 10e-9, VDD)
    with pytest.raises(MeasureError, match="not a number"):
        cycle_extremes(time, node, [*edges[:-1], "late"])
    with pytest.raises(ValueError):
        ramp_start_pct(time, node, edges, VDD, "n4")


def test_ratio_move_pct():
    # 1% low at 1.08 V and 3% high at 1.32 V: the worst is the high side, in either order
    assert ratio_move_pct({1.08: 2.97, 1.2: 3.0, 1.32: 3.09}) == pytest.approx(3.0, rel=1e-9)
    assert ratio_move_pct({1.08: 3.09, 1.2: 3.0, 1.32: 2.97}) == pytest.approx(3.0, rel=1e-9)
    assert ratio_move_pct({1.32: 2.4, 1.08: 2.4, 1.2: 2.4}) == 0


@pytest.mark.parametrize("ratios, message", [
    ({1.08: 2.97, 1.32: 3.09}, "reference supply"),
    ({1.2: 3.0}, "two supplies"),
    ({1.08: float("nan"), 1.2: 3.0, 1.32: 3.09}, "NaN"),
    ({1.08: 2.97, 1.2: 0.0, 1.32: 3.09}, "positive"),
])
def test_ratio_move_pct_bad_input(ratios, message):
    with pytest.raises(MeasureError, match=message):
        ratio_move_pct(ratios)


# file loading

GOOD_HEADER = " time              v(a)              i(V1)\n"


def test_load_round_trip():
    path = write_text("good.txt", GOOD_HEADER
                      + " 0.0000000000e+00  0.0000000000e+00  -1.0000000000e-03\n"
                      + " 1.0000000000e-09  6.0000000000e-01  -2.0000000000e-03\n"
                      + " 1.0000000000e-09  6.0000000000e-01  -2.0000000000e-03\n"
                      + " 2.0000000000e-09  1.2000000000e+00  -3.0000000000e-03\n")
    data = load(path)

    assert list(data) == ["time", "v(a)", "i(V1)"]
    assert column(data, "i(v1)") == pytest.approx([-1e-3, -2e-3, -2e-3, -3e-3])
    assert column(data, "V(A)")[-1] == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        column(data, "v(b)")


@pytest.mark.parametrize("name, text, message", [
    ("empty.txt", "", "empty"),
    ("garbled.txt", GOOD_HEADER + " 0.0 0.0 0.0\n 1e-9 high 0.0\n", "not a number"),
    ("short_row.txt", GOOD_HEADER + " 0.0 0.0 0.0\n 1e-9 0.0\n", "2 columns"),
    ("no_time.txt", " v(a)  i(V1)\n 0.0 0.0\n 1.0 1.0\n", "time"),
    ("decreasing.txt", GOOD_HEADER + " 0.0 0.0 0.0\n 2e-9 0.0 0.0\n 1e-9 0.0 0.0\n", "decreases"),
    ("one_row.txt", GOOD_HEADER + " 0.0 0.0 0.0\n", "1 data rows"),
    ("nan.txt", GOOD_HEADER + " 0.0 0.0 0.0\n 1e-9 nan 0.0\n", "NaN"),
])
def test_load_rejects(name, text, message):
    with pytest.raises(MeasureError, match=message):
        load(write_text(name, text))


def test_load_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        load(CASES / "missing.txt")


# starved share of the ring period

def ring_nodes(starved_edge, basic_edge, cycles=12):
    period = 2 * (starved_edge + basic_edge)
    n1_times, n1_levels, n4_times, n4_levels = [0.0], [VDD], [0.0], [0.0]
    for cycle in range(cycles):
        fall = 1e-9 + cycle * period
        n4_rise = fall + starved_edge
        rise = n4_rise + basic_edge
        n4_fall = rise + starved_edge
        n1_times += [fall - EDGE / 2, fall + EDGE / 2, rise - EDGE / 2, rise + EDGE / 2]
        n1_levels += [VDD, 0.0, 0.0, VDD]
        n4_times += [n4_rise - EDGE / 2, n4_rise + EDGE / 2, n4_fall - EDGE / 2, n4_fall + EDGE / 2]
        n4_levels += [0.0, VDD, VDD, 0.0]
    stop = 1e-9 + cycles * period
    time = np.linspace(0.0, stop, round(stop / STEP) + 1)
    return time, np.interp(time, n1_times, n1_levels), np.interp(time, n4_times, n4_levels)


@pytest.mark.parametrize("starved_edge, basic_edge, share", [(1.5e-9, 1.0e-9, 0.6), (0.75e-9, 1.75e-9, 0.3)])
def test_starved_share(starved_edge, basic_edge, share):
    time, n1, n4 = ring_nodes(starved_edge, basic_edge)
    assert starved_share(time, n1, n4, VDD, 3e-9) == pytest.approx(share, abs=0.005)


def test_starved_share_without_edges():
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(MeasureError):
        starved_share(time, np.full_like(time, VDD), np.zeros_like(time), VDD, 0.0)


def step_cycles(periods_ns, start_ns=0.0):
    cycles, rise = [], start_ns * 1e-9
    for length in periods_ns:
        cycles.append((rise, length * 1e-9))
        rise += length * 1e-9
    return cycles


def test_step_excess_of_one_stretched_cycle():
    # settled 200 MHz before and 196 MHz after, one cycle of 5.3 ns (188.7 MHz), 3.66% below 196 MHz over 200
    cycles = step_cycles([5.0] * 10 + [5.3] + [5.102] * 10)
    excess = step_excess_pct(cycles, 50e-9, 200e-9, 200e6, 196e6, 200e6)
    assert excess == pytest.approx((196e6 - 1 / 5.3e-9) / 200e6 * 100, rel=1e-9)
    assert 3.5 < excess < 3.8


def test_step_excess_inside_span_is_zero():
    cycles = step_cycles([5.0] * 10 + [5.05, 5.08] + [5.102] * 10)
    assert step_excess_pct(cycles, 50e-9, 200e-9, 200e6, 196e6, 200e6) == 0.0


def test_step_excess_either_direction():
    # the same overshoot above the span, with the settled values given in both orders
    cycles = step_cycles([5.102] * 10 + [4.8] + [5.0] * 10)
    rising = step_excess_pct(cycles, 52e-9, 200e-9, 196e6, 200e6, 200e6)
    falling = step_excess_pct(cycles, 52e-9, 200e-9, 200e6, 196e6, 200e6)
    assert rising == falling == pytest.approx((1 / 4.8e-9 - 200e6) / 200e6 * 100, rel=1e-9)


def test_step_excess_picks_the_worst_cycle_in_either_order():
    early = step_excess_pct(step_cycles([5.0] * 10 + [5.6, 5.3] + [5.0] * 10), 50e-9, 200e-9, 200e6, 200e6, 200e6)
    late = step_excess_pct(step_cycles([5.0] * 10 + [5.3, 5.6] + [5.0] * 10), 50e-9, 200e-9, 200e6, 200e6, 200e6)
    assert early == late == pytest.approx((200e6 - 1 / 5.6e-9) / 200e6 * 100, rel=1e-9)


def test_step_excess_window_counts_cycles_that_end_inside():
    cycles = step_cycles([5.0] * 10 + [7.0] + [5.0] * 10)
    # the long cycle ends at 57 ns, inside a window from 52 ns and outside one from 58 ns
    assert step_excess_pct(cycles, 52e-9, 200e-9, 200e6, 200e6, 200e6) > 25
    assert step_excess_pct(cycles, 58e-9, 200e-9, 200e6, 200e6, 200e6) == 0.0


def test_step_excess_needs_cycles_and_positive_settled_values():
    cycles = step_cycles([5.0] * 20)
    with pytest.raises(MeasureError):
        step_excess_pct(cycles, 90e-9, 100e-9, 200e6, 200e6, 200e6)
    with pytest.raises(MeasureError):
        step_excess_pct(cycles, 0.0, 100e-9, 0.0, 200e6, 200e6)
    with pytest.raises(MeasureError):
        step_excess_pct(cycles, 0.0, 100e-9, float("nan"), 200e6, 200e6)


def parking(park_at, clk_last, n1_last):
    """clk toggling every 2.5 ns until park_at, then clk and n1 moving to their parked levels."""
    time = np.arange(0, 100e-9, 10e-12)
    clk = np.where((time // 2.5e-9) % 2 == 1, VDD, 0.0)
    n1 = VDD - clk
    clk = np.where(time >= park_at, clk_last, clk)
    n1 = np.where(time >= park_at, n1_last, n1)
    return time, clk, n1


def test_park_time_known_answer():
    # the last high pulse of clk is cut at 63.75 ns
    time, clk, n1 = parking(63.75e-9, 0.0, VDD)
    park, parked = park_time(time, clk, n1, VDD, 40e-9)
    assert parked
    assert park == pytest.approx(23.75e-9, abs=20e-12)


def test_park_time_needs_both_nodes():
    # clk low but n1 still low: not parked, so the span after start is a lower bound
    time, clk, n1 = parking(61.25e-9, 0.0, 0.0)
    park, parked = park_time(time, clk, n1, VDD, 40e-9)
    assert not parked
    assert park == pytest.approx(time[-1] - 40e-9)
    time, clk, n1 = parking(61.25e-9, VDD, VDD)
    assert not park_time(time, clk, n1, VDD, 40e-9)[1]


def test_park_time_already_parked_and_bad_input():
    time, clk, n1 = parking(10e-9, 0.0, VDD)
    assert park_time(time, clk, n1, VDD, 40e-9) == (0.0, True)
    with pytest.raises(MeasureError):
        park_time(time, clk, n1, VDD, 200e-9)
    with pytest.raises(MeasureError):
        park_time(time, clk[:-1], n1, VDD, 40e-9)
    with pytest.raises(MeasureError):
        park_time(time, np.where(time > 50e-9, np.nan, clk), n1, VDD, 40e-9)
