import argparse
import csv
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from brc import measure
from brc.benches import SUPPLIES
from brc.sim import TARGET_HZ

CODES = 16
NOMINAL_VDD = 1.2
SUPPLY_STEPS = tuple(volts for volts in SUPPLIES if volts != NOMINAL_VDD)
SUPPLY_LIMIT_PCT = 5
STARTUP_CORNERS = ("tt", "ss_hot")
STARTUP_WINDOW = 60e-9
TYPICAL = "tt"
DROOP_ROW = "droop"
SETTLE = 45e-9
DPI = 80
LARGEST_PNG = 60_000
CAPTION = "extracted core"

MODEL_CARD = re.compile(r"^\.model brc_osc_fit brc_osc (.+)$")
MODEL_PARAMETERS = ("fn", "a1", "a2", "cn", "share", "m", "in0", "rib", "ceff")
MODEL_CHECKS = (1.14, 1.26)

LOG_LINE = re.compile(r"^(\w+) = (\S+)$")
WHERE = re.compile(r"^(\w+?)(?: sample (\d+))?$")
SAMPLE_FOLDER = re.compile(r"^\w+?_sample_\d+$")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest")

Value = namedtuple("Value", "row corner sample value unit")


class FigureError(Exception):
    pass


# parsing

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: {text}")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    return path.read_text()


def read_log(path):
    """The figures that a command bench printed, as (name, value) in their order."""
    figures = []
    for count, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        found = LOG_LINE.match(line.strip())
        if not found:
            raise FigureError(f"{path}: line {count} is not 'name = number': {line.strip()[:60]}")
        figures.append((found[1], number(found[2], f"{path}: line {count}")))
    if not figures:
        raise FigureError(f"{path}: no figures")
    return figures


def take(figures, name, count, path):
    values = [value for key, value in figures if key == name]
    if len(values) != count:
        raise FigureError(f"{path}: {len(values)} {name} lines, expected {count}")
    return values


def trim_code(value, name, path):
    if value != int(value) or not 0 <= value < CODES:
        raise FigureError(f"{path}: {name} {value:g} is not a trim code")
    return int(value)


def trim_log(path):
    figures = read_log(path)
    frequencies = take(figures, "freq_mhz", CODES, path)
    if min(frequencies) <= 0:
        raise FigureError(f"{path}: a frequency is not positive")
    code = trim_code(take(figures, "nearest_code", 1, path)[0], "nearest_code", path)
    error = take(figures, "error_pct", 1, path)[0]
    return {"mhz": frequencies, "nearest": code, "error": error}


def supply_log(path):
    """The code trimmed at nominal supply, and the settled frequency (MHz) and signed deviation (%) at each supply."""
    figures = [(name, value) for name, value in read_log(path)
               if name in ("code", "nominal_mhz", "freq_mhz", "deviation_pct")]
    names = [name for name, _ in figures]
    if names != ["code", "nominal_mhz"] + ["freq_mhz", "deviation_pct"] * len(SUPPLY_STEPS):
        raise FigureError(f"{path}: found {' '.join(names) or 'nothing'}, expected code, nominal_mhz, then "
                          f"{len(SUPPLY_STEPS)} pairs of freq_mhz and deviation_pct")
    code = trim_code(figures[0][1], "code", path)
    nominal = figures[1][1]
    if nominal <= 0:
        raise FigureError(f"{path}: nominal_mhz {nominal:g} is not positive")
    mhz, deviation = {NOMINAL_VDD: nominal}, {NOMINAL_VDD: 0.0}
    for index, volts in enumerate(SUPPLY_STEPS):
        value, printed = figures[2 + 2 * index][1], figures[3 + 2 * index][1]
        signed = (value / nominal - 1) * 100
        # the log holds six digits, so a miss of 0.01 means a pair out of place
        if abs(abs(signed) - printed) > 0.01:
            raise FigureError(f"{path}: deviation_pct {printed:g} at {volts} V does not follow from "
                              f"{value:g} MHz against {nominal:g} MHz")
        mhz[volts], deviation[volts] = value, signed
    return {"code": code, "nominal": nominal, "mhz": mhz, "deviation": deviation}


