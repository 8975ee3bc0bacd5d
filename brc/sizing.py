"""Sizing run: the core cells on the devices that sign-off simulates once the core is drawn.

Every MOS instance of the core gets pre_layout=0, as the extracted netlist has, and every net named in
a wiring table gets its wiring capacitance to vss. Neither change is made in the cells themselves,
because signoff's LVS compares the layout with them.
"""
import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from brc import measure, sim

CORE_CELLS = ("brc_core.sp", "brc_enable.sp", "brc_bias.sp", "brc_nand.sp", "brc_ring.sp")
MOS = re.compile(r"\bsg13_lv_[np]mos\b", re.I)
PROBES = ("v(clk)", "v(en)", "v(xdut.n1)", "v(xdut.xcore.xring.n2)", "v(xdut.xcore.n4)")


class SizingError(Exception):
    pass


def read_wiring(path):
    """{net path: farads} from lines 'net value fF' as make extract prints them; '#' starts a comment and
    the unit may be left out. The net path is the one of the extraction, so a net inside the ring reads
    xring.n2."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such wiring table") from None
    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) == 3 and fields[2] == "fF":
            fields = fields[:2]
        if len(fields) != 2:
            raise SizingError(f"{path}:{number}: expected 'net value fF', found '{line}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise SizingError(f"{path}:{number}: '{fields[1]}' is not a number of fF") from None
        if not np.isfinite(value) or value < 0:
            raise SizingError(f"{path}:{number}: wiring of {value} fF")
        if fields[0].lower() in table:
            raise SizingError(f"{path}:{number}: {fields[0]} is listed twice")
        table[fields[0].lower()] = value * 1e-15
    if not table:
        raise SizingError(f"{path}: no net in the wiring table")
    return table


def post_layout(text):
    """The cell text with pre_layout=0 on every sg13_lv MOS instance; a continued line gets it on its
    last physical line."""
    lines = text.split("\n")
    out = []
    pending = False
    for index, line in enumerate(lines):
        stripped = line.strip()
        following = lines[index + 1].strip() if index + 1 < len(lines) else ""
        if stripped.lower().startswith("x") and MOS.search(line.split(";")[0]):
            pending = True
        if pending and not following.startswith("+") and not stripped.startswith("*"):
            body, _, comment = line.partition(";")
            if "pre_layout" in body.lower():
                raise SizingError(f"pre_layout is already set: {stripped}")
            line = f"{body.rstrip()} pre_layout=0" + (f" ;{comment}" if comment else "")
            pending = False
        out.append(line)
    return "\n".join(out)


def instance_cells(text, cell):
    """{instance name: subcircuit} of the instances inside one subcircuit."""
    inside, found = False, {}
    for line in text.splitlines():
        tokens = line.split(";")[0].split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            inside = True
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0][0].lower() == "x":
            nodes = [token for token in tokens[1:] if "=" not in token]
            found[tokens[0].lower()] = nodes[-1].lower()
    return found


def add_wiring(texts, wiring, top="brc_core"):
    """Capacitors of the wiring table added inside the subcircuit that holds each net."""
    instances = instance_cells(texts["brc_core.sp"], top)
    lines = {}
    for number, (path, farads) in enumerate(sorted(wiring.items())):
        *hierarchy, net = path.split(".")
        cell = top
        for name in hierarchy:
            if name not in instances:
                raise SizingError(f"wiring on {path}: no instance {name} in {top}")
            cell = instances[name]
        lines.setdefault(cell, []).append(f"cwire{number} {net} vss {farads:.4g}")
    for cell, added in lines.items():
        holder = [name for name, text in texts.items()
                  if re.search(rf"^\.subckt\s+{cell}\b", text, re.I | re.M)]
        if len(holder) != 1:
            raise SizingError(f"subcircuit {cell} found in {len(holder)} cell files")
        text = texts[holder[0]]
        ends = re.search(rf"^\.ends\s+{cell}\b", text, re.I | re.M)
        if not ends:
            raise SizingError(f"no '.ends {cell}' in {holder[0]}")
        texts[holder[0]] = text[:ends.start()] + "* wiring of the sizing run\n" + "\n".join(added) + "\n" + text[ends.start():]
    return texts


def write_cells(source, folder, wiring):
    """The core cells of the source folder, post-layout and wired, written into folder."""
    source, folder = Path(source), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {}
    for name in CORE_CELLS:
        try:
            texts[name] = post_layout((source / name).read_text())
        except FileNotFoundError:
            raise SizingError(f"{source / name}: no such cell") from None
    for name, text in add_wiring(texts, wiring).items():
        (folder / name).write_text(text)
    return folder / "brc_core.sp"


def with_pre_layout(text, value):
    """An extracted netlist with every pre_layout=0 set to value; the extraction writes one on each MOS."""
    found = len(re.findall(r"\bpre_layout=0\b", text))
    if not found:
        raise SizingError("no pre_layout=0 in the extracted netlist")
    return re.sub(r"\bpre_layout=0\b", f"pre_layout={value}", text), found


def setup(folder, corner, core, source):
    process, supply, temp, passive = sim.CORNERS[corner]
    run = sim.Setup.for_corner(folder, process, supply, temp, passive)
    run.netlist.write_text("".join(f".include {path}\n" for path in (core, Path(source) / "brc_buffer.sp", sim.STDCELL)))
    return run


def ramp_levels(data, name, start):
    """Lowest and highest level of a ramp node after start, as a share of the run's supply."""
    time = data["time"]
    values = measure.column(data, name)[time >= start]
    if values.size < 10:
        raise measure.MeasureError(f"{name}: too few points after {start * 1e9:g} ns")
    return float(values.min()), float(values.max())


