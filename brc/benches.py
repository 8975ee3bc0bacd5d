import argparse
import sys

import numpy as np

from brc import measure, sim
from brc.sim import DEFAULT_CODE, TARGET_HZ, Setup

# frequency runs: the window opens 45 ns after en, where ten cycles at tt and ss_cold lie within 0.05% of cycles after
# 100 ns (at 35 ns they were 0.14% low at ss_cold, since the wide dac cascode and the 600 fF vbp MIM settle slowly),
# and the run ends once it holds ten cycles of the period expected from an earlier run
WINDOW = 45e-9
CYCLES = 10
SLOWEST = 1 / 170e6
SUPPLIES = (1.08, 1.14, 1.20, 1.26, 1.32)

# droop run: 60 mV rail steps with 3 ns edges, down to the bottom of the range, up to the top and back. Each
# step is held 35 ns and an eighth of the 5 ns period, so that the eight steps land at eight phases of the clock
STEP_EDGE = 3e-9
STEP_HOLD = 35.625e-9
STEP_LEVELS = (1.14, 1.08, 1.14, 1.20, 1.26, 1.32, 1.26, 1.20)
STEPS = tuple((60e-9 + index * STEP_HOLD, volts) for index, volts in enumerate(STEP_LEVELS))
STEP_RUN = 60e-9 + len(STEP_LEVELS) * STEP_HOLD

# lock-up by phase: the reference run ends on settled cycles at every corner, and the run goes on past the
# 100 ns that the hub waits for a park. en falls 200 ns after the reference is removed, because the ring
# still crawls on the decaying bias for more than 100 ns and only then stalls. A 100 ps step times a park
# of tens of ns closely enough
PHASE_REFERENCE = 45e-9
PHASE_DISABLE = 200e-9
PHASE_PARK = 110e-9
PHASE_STEP = 100e-12

# rail ramp: 0 V to the corner's supply in 10 ns with no operating point, en rising 1 us after the ramp or high
# throughout. Steps of up to 100 ps gave the settle times of 5 ps steps within 0.06 ns at ss_cold and ff_hot, in
# a twelfth of their time, most of which goes on the microsecond in power-down. 100 ns after en gave the same
# settle times as 150 ns
RAMP = 10e-9
RAMP_WAIT = 1e-6
RAMP_RUN = 100e-9
RAMP_MAX_STEP = 100e-12
RAMP_CODES = (0, 15)
PARKED_HIGH = ("v(xdut.n1)", "v(xdut.xcore.n3)", "v(xdut.xcore.n5)")
PARKED_LOW = ("v(xdut.xcore.n4)", "v(clk)")

# ramp nodes of the starved stages S2 and S4, with the rail each one is reset to
RAMPS = (("v(xdut.xcore.xring.n2)", "vss"), ("v(xdut.xcore.n4)", "vdd"))
RAMP_PROBES = ("v(clk)", "v(en)", *(probe for probe, _ in RAMPS))


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_stop(period):
    """End of a run whose window holds ten cycles of the period, with a cycle and 3% in hand."""
    return sim.EN_RISE + WINDOW + (CYCLES + 1) * period * 1.03


def settled(setup, code, supply, tag, period=SLOWEST, **options):
    """A run of CYCLES settled cycles and its waveforms. A run that holds fewer, because the clock is slower than
    the period expected, is made once more for the period that it showed."""
    probes = options.pop("probes", ("v(clk)", "v(en)"))
    title = options.pop("title", f"{tag} code {code}")
    for attempt in range(2):
        data = sim.run(setup.folder / tag, sim.deck(setup, code=code, supply=supply, stop=run_stop(period),
                                                    probes=probes, title=title, **options))
        time, clk = data["time"], measure.column(data, "v(clk)")
        enable = measure.enable_time(time, measure.column(data, "v(en)"), supply)
        rises = measure.crossings(time, clk, supply / 2, "rise")
        if len(rises[rises >= enable + WINDOW]) > CYCLES:
            return data
        late = rises[rises >= enable + WINDOW / 2]
        if attempt or len(late) < 2:
            raise measure.MeasureError(f"{tag}: {max(len(late) - 1, 0)} clk cycles after {WINDOW / 2e-9:g} ns")
        period = float(np.mean(np.diff(late))) * 1.1


def frequency(setup, code, supply, tag, temp=None, period=SLOWEST, ramps=False):
    probes = RAMP_PROBES if ramps else ("v(clk)", "v(en)")
    data = settled(setup, code, supply, tag, period, temp=temp, probes=probes)
    figures = sim.clock(data, supply, WINDOW)
    if ramps:
        figures["ramps"] = ramp_figures(data, supply, figures["enable"])
    return figures


