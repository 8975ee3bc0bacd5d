import argparse
import math
import sys

import numpy as np

from brc import benches, measure, sim
from brc.benches import SLOWEST, WINDOW, run_stop, show
from brc.sim import Setup

NOMINAL = 1.2
FIT_SUPPLIES = (1.08, 1.20, 1.32)
CHECK_SUPPLIES = (1.14, 1.26)
BASE_UNITS = 36
IBIAS_STEPS = (0.9, 1.1)
RIPPLE = (0.02, 1e6)
# enable, 45 ns to settle, then two ripple periods
RIPPLE_NS = 2.06e-6
MODEL_PROBES = ("v(clk)", "v(en)", "i(vdd1)", "i(vib)", "v(ibias)")


class FitError(Exception):
    pass


def _points(points):
    try:
        pairs = [(float(volts), float(hertz)) for volts, hertz in points]
    except (TypeError, ValueError):
        raise FitError("points must be pairs of numbers") from None
    if not all(math.isfinite(value) for pair in pairs for value in pair):
        raise FitError("a point holds NaN or inf")
    if any(hertz <= 0 for _, hertz in pairs):
        raise FitError("frequencies must be positive")
    return sorted(pairs)


def fit_supply(points, nominal=NOMINAL):
    """fn, a1 and a2 of f = fn * (1 + a1*dv + a2*dv^2), dv = v - nominal, through the nominal point exactly and the
    others by least squares."""
    pairs = _points(points)
    supplies = [volts for volts, _ in pairs]
    if len(set(supplies)) != len(supplies):
        raise FitError("a supply is given twice")
    if len(pairs) < 3:
        raise FitError(f"{len(pairs)} points, the quadratic needs 3")
    at = [hertz for volts, hertz in pairs if abs(volts - nominal) < 1e-9]
    if not at:
        raise FitError(f"no point at the nominal supply {nominal} V")
    fn = at[0]
    others = [(volts - nominal, hertz / fn - 1) for volts, hertz in pairs if abs(volts - nominal) >= 1e-9]
    matrix = np.array([[dv, dv * dv] for dv, _ in others])
    (a1, a2), *_ = np.linalg.lstsq(matrix, np.array([y for _, y in others]), rcond=None)
    return fn, float(a1), float(a2)


def fit_share(frequencies, trimmed, base=BASE_UNITS):
    """Part of the period that scales with 1/(base + code), from the frequencies of other codes at the trimmed one's
    supply: f(trimmed)/f(code) - 1 = share * ((base + trimmed)/(base + code) - 1)."""
    try:
        points = {int(code): float(hertz) for code, hertz in dict(frequencies).items()}
    except (TypeError, ValueError):
        raise FitError("frequencies must map codes to numbers") from None
    if any(not math.isfinite(hertz) or hertz <= 0 for hertz in points.values()):
        raise FitError("frequencies must be positive numbers")
    if trimmed not in points:
        raise FitError(f"no frequency at the trimmed code {trimmed}")
    others = [code for code in points if code != trimmed]
    if not others:
        raise FitError("the share needs a code other than the trimmed one")
    u = np.array([(base + trimmed) / (base + code) - 1 for code in others])
    y = np.array([points[trimmed] / points[code] - 1 for code in others])
    share = float(u @ y / (u @ u))
    if not 0 < share <= 1:
        raise FitError(f"starved share {share:.3g} lies outside 0 to 1, so the frequency does not rise with the code")
    return share


def fit_sensitivity(points):
    """Percent of frequency per percent of ibias, d ln f / d ln i, between two (current, frequency) points."""
    try:
        (low_i, low_f), (high_i, high_f) = sorted((float(current), float(hertz)) for current, hertz in points)
    except (TypeError, ValueError):
        raise FitError("the sensitivity needs exactly two (current, frequency) points") from None
    values = (low_i, low_f, high_i, high_f)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise FitError("currents and frequencies must be positive numbers")
    if high_i / low_i - 1 < 1e-3:
        raise FitError("the two currents are too close to give a slope")
    return math.log(high_f / low_f) / math.log(high_i / low_i)


def starving(parameters, code, ibias):
    """Period over the period at the trimmed code and the fit's bench current, from the starved stages."""
    u = (BASE_UNITS + parameters["cn"]) / (BASE_UNITS + code) * (parameters["in0"] / ibias) ** parameters["m"]
    return 1 - parameters["share"] + parameters["share"] * u


def frequency(parameters, supply, code, ibias):
    """The model's frequency law, as model/brc_osc.va has it."""
    dv = supply - NOMINAL
    return parameters["fn"] * (1 + parameters["a1"] * dv + parameters["a2"] * dv * dv) / starving(parameters, code, ibias)


def card(parameters):
    return ".model brc_osc_fit brc_osc " + " ".join(f"{name}={parameters[name]:.10g}" for name in
                                                    ("fn", "a1", "a2", "cn", "share", "m", "in0", "rib", "ceff")) + "\n"


def transistors(setup, code, supply, tag, ibias_scale=1.0, period=SLOWEST):
    data = benches.settled(setup, code, supply, tag, period, ibias_scale=ibias_scale, probes=MODEL_PROBES)
    figures = sim.clock(data, supply, WINDOW)
    start, stop = figures["enable"] + WINDOW, data["time"][-1]
    # the block's own supply current, without the bench reference that the model draws at its ibias port
    figures["idd"] = measure.mean_current(data["time"], measure.column(data, "i(vdd1)"), start, stop)
    figures["ibias"] = measure.mean_value(data["time"], measure.column(data, "i(vib)"), start, stop)
    figures["vbias"] = measure.mean_value(data["time"], measure.column(data, "v(ibias)"), start, stop)
    return figures


