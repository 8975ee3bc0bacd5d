import argparse
import os
import sys
from pathlib import Path

from brc import measure, sim


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _wave(folder):
    return measure.load(Path(folder) / "wave.txt")


def function(folder, supply):
    data = _wave(folder)
    figures = sim.clock(data, supply)
    show("freq_mhz", figures["freq"] / 1e6)
    show("duty_pct", figures["duty"])
    show("idd_ua", sim.supply_current(data, figures["enable"] + 45e-9, data["time"][-1]) * 1e6)


def core(folder, supply):
    data = _wave(folder)
    time = data["time"]
    enable = measure.enable_time(time, measure.column(data, "v(en)"), supply)
    n1 = measure.column(data, "v(n1)")
    show("freq_mhz", measure.frequency(time, n1, supply, enable) / 1e6)
    show("duty_pct", measure.duty(time, n1, supply, enable))
    show("swing_pct", measure.swing(time, n1, supply, enable))


def startup(folder, supply):
    data = _wave(folder)
    time = data["time"]
    for code in (0, 15):
        enable = measure.enable_time(time, measure.column(data, f"v(en{code})"), supply)
        settle = measure.settle_time(time, measure.column(data, f"v(clk{code})"), supply, enable)
        show("settle_ns", settle * 1e9)


def power(folder, supply):
    data = _wave(folder)
    time = data["time"]
    for code in (0, 15):
        enable = measure.enable_time(time, measure.column(data, f"v(en{code})"), supply)
        clk = measure.column(data, f"v(clk{code})")
        rises = measure.crossings(time, clk, supply / 2, "rise")
        rises = rises[rises >= enable + 45e-9]
        if len(rises) < 11:
            raise measure.MeasureError(f"code {code}: {max(len(rises) - 1, 0)} whole cycles after 45 ns, need at least 10")
        current = sim.supply_current(data, rises[0], rises[-1], f"i(vdd{code})", f"i(vib{code})")
        show("idd_ua", current * 1e6)


def powerdown(folder, supply):
    data = _wave(folder)
    stop = data["time"][-1]
    show("ipd_na", sim.supply_current(data, stop - 200e-9, stop) * 1e9)
    show("clk_pct", measure.column(data, "v(clk)")[-1] / supply * 100)


def lockup(folder, supply):
    data = _wave(folder)
    stop = data["time"][-1]
    for case in ("ramp", "lock", "late"):
        show("ipd_na", sim.supply_current(data, stop - 500e-9, stop, f"i(vdd_{case})", f"i(vib_{case})") * 1e9)
        show("clk_pct", measure.column(data, f"v(clk_{case})")[-1] / supply * 100)


BIAS_SUPPLIES = (1.08, 1.2, 1.32)
BIAS_CODES = (0, 15)
BIAS_LEGS = {0: ("xu0",), 15: ("xu0", "xu1", "xu2", "xu3", "xu4")}


def bias(folder, supply):
    data = measure.load(Path(folder) / "bias.txt")
    own = min(BIAS_SUPPLIES, key=lambda each: abs(each - supply))

    def last(name):
        return float(measure.column(data, name)[-1])

    for code in BIAS_CODES:
        ratios = {}
        for volts in BIAS_SUPPLIES:
            key = f"{round(volts * 100)}_{code}"
            reference = abs(last(f"i(vib{key})"))
            dac = abs(last(f"@n.xb{key}.xcs.nsg13_lv_nmos[ids]"))
            if not reference > 0 or not dac > 0:
                raise measure.MeasureError(f"no current at {volts:g} V, code {code}")
            ratios[volts] = dac / reference
            show("pin_v", last(f"v(ibias{key})"))
            show("ratio", ratios[volts])
            if volts == own:
                show("hub_margin_v", last(f"@n.xib{key}.xm4.nsg13_lv_pmos[vsat]"))
                show("cascode_margin_v", last(f"@n.xb{key}.xcas.nsg13_lv_nmos[vsat]"))
                show("unit_margin_v", min(last(f"@n.xb{key}.{leg}.nsg13_lv_nmos[vsat]") for leg in BIAS_LEGS[code]))
        show("ratio_move_pct", measure.ratio_move_pct(ratios))

        # the starving current as the ring sees it, through replicas with their drains at vdd/2
        for side in ("p", "n"):
            starving = {volts: abs(last(f"i(vs{side}{round(volts * 100)}_{code})")) * 8
                        / abs(last(f"i(vib{round(volts * 100)}_{code})")) for volts in BIAS_SUPPLIES}
            show(f"starve_{side}_move_pct", measure.ratio_move_pct(starving))


def main(argv=None):
    posts = {"bias": bias, "core": core, "function": function, "startup": startup, "power": power, "powerdown": powerdown, "lockup": lockup}
    parser = argparse.ArgumentParser(prog="python3 -m brc.post")
    parser.add_argument("bench", choices=sorted(posts))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    if not arguments.dir or arguments.vdd is None:
        print(f"{arguments.bench}: no run folder or supply (SIGNOFF_DIR, SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        posts[arguments.bench](arguments.dir, float(arguments.vdd))
    except measure.MeasureError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