def model_card(path):
    """The parameters of the fitted .model card that the model bench wrote."""
    text = read_text(path).strip()
    found = MODEL_CARD.match(text)
    if not found:
        raise FigureError(f"{path}: not a '.model brc_osc_fit brc_osc' card")
    parameters = {}
    for pair in found[1].split():
        name, equals, value = pair.partition("=")
        if not equals:
            raise FigureError(f"{path}: '{pair}' is not NAME=VALUE")
        parameters[name] = number(value, f"{path}: {name}")
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return parameters


def model_log(path):
    """The model bench's transistor and model figures at one corner."""
    figures = read_log(path)
    errors = take(figures, "error_pct", len(MODEL_CHECKS), path)
    return {"transistor_mhz": take(figures, "transistor_mhz", len(SUPPLIES), path),
            "model_mhz": take(figures, "model_mhz", len(MODEL_CHECKS), path),
            "error_pct": errors,
            "ibias_sensitivity": take(figures, "ibias_sensitivity", 1, path)[0],
            "ripple_pct": take(figures, "ripple_pct", 1, path)[0]}


def parse_where(text, source):
    found = WHERE.match(text)
    if not found:
        raise FigureError(f"{source}: where '{text}' is neither a corner nor 'CORNER sample N'")
    return found[1], int(found[2]) if found[2] else None


def read_values(path):
    if not Path(path).is_file():
        raise FigureError(f"{path}: no such file")
    with Path(path).open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise FigureError(f"{path}: no column {', '.join(missing)}")
        values = []
        for line, entry in enumerate(reader, start=2):
            if None in entry or any(entry[name] is None for name in VALUE_COLUMNS):
                raise FigureError(f"{path}: line {line} has {len(reader.fieldnames)} columns in the header but not here")
            if not entry["row"] or not entry["unit"]:
                raise FigureError(f"{path}: line {line} has no row name or no unit")
            corner, sample = parse_where(entry["where"], f"{path}: line {line}")
            values.append(Value(entry["row"], corner, sample, number(entry["value"], f"{path}: line {line}"),
                                entry["unit"]))
    if not values:
        raise FigureError(f"{path}: no values")
    for name in dict.fromkeys(value.row for value in values):
        units = {value.unit for value in values if value.row == name}
        if len(units) > 1:
            raise FigureError(f"{path}: row {name} has units {', '.join(sorted(units))}")
    return values