def model_deck(setup, parameters, code, supply, stop, ripple=None, title="model"):
    lines = ("nxdut vdd 0 en ibias t0 t1 t2 t3 clk brc_osc_fit", card(parameters).strip())
    return sim.deck(setup, code=code, supply=supply, stop=stop, ripple=ripple, dut=lines, probes=MODEL_PROBES[:2],
                    title=title)


def ripple_pct(data, nominal, supply=NOMINAL):
    """Largest single-cycle frequency change from nominal, in percent, over the cycles after 45 ns from enable."""
    time = data["time"]
    enable = measure.enable_time(time, measure.column(data, "v(en)"), supply)
    cycles = measure.periods(time, measure.column(data, "v(clk)"), supply, enable + 45e-9)
    return measure.cycle_change_pct(cycles, nominal)


def fit(setup):
    """Transistor runs at the corner: the code trimmed at 1.2 V, the supplies and the ibias steps."""
    code, found = benches.nearest_code(setup, NOMINAL)
    for end in (0, 15):
        if end not in found:
            found[end] = benches.frequency(setup, end, NOMINAL, f"search_{end:02d}",
                                           period=benches.expected_period(found, end))["freq"]
    show("code", code)
    period = 1.1 / found[code]
    runs = {NOMINAL: transistors(setup, code, NOMINAL, "trimmed", period=period)}
    for volts in sorted(set(FIT_SUPPLIES + CHECK_SUPPLIES) - {NOMINAL}):
        runs[volts] = transistors(setup, code, volts, f"supply_{volts:.2f}", period=period)
    for volts in sorted(runs):
        show("transistor_mhz", runs[volts]["freq"] / 1e6)

    share = fit_share({**{end: found[end] for end in (0, 15)}, code: runs[NOMINAL]["freq"]}, code)

    # ibias steps of the transistors, at the currents that the bench mirror gave
    steps = [transistors(setup, code, NOMINAL, f"ibias_{scale:.2f}", scale, period) for scale in IBIAS_STEPS]
    sensitivity = fit_sensitivity([(run["ibias"], run["freq"]) for run in steps])
    nominal = runs[NOMINAL]
    parameters = {"cn": code, "share": share, "m": sensitivity / share, "in0": nominal["ibias"],
                  "rib": nominal["vbias"] / nominal["ibias"]}

    # the bench mirror shares the rail, so its current moves with the supply; the model takes that part through
    # its ibias port, and the supply law is fitted with it divided out
    fn, a1, a2 = fit_supply([(volts, runs[volts]["freq"] * starving(parameters, code, runs[volts]["ibias"]))
                             for volts in FIT_SUPPLIES])
    parameters.update(fn=fn, a1=a1, a2=a2, ceff=nominal["idd"] / (NOMINAL * fn))
    return parameters, runs, sensitivity


def model(setup):
    parameters, runs, sensitivity = fit(setup)
    (setup.folder / "brc_osc_fit.spice").write_text(card(parameters))
    show("fn_mhz", parameters["fn"] / 1e6)
    show("a1_per_v", parameters["a1"])
    show("a2_per_v2", parameters["a2"])
    show("share", parameters["share"])
    show("m", parameters["m"])
    show("rib_kohm", parameters["rib"] / 1e3)
    show("ceff_ff", parameters["ceff"] * 1e15)
    show("ibias_sensitivity", sensitivity)

    code = parameters["cn"]
    for volts in CHECK_SUPPLIES:
        data = sim.run(setup.folder / f"model_{volts:.2f}",
                       model_deck(setup, parameters, code, volts, run_stop(1.1 / runs[volts]["freq"]),
                                  title=f"model at {volts} V"))
        value = sim.clock(data, volts, WINDOW)["freq"]
        show("model_mhz", value / 1e6)
        show("error_pct", abs(value / runs[volts]["freq"] - 1) * 100)

    data = sim.run(setup.folder / "model_nominal",
                   model_deck(setup, parameters, code, NOMINAL, run_stop(1.1 / runs[NOMINAL]["freq"])))
    nominal = sim.clock(data, NOMINAL, WINDOW)["freq"]
    show("nominal_mhz", nominal / 1e6)
    data = sim.run(setup.folder / "model_ripple",
                   model_deck(setup, parameters, code, NOMINAL, RIPPLE_NS, ripple=RIPPLE, title="model under ripple"))
    show("ripple_pct", ripple_pct(data, nominal))


def ripple(setup):
    """The same ripple on the transistors, at the code trimmed at 1.2 V."""
    code, found = benches.nearest_code(setup, NOMINAL)
    show("code", code)
    show("nominal_mhz", found[code] / 1e6)
    data = sim.run(setup.folder / "ripple", sim.deck(setup, code=code, supply=NOMINAL, stop=RIPPLE_NS, ripple=RIPPLE,
                                                     probes=("v(clk)", "v(en)", "v(vdd)"), title="transistors under ripple"))
    show("ripple_pct", ripple_pct(data, found[code]))


def main(argv=None):
    runs = {"model": model, "ripple": ripple}
    parser = argparse.ArgumentParser(prog="python3 -m brc.model")
    parser.add_argument("bench", choices=sorted(runs))
    arguments = parser.parse_args(argv)
    try:
        runs[arguments.bench](Setup.from_signoff())
    except (sim.SimError, measure.MeasureError, FitError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