def one_run(job):
    folder, corner, code, supply, core, source = job
    run = setup(folder, corner, core, source)
    data = sim.run(folder / "run", sim.deck(run, code=code, supply=supply, stop=sim.EN_RISE + 130e-9, probes=PROBES,
                                            title=f"sizing run {corner} code {code} {supply:g} V"))
    figures = sim.clock(data, supply)
    start = figures["enable"] + 45e-9
    n2 = ramp_levels(data, "v(xdut.xcore.xring.n2)", start)
    n4 = ramp_levels(data, "v(xdut.xcore.n4)", start)
    share = measure.starved_share(data["time"], measure.column(data, "v(xdut.n1)"),
                                  measure.column(data, "v(xdut.xcore.n4)"), supply, start)
    return corner, code, supply, figures["freq"], figures["duty"], n2, n4, share


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brc.sizing")
    parser.add_argument("--wiring", help="table of 'net fF' lines")
    parser.add_argument("--extracted", help="run this extracted core with --pre-layout on its devices instead")
    parser.add_argument("--pre-layout", type=int, choices=(0, 1), default=1)
    parser.add_argument("--as-they-are", action="store_true", help="the cells with the kit's default pre_layout=1 and no wiring")
    parser.add_argument("--cells", default=str(sim.ROOT / "cells"), help="folder of the cells to size")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default=str(sim.DEFAULT_CODE))
    parser.add_argument("--supplies", default="")
    parser.add_argument("--out", default=str(sim.ROOT / "build/sizing"))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        out = Path(arguments.out).resolve()
        if arguments.extracted:
            try:
                text, count = with_pre_layout(Path(arguments.extracted).read_text(), arguments.pre_layout)
            except FileNotFoundError:
                raise SizingError(f"{arguments.extracted}: no such netlist") from None
            (out / "cells").mkdir(parents=True, exist_ok=True)
            core = out / "cells" / "brc_core.sp"
            core.write_text(text)
            print(f"{arguments.extracted}: pre_layout={arguments.pre_layout} on {count} devices")
        elif arguments.as_they_are:
            core = Path(arguments.cells).resolve() / "brc_core.sp"
        elif arguments.wiring:
            core = write_cells(arguments.cells, out / "cells", read_wiring(arguments.wiring))
        else:
            raise SizingError("give a wiring table, or an extracted netlist")
        jobs = []
        for corner in arguments.corner.split(","):
            if corner not in sim.CORNERS:
                raise SizingError(f"no corner {corner}")
            supplies = [float(value) for value in arguments.supplies.split(",") if value] or [sim.CORNERS[corner][1]]
            for code in (int(value) for value in arguments.codes.split(",")):
                for supply in supplies:
                    jobs.append((out / f"{corner}_{code:02d}_{supply:.2f}", corner, code, supply, core,
                                 Path(arguments.cells).resolve()))
        with ProcessPoolExecutor(max_workers=max(arguments.jobs, 1)) as pool:
            results = list(pool.map(one_run, jobs))
    except (SizingError, sim.SimError, measure.MeasureError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8} {'code':>4} {'vdd':>5} {'MHz':>8} {'duty':>6} {'n2 low':>7} {'n2 high':>7} "
          f"{'n4 low':>7} {'n4 high':>7} {'S2-S4':>6}")
    for corner, code, supply, freq, duty, n2, n4, share in results:
        print(f"{corner:8} {code:4d} {supply:5.2f} {freq / 1e6:8.2f} {duty:6.2f} "
              f"{n2[0]:7.3f} {n2[1]:7.3f} {n4[0]:7.3f} {n4[1]:7.3f} {share:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