def table_cells(line, source):
    if not (line.startswith("|") and line.endswith("|")):
        raise FigureError(f"{source}: not a table row")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    lines = [(count, line.strip()) for count, line in enumerate(read_text(path).splitlines(), start=1) if line.strip()]
    if len(lines) < 2 or not set(lines[1][1]) <= set("|-: "):
        raise FigureError(f"{path}: no table header")
    header = table_cells(lines[0][1], f"{path}: line 1")
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for count, line in lines[2:]:
        cells = table_cells(line, f"{path}: line {count}")
        if len(cells) != len(header):
            raise FigureError(f"{path}: line {count} has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def close(text, value, source):
    return math.isclose(number(text, source), value, rel_tol=1e-4)


def match_table(values, table, source="table.md"):
    """The table row of each row of values.csv. The table names a row by its description only, so both are
    taken in order, and each pair must agree in unit, least and greatest value."""
    names = list(dict.fromkeys(value.row for value in values))
    measured = [row for row in table if row["Least"]]
    if len(measured) != len(names):
        raise FigureError(f"{source}: {len(measured)} measured rows, values.csv has {len(names)}")
    found = {}
    for name, row in zip(names, measured):
        numbers = [value.value for value in values if value.row == name]
        unit = next(value.unit for value in values if value.row == name)
        if (row["Unit"] != unit or not close(row["Least"], min(numbers), source)
                or not close(row["Greatest"], max(numbers), source)):
            raise FigureError(f"{source}: row '{row['Row'][:50]}' does not match row {name} of values.csv")
        found[name] = row
    return found


def worst_corner(values, row):
    """The corner of the largest value of a row, samples left out."""
    candidates = [value for value in values if value.row == row and value.sample is None]
    if not candidates:
        raise FigureError(f"values.csv: no {row} value at any corner")
    return max(candidates, key=lambda value: value.value).corner


def in_order(names, order):
    return sorted(set(names), key=lambda name: (order.index(name) if name in order else len(order), name))


def corner_folders(bench, order):
    """The corner folders of one bench, in the order of values.csv; mismatch samples are left out."""
    bench = Path(bench)
    if not bench.is_dir():
        raise FigureError(f"{bench}: no such folder")
    names = [path.name for path in bench.iterdir() if path.is_dir() and not SAMPLE_FOLDER.match(path.name)]
    if not names:
        raise FigureError(f"{bench}: no corner folders")
    return in_order(names, order)


def deck_supply(path):
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", read_text(path), re.M | re.I)
    if not found:
        raise FigureError(f"{path}: no .param vdd line")
    return number(found[1], path)


def rail_spans(time, rail, levels, tolerance=2e-3):
    """Spans (start, stop, level) where the rail sits at one of the levels."""
    levels = np.asarray(sorted(levels))
    nearest = np.argmin(np.abs(rail[:, None] - levels[None, :]), axis=1)
    label = np.where(np.abs(rail - levels[nearest]) <= tolerance, nearest, -1)
    breaks = np.flatnonzero(np.diff(label)) + 1
    spans = [(float(time[first]), float(time[last - 1]), float(levels[label[first]]))
             for first, last in zip(np.r_[0, breaks], np.r_[breaks, len(label)])
             if label[first] >= 0 and last - first > 1]
    if not spans:
        raise FigureError("the rail never sits at a settled supply")
    return spans


def startup_curves(data, supply):
    """Bias lines and clk of the code 0 instance against time from its enable, over the first 60 ns."""
    time = data["time"]
    enable = measure.enable_time(time, measure.column(data, "v(en0)"), supply)
    shown = time <= enable + STARTUP_WINDOW
    columns = {"ibias": "v(ibias0)", "vbp": "v(xd0.xcore.vbp)", "vbn": "v(xd0.xcore.vbn)"}
    curves = {probe: measure.column(data, column)[shown] for probe, column in columns.items()}
    return {"time": time[shown] - enable, "clk": measure.column(data, "v(clk0)")[shown], **curves, "supply": supply}


def droop_curves(data, settled, source):
    """The rail, each cycle's frequency (Hz) at its end from the rising clk crossings at half the starting rail,
    and the spans of the rail at each settled supply."""
    time = data["time"]
    rail = measure.column(data, "v(vdd)")
    enable = measure.enable_time(time, measure.column(data, "v(en)"), rail[0])
    cycles = measure.periods(time, measure.column(data, "v(clk)"), rail[0], enable + SETTLE)
    if len(cycles) < 10:
        raise FigureError(f"{source}: {len(cycles)} clock cycles after the start-up, need at least 10")
    return {"time": time, "rail": rail, "ends": np.array([rise + length for rise, length in cycles]),
            "hz": 1 / np.array([length for _, length in cycles]), "spans": rail_spans(time, rail, settled)}


# inputs

def read_run(run):
    spec = Path(run) / "spec"
    values = read_values(spec / "values.csv")
    rows = match_table(values, read_table(spec / "table.md"), str(spec / "table.md"))
    order = list(dict.fromkeys(value.corner for value in values))

    # a bench run only on mismatch samples (reach) has no corner folder of its own
    corners = in_order([folder.name for folder in spec.glob("*/*")
                        if folder.is_dir() and not SAMPLE_FOLDER.match(folder.name)], order)
    strays = sorted({value.corner for value in values} - set(corners))
    if strays:
        raise FigureError(f"{spec / 'values.csv'}: corners {', '.join(strays)} have no folder")

    logs = {}
    for bench, parse in (("trim", trim_log), ("supply", supply_log)):
        found = corner_folders(spec / bench, order)
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise FigureError(f"{spec / bench}: no folder for {', '.join(missing)}")
        logs[bench] = {corner: parse(spec / bench / corner / "command.log") for corner in found}

    startups = {}
    for corner in STARTUP_CORNERS:
        folder = spec / "startup" / corner
        if not folder.is_dir():
            raise FigureError(f"{folder}: no such folder")
        startups[corner] = startup_curves(measure.load(folder / "wave.txt"), deck_supply(folder / "run.sp"))

    droops = {}
    for corner in dict.fromkeys((worst_corner(values, DROOP_ROW), TYPICAL)):
        if corner not in logs["supply"]:
            raise FigureError(f"{spec / 'supply' / corner}: no such folder")
        wave = spec / "supply" / corner / "droop" / "wave.txt"
        droops[corner] = droop_curves(measure.load(wave), logs["supply"][corner]["mhz"], wave)

    models = {}
    for corner in corners:
        folder = spec / "model" / corner
        models[corner] = {"card": model_card(folder / "brc_osc_fit.spice"), **model_log(folder / "command.log")}

    return {"values": values, "rows": rows, "corners": corners, "trims": logs["trim"], "supplies": logs["supply"],
            "startups": startups, "droops": droops, "models": models}


# figures

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise FigureError(f"{path}: {path.stat().st_size // 1000} kB, more than {LARGEST_PNG // 1000} kB")


def draw_trim(trims, path):
    figure, axis = plt.subplots(figsize=(6, 4))
    codes = np.arange(CODES)
    for corner, trim in trims.items():
        line, = axis.plot(codes, trim["mhz"], marker="o", markersize=3, label=f"{corner}, nearest code {trim['nearest']}")
        axis.plot(trim["nearest"], trim["mhz"][trim["nearest"]], marker="*", markersize=13, color=line.get_color(),
                  markeredgecolor="k", linestyle="none")
    axis.axhline(TARGET_HZ / 1e6, color="k", linestyle="--", linewidth=0.8, label=f"{TARGET_HZ / 1e6:g} MHz")
    axis.set_xticks(codes)
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Frequency against trim code, {CAPTION}")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path)


def draw_supply(supplies, path):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, supply in supplies.items():
        volts = sorted(supply["deviation"])
        axis.plot(volts, [supply["deviation"][level] for level in volts], marker="o", markersize=4,
                  label=f"{corner}, code {supply['code']}")
    for limit in (-SUPPLY_LIMIT_PCT, SUPPLY_LIMIT_PCT):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("frequency from nominal (%)")
    axis.set_title(f"Frequency against supply, {CAPTION}")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title=f"code trimmed at {NOMINAL_VDD} V by the supply bench", title_fontsize=7)
    save(figure, path)