def ramp_figures(data, supply, enable):
    """Rail and start distance of each ramp node over the cycles of clk that the frequency is taken on."""
    time = data["time"]
    edges = measure.settled_edges(time, measure.column(data, "v(clk)"), supply, enable, WINDOW)
    found = []
    for probe, rail in RAMPS:
        values = measure.column(data, probe)
        found.append((measure.ramp_rail_pct(time, values, edges, supply),
                      measure.ramp_start_pct(time, values, edges, supply, rail)))
    return found


def expected_period(found, code):
    """Period of the nearest lower code already run: the frequency rises with the code, so no longer than that."""
    lower = [known for known in found if known < code]
    return 1 / found[max(lower)] if lower else SLOWEST


def nearest_code(setup, supply, temp=None):
    """Search for the code whose frequency is nearest the target. The end codes give the sense of the trim
    law, and the search narrows a pair of codes that lie on either side of the target, first at the code where
    the line through the pair crosses the target and at its neighbour across the target, which closes a nearly
    linear law in four runs, and by halves once two such guesses have not closed it."""
    found = {}

    def at(code):
        if code not in found:
            value = frequency(setup, code, supply, f"search_{code:02d}", temp, expected_period(found, code))["freq"]
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise measure.MeasureError(f"code {code} at {supply:g} V gave no frequency")
            found[code] = value
        return found[code]

    def above(code):
        return at(code) > TARGET_HZ

    # both ends on one side: nothing to bracket
    low, high = 0, 15
    if above(low) == above(high):
        return min((low, high), key=lambda code: abs(at(code) - TARGET_HZ)), found

    # low keeps the side of code 0, high the side of code 15
    def narrow(code):
        nonlocal low, high
        if above(code) == above(0):
            low = code
        else:
            high = code

    guesses = 2
    while high - low > 1:
        if not guesses:
            narrow((low + high) // 2)
            continue
        guesses -= 1
        crossing = low + (TARGET_HZ - at(low)) * (high - low) / (at(high) - at(low))
        guess = min(max(round(crossing), low + 1), high - 1)
        narrow(guess)
        neighbour = guess + 1 if low == guess else guess - 1
        if low < neighbour < high:
            narrow(neighbour)
    best = min((low, high), key=lambda code: abs(at(code) - TARGET_HZ))
    return best, found


def trim(setup):
    frequencies = []
    for code in range(16):
        period = 1 / frequencies[-1] if frequencies else SLOWEST
        figures = frequency(setup, code, setup.supply, f"code_{code:02d}", period=period, ramps=code in (0, 15))
        frequencies.append(figures["freq"])
        show("freq_mhz", figures["freq"] / 1e6)
        show("duty_pct", figures["duty"])
        show("swing_pct", figures["swing"])
        for rail_pct, start_pct in figures.get("ramps", ()):
            show("ramp_rail_pct", rail_pct)
            show("ramp_start_pct", start_pct)
    code, error = measure.nearest_error_pct(frequencies, TARGET_HZ)
    show("nearest_code", code)
    show("error_pct", error)
    show("code0_mhz", frequencies[0] / 1e6)
    show("code13_mhz", frequencies[13] / 1e6)
    for step in measure.largest_step_pct(frequencies):
        show("step_pct", step)
    show("sense_reversals", measure.sense_reversals(frequencies))


def reach(setup):
    """The code nearest the target by bisection, for mismatch samples where a whole trim sweep costs too much."""
    code, found = nearest_code(setup, setup.supply)
    show("code", code)
    show("error_pct", abs(found[code] / TARGET_HZ - 1) * 100)


def supply(setup):
    code, found = nearest_code(setup, 1.2)
    nominal = found[code]
    show("code", code)
    show("nominal_mhz", nominal / 1e6)
    settled = {1.2: nominal}
    for volts in SUPPLIES:
        if volts == 1.2:
            continue
        value = frequency(setup, code, volts, f"supply_{volts:.2f}", period=1.1 / nominal)["freq"]
        settled[volts] = value
        show("freq_mhz", value / 1e6)
        show("deviation_pct", abs(value / nominal - 1) * 100)
    droop(setup, code, settled)


def droop(setup, code, settled):
    """Rail steps while the clock runs: each cycle against the span between the settled frequencies."""
    rail, level = [(0.0, 1.2)], 1.2
    for time, volts in STEPS:
        rail += [(time, level), (time + STEP_EDGE, volts)]
        level = volts
    probes = ("v(clk)", "v(en)", "v(xdut.xcore.vbp)", "v(xdut.xcore.vbn)", "v(ibias)", "v(vdd)")
    data = sim.run(setup.folder / "droop", sim.deck(setup, code=code, supply=1.2, stop=STEP_RUN, rail=rail,
                                                    probes=probes, title=f"rail steps at code {code}"))
    time = data["time"]
    enable = measure.enable_time(time, measure.column(data, "v(en)"), 1.2)
    cycles = measure.periods(time, measure.column(data, "v(clk)"), 1.2, enable + 45e-9)
    level = 1.2
    for index, (start, volts) in enumerate(STEPS):
        stop = STEPS[index + 1][0] if index + 1 < len(STEPS) else STEP_RUN
        excess = measure.step_excess_pct(cycles, start, stop, settled[level], settled[volts], settled[1.2])
        show("excess_pct", excess)
        level = volts


def drift(setup):
    code, found = nearest_code(setup, setup.supply, setup.temp)
    nominal = found[code]
    show("code", code)
    show("nominal_mhz", nominal / 1e6)
    worst = 0.0
    for temp in (0, 85):
        value = frequency(setup, code, setup.supply, f"temp_{temp}", temp, 1.1 / nominal)["freq"]
        show("freq_mhz", value / 1e6)
        worst = max(worst, abs(value / nominal - 1) * 100)
    show("drift_pct", worst)


def _reference(setup):
    """A run with en held high: the clock period and the edges that the disable runs are timed against."""
    probes = ("v(clk)", "v(en)", "v(xdut.n1)", "v(xdut.xcore.n4)")
    opening = sim.EN_RISE + WINDOW
    data = sim.run(setup.folder / "reference", sim.deck(setup, code=DEFAULT_CODE, supply=setup.supply,
                                                        stop=opening + 5 * SLOWEST, probes=probes))
    time, half = data["time"], setup.supply / 2
    cycles = measure.periods(time, measure.column(data, "v(clk)"), setup.supply, opening)
    if len(cycles) < 4:
        raise measure.MeasureError(f"{len(cycles)} clock periods after {opening * 1e9:g} ns, need at least 4")
    rise, _ = cycles[0]
    period = float(np.mean([length for _, length in cycles]))
    n4 = measure.crossings(time, measure.column(data, "v(xdut.xcore.n4)"), half, "fall")
    n4 = n4[n4 > rise]
    if len(n4) == 0:
        raise measure.MeasureError("n4 never falls after the reference edge")
    return rise, period, float(n4[0])


def _disable_run(setup, tag, fall, period):
    # four periods after en falls hold the two that the stop row allows, with two in hand
    data = sim.run(setup.folder / tag, sim.deck(setup, code=DEFAULT_CODE, supply=setup.supply, stop=fall + 4 * period,
                                                en_fall=fall, title=f"disable at {fall * 1e9:.4f} ns"))
    time, clk = data["time"], measure.column(data, "v(clk)")
    opening = sim.EN_RISE + WINDOW
    pulses = measure.high_pulses(time, clk, setup.supply, opening, time[-1])
    if not pulses:
        raise measure.MeasureError(f"{tag}: no clock pulse after {opening * 1e9:g} ns")
    shortest = min(width for _, width in pulses)
    falls = measure.crossings(time, clk, setup.supply / 2, "fall")
    rises = measure.crossings(time, clk, setup.supply / 2, "rise")
    if clk[-1] > setup.supply / 2 or (len(rises) and rises[-1] > falls[-1]):
        raise measure.MeasureError(f"{tag}: clk is still high at the end of the run")
    show("high_pct", shortest / period * 100)
    show("stop_periods", max(falls[-1] - fall, 0.0) / period)


def disable(setup):
    rise, period, _ = _reference(setup)
    show("period_ns", period * 1e9)
    start = rise + 2 * period
    for phase in range(8):
        _disable_run(setup, f"phase_{phase}", start + phase * period / 8, period)


def disable_fine(setup):
    """en falls in 30 ps steps around the edge of n4 that closes the reset window of the enable latch."""
    rise, period, closing = _reference(setup)
    show("period_ns", period * 1e9)
    for step in range(-5, 6):
        offset = step * 30e-12
        _disable_run(setup, f"offset_{step + 5:02d}", closing + 2 * period + offset, period)


def lockup_phase(setup):
    """The hub removes ibias at four phases of one period, one of them early in the n2 ramp where n1 and n4
    are low and the reset window of the enable latch is shut, and en falls 200 ns later."""
    probes = ("v(clk)", "v(en)", "v(xdut.n1)")
    data = sim.run(setup.folder / "reference", sim.deck(setup, code=DEFAULT_CODE, supply=setup.supply, stop=PHASE_REFERENCE,
                                                        probes=(*probes, "v(xdut.xcore.n4)"), step=PHASE_STEP,
                                                        title="lock-up reference"))
    time, n1 = data["time"], measure.column(data, "v(xdut.n1)")
    falls = measure.crossings(time, n1, setup.supply / 2, "fall")
    falls = falls[falls >= PHASE_REFERENCE - 15e-9]
    if len(falls) < 2:
        raise measure.MeasureError(f"n1 falls {len(falls)} times in the last 15 ns of the reference run, need 2")
    first, period = float(falls[0]), float(falls[1] - falls[0])
    early = first + 0.1 * period / 4
    if max(np.interp(early, time, n1), np.interp(early, time, measure.column(data, "v(xdut.xcore.n4)"))) > setup.supply / 2:
        raise measure.MeasureError(f"n1 or n4 is high at {early * 1e9:.3f} ns, so no phase lies in the n2 ramp")
    show("period_ns", period * 1e9)
    for phase in range(4):
        removal = first + (phase + 0.1) * period / 4
        fall = removal + PHASE_DISABLE
        stop = fall + PHASE_PARK
        data = sim.run(setup.folder / f"phase_{phase}", sim.deck(
            setup, code=DEFAULT_CODE, supply=setup.supply, stop=stop, ibias_off=removal, en_fall=fall, probes=probes,
            step=PHASE_STEP, title=f"ibias removed at {removal * 1e9:.4f} ns, en falls at {fall * 1e9:.4f} ns"))
        time = data["time"]
        level = float(np.interp(fall, time, measure.column(data, "v(xdut.n1)")))
        park, parked = measure.park_time(time, measure.column(data, "v(clk)"), measure.column(data, "v(xdut.n1)"),
                                         setup.supply, fall)
        if not parked:
            print(f"phase {phase}: clk and n1 are not parked {park * 1e9:.1f} ns after en falls, the end of the run",
                  file=sys.stderr)
        show("n1_at_disable_pct", level / setup.supply * 100)
        show("park_ns", park * 1e9)


def _ramp_settle(data, supply, start, label):
    settle, settled = measure.ramp_settle(data["time"], measure.column(data, "v(clk)"), supply, start)
    if not settled:
        print(f"{label}: the clock has not settled {settle * 1e9:.1f} ns after the ramp, the end of the run",
              file=sys.stderr)
    return settle


def rampup(setup):
    """The rail ramps from 0 V with en low, and en rises a microsecond later: the park pattern just before en
    and the settle time from en. Then the rail ramps with en high, and the settle time counts from the ramp."""
    supply = setup.supply
    rail = [(0.0, 0.0), (RAMP, supply)]
    probes = ("v(clk)", "v(en)", *PARKED_HIGH, PARKED_LOW[0])
    rise = RAMP + RAMP_WAIT
    for code in RAMP_CODES:
        data = sim.run(setup.folder / f"late_{code:02d}", sim.deck(
            setup, code=code, supply=supply, stop=rise + RAMP_RUN, rail=rail, en_rise=rise, dead=True,
            max_step=RAMP_MAX_STEP, probes=probes, title=f"rail ramp, en 1 us later, code {code}"))
        time = data["time"]
        before = rise - 0.5e-9
        high = min(measure.level_at(time, measure.column(data, probe), before) for probe in PARKED_HIGH)
        low = max(measure.level_at(time, measure.column(data, probe), before) for probe in PARKED_LOW)
        show("park_high_pct", high / supply * 100)
        show("park_low_pct", low / supply * 100)
        en = measure.column(data, "v(en)")
        enable = measure.enable_time(time[time >= before], en[time >= before], supply)
        show("late_settle_ns", _ramp_settle(data, supply, enable, f"code {code}, en after the ramp") * 1e9)

    for code in RAMP_CODES:
        data = sim.run(setup.folder / f"high_{code:02d}", sim.deck(
            setup, code=code, supply=supply, stop=RAMP + RAMP_RUN, rail=rail, en_rise=None, dead=True,
            max_step=RAMP_MAX_STEP, probes=("v(clk)", "v(en)"), title=f"rail ramp with en high, code {code}"))
        show("high_settle_ns", _ramp_settle(data, supply, RAMP, f"code {code}, en high") * 1e9)


def main(argv=None):
    benches = {"trim": trim, "reach": reach, "supply": supply, "drift": drift, "disable": disable, "disable_fine": disable_fine,
               "lockup_phase": lockup_phase, "rampup": rampup}
    parser = argparse.ArgumentParser(prog="python3 -m brc.benches")
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--converged", action="store_true",
                        help="5 ps steps and 15 cycles from 45 ns after en, the reference that the runs are compared with")
    parser.add_argument("--fingers", action="store_true", help="every extracted finger a device of its own at a corner too")
    arguments = parser.parse_args(argv)
    if arguments.converged:
        global WINDOW, CYCLES
        sim.STEP, WINDOW, CYCLES = 5e-12, 45e-9, 15
    try:
        benches[arguments.bench](Setup.from_signoff(merged=not arguments.fingers))
    except (sim.SimError, measure.MeasureError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
