import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from brc import measure, sim

STOP = 125e-9
BIAS = ("v(clk)", "v(en)", "v(xdut.xcore.vref)", "v(xdut.xcore.vbp)", "v(xdut.xcore.vbn)")


def startup(folder, out):
    """vref, vbp and vbn after en at code 0, tt and ss_cold, from the schematic."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, name in zip(axes, ("tt", "ss_cold")):
        process, supply, temp, passive = sim.CORNERS[name]
        setup = sim.Setup.for_corner(folder / f"startup_{name}", process, supply, temp, passive)
        data = sim.run(setup.folder, sim.deck(setup, code=0, supply=supply, stop=40e-9, probes=BIAS))
        time = data["time"] * 1e9
        for probe, label in zip(BIAS[1:], ("en", "vref", "vbp", "vbn")):
            axis.plot(time, measure.column(data, probe), label=label)
        axis.set_title(f"{name}, code 0")
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(loc="right")
    figure.tight_layout()
    figure.savefig(out / "startup_bias.png", dpi=80)


def _frequency(job):
    name, code, supply, folder = job
    process, vdd, temp, passive = sim.CORNERS[name]
    setup = sim.Setup.for_corner(folder, process, supply, temp, passive)
    data = sim.run(folder, sim.deck(setup, code=code, supply=supply, stop=STOP))
    return sim.clock(data, supply)["freq"] / 1e6


def trim(folder, out, jobs):
    """Frequency against trim code at each corner's own supply, from the schematic."""
    codes = list(range(0, 16, 3)) + [15]
    runs = [(name, code, sim.CORNERS[name][1], folder / f"trim_{name}_{code:02d}") for name in sim.CORNERS for code in codes]
    with ThreadPoolExecutor(jobs) as pool:
        values = list(pool.map(_frequency, runs))
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for index, name in enumerate(sim.CORNERS):
        axis.plot(codes, values[index * len(codes):(index + 1) * len(codes)], marker="o", label=name)
    axis.axhline(200, color="k", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (MHz)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "trim.png", dpi=80)


def supply(folder, out, jobs, codes):
    """Frequency against supply at each corner's nearest code, from the schematic."""
    supplies = (1.08, 1.14, 1.20, 1.26, 1.32)
    runs = [(name, codes[name], volts, folder / f"supply_{name}_{volts:.2f}") for name in sim.CORNERS for volts in supplies]
    with ThreadPoolExecutor(jobs) as pool:
        values = list(pool.map(_frequency, runs))
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for index, name in enumerate(sim.CORNERS):
        row = values[index * len(supplies):(index + 1) * len(supplies)]
        nominal = row[supplies.index(1.20)]
        axis.plot(supplies, [100 * (value / nominal - 1) for value in row], marker="o", label=f"{name}, code {codes[name]}")
    for limit in (-5, 5):
        axis.axhline(limit, color="k", linewidth=0.8)
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("frequency from nominal (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "supply.png", dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brc.plots")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--runs", default="build/plots")
    parser.add_argument("--codes", default="", help="corner=code pairs for the supply plot, with commas")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    out, folder = Path(arguments.out), Path(arguments.runs)
    out.mkdir(parents=True, exist_ok=True)
    codes = {name: sim.DEFAULT_CODE for name in sim.CORNERS}
    codes.update({pair.split("=")[0]: int(pair.split("=")[1]) for pair in arguments.codes.split(",") if pair})
    try:
        startup(folder, out)
        trim(folder, out, arguments.jobs)
        supply(folder, out, arguments.jobs, codes)
    except (sim.SimError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