def draw_startup(startups, path):
    figure, axes = plt.subplots(1, len(startups), figsize=(4.5 * len(startups), 3.6), sharey=True, squeeze=False)
    for axis, (corner, curves) in zip(axes[0], startups.items()):
        after = curves["time"] * 1e9
        axis.plot(after, curves["clk"], color="0.7", linewidth=0.7, label="clk")
        for probe in ("ibias", "vbp", "vbn"):
            axis.plot(after, curves[probe], label=probe)
        axis.set_title(f"{corner}, {curves['supply']:g} V, code 0", fontsize=9)
        axis.set_xlabel("time from enable (ns)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("voltage (V)")
    axes[0][-1].legend(fontsize=7, loc="center right")
    figure.suptitle(f"Bias start-up, {CAPTION}", fontsize=10)
    save(figure, path)


def draw_droop(droops, supplies, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=(1, 2))
    for index, (corner, curves) in enumerate(droops.items()):
        color = f"C{index}"
        if index == 0:
            top.plot(curves["time"] * 1e9, curves["rail"], color="k", linewidth=0.9)
        supply = supplies[corner]
        bottom.plot(curves["ends"] * 1e9, curves["hz"] / 1e6, marker=".", markersize=3, linewidth=0.7, color=color,
                    label=f"{corner}, code {supply['code']}")
        for start, stop, level in curves["spans"]:
            start = max(start, curves["ends"][0])
            if stop > start:
                bottom.plot([start * 1e9, stop * 1e9], [supply["mhz"][level]] * 2, color=color, linestyle="--",
                            linewidth=0.9)
    top.set_ylabel("v(vdd) (V)")
    top.grid(alpha=0.3)
    top.set_title(f"Rail steps, {CAPTION}", fontsize=10)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("cycle frequency (MHz)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7, title="dashed: settled at each supply", title_fontsize=7)
    save(figure, path)


# tables

def show(value):
    return f"{value:#.4g}"


def spread(numbers):
    if not numbers:
        return "not run"
    low, high = show(min(numbers)), show(max(numbers))
    return low if low == high else f"{low} to {high}"


def list_table(caption, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def trim_table(trims):
    rows = [["Code", *trims]]
    rows += [[str(code), *(f"{trim['mhz'][code]:.1f}" for trim in trims.values())] for code in range(CODES)]
    rows.append([f"Nearest {TARGET_HZ / 1e6:g} MHz", *(f"code {trim['nearest']}, {trim['error']:.2f}%" for trim in trims.values())])
    return list_table(f"Frequency (MHz) at each trim code, {CAPTION}", rows)


def model_table(models):
    rows = [["Parameter", *models]]
    for label, pick in (
            ("code ``cn`` trimmed at 1.2 V", lambda model: f"{model['card']['cn']:.0f}"),
            ("``fn`` (MHz)", lambda model: f"{model['card']['fn'] / 1e6:.2f}"),
            ("``a1`` (1/V)", lambda model: f"{model['card']['a1']:.4f}"),
            ("``a2`` (1/V²)", lambda model: f"{model['card']['a2']:.4f}"),
            ("``share``", lambda model: f"{model['card']['share']:.4f}"),
            ("``m``", lambda model: f"{model['card']['m']:.4f}"),
            ("``in0`` (uA)", lambda model: f"{model['card']['in0'] * 1e6:.3f}"),
            ("``rib`` (kohm)", lambda model: f"{model['card']['rib'] / 1e3:.2f}"),
            ("``ceff`` (fF)", lambda model: f"{model['card']['ceff'] * 1e15:.1f}"),
            ("ibias sensitivity, transistors (%/%)", lambda model: f"{model['ibias_sensitivity']:.3f}"),
            *((f"error at {volts} V (%)", lambda model, index=index: f"{model['error_pct'][index]:.3f}")
              for index, volts in enumerate(MODEL_CHECKS)),
            ("ripple, 20 mV at 1 MHz (%)", lambda model: f"{model['ripple_pct']:.3f}")):
        rows.append([label, *(pick(model) for model in models.values())])
    return list_table("Fitted model parameters and model figures by corner, fitted to the extracted core", rows)


def sample_cell(entries, row, source):
    samples = [entry.value for entry in entries if entry.sample is not None]
    if not samples:
        return "not run"
    _, sample = parse_where(row["Where"], source)
    if sample is None:
        count = len({(entry.corner, entry.sample) for entry in entries if entry.sample is not None})
        return f"{spread(samples)} over {count} samples"
    return f"{show(number(row['Worst'], source))} ({row['Where']})"


def characteristics_table(values, rows, corners):
    table = [["Row", "Limit", *corners, "Worst mismatch sample", "Unit"]]
    for name, row in rows.items():
        entries = [value for value in values if value.row == name]
        cells = [spread([entry.value for entry in entries if entry.corner == corner and entry.sample is None])
                 for corner in corners]
        table.append([f"``{name}``", row["Limit"] or "none", *cells, sample_cell(entries, row, f"table.md row {name}"),
                      entries[0].unit])
    return list_table(f"Electrical characteristics by corner, {CAPTION}", table)


def write_rst(path, run, lines):
    path.write_text("\n".join([f".. generated by brc/figures.py from the signoff run in {run}; do not edit", "", *lines]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brc.figures",
                                     description="datasheet figures and tables from the folder of a whole signoff run")
    parser.add_argument("--run", required=True, help="folder of the signoff run, holding spec/")
    parser.add_argument("--out", default="doc/figures", help="folder of the PNG figures")
    parser.add_argument("--tables", default="doc/generated", help="folder of the reStructuredText tables")
    arguments = parser.parse_args(argv)
    out, tables = Path(arguments.out), Path(arguments.tables)
    try:
        run = read_run(arguments.run)
        out.mkdir(parents=True, exist_ok=True)
        tables.mkdir(parents=True, exist_ok=True)
        draw_trim(run["trims"], out / "trim.png")
        draw_supply(run["supplies"], out / "supply.png")
        draw_startup(run["startups"], out / "startup.png")
        draw_droop(run["droops"], run["supplies"], out / "droop.png")
        write_rst(tables / "trim_table.rst", arguments.run, trim_table(run["trims"]))
        write_rst(tables / "model_table.rst", arguments.run, model_table(run["models"]))
        write_rst(tables / "characteristics.rst", arguments.run,
                  characteristics_table(run["values"], run["rows"], run["corners"]))
    except (FigureError, measure.MeasureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
