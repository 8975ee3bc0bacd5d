import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from brc import measure, sim

CROSSINGS = {
    "ff_hot_low": ("ff", 1.08, 85, "bcs"),
    "ss_cold_high": ("ss", 1.32, 0, "wcs"),
    "sf": ("sf", 1.20, 27, "typ"),
    "fs": ("fs", 1.20, 27, "typ"),
    "ss_cold_bcs": ("ss", 1.08, 0, "bcs"),
    "ff_hot_wcs": ("ff", 1.32, 85, "wcs"),
}


RING = ("v(xdut.n1)", "v(xdut.xcore.n3)", "v(xdut.xcore.n4)")


def one(job):
    """Frequency, duty and current of the whole oscillator at one code and supply, outside signoff."""
    name, (process, supply, temp, passive), code, folder, stages = job
    setup = sim.Setup.for_corner(folder, process, supply, temp, passive)
    probes = ("v(clk)", "v(en)", "i(vdd1)", "i(vib)") + (RING if stages else ())
    try:
        data = sim.run(folder, sim.deck(setup, code=code, supply=supply, stop=125e-9, probes=probes))
        figures = sim.clock(data, supply)
        current = sim.supply_current(data, figures["enable"] + 45e-9, data["time"][-1])
        share = (f" starved share {measure.starved_share(data['time'], measure.column(data, RING[0]), measure.column(data, RING[2]), supply, figures['enable'] + 45e-9):.2f}"
                 if stages else "")
        return f"{name:14s} {process} {supply:.2f} V {temp:3.0f} C code {code:2d}: {figures['freq'] / 1e6:7.2f} MHz " \
               f"duty {figures['duty']:5.2f} % swing {figures['swing']:5.1f} % idd {current * 1e6:6.1f} uA{share}"
    except (sim.SimError, measure.MeasureError) as error:
        return f"{name:14s} {process} {supply:.2f} V {temp:3.0f} C code {code:2d}: FAILED {error}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brc.sweep")
    parser.add_argument("--corners", default="tt", help="names from the corner table or the crossings, with commas")
    parser.add_argument("--codes", default=str(sim.DEFAULT_CODE))
    parser.add_argument("--supplies", default="", help="supplies in place of the corner's own, with commas")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--stages", action="store_true", help="also the share of the period in the starved stages")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    table = sim.CORNERS | CROSSINGS
    jobs = []
    for name in arguments.corners.split(","):
        if name not in table:
            print(f"sweep: no corner {name}", file=sys.stderr)
            return 1
        process, vdd, temp, passive = table[name]
        for supply in [float(value) for value in arguments.supplies.split(",") if value] or [vdd]:
            for code in [int(value) for value in arguments.codes.split(",")]:
                folder = Path(arguments.out) / f"{name}_{supply:.2f}_{code:02d}"
                jobs.append((name, (process, supply, temp, passive), code, folder, arguments.stages))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        lines = list(pool.map(one, jobs))
    print("\n".join(lines))
    return 1 if any("FAILED" in line for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
