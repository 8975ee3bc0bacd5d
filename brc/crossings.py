import argparse
import re
import sys
import tomllib
from pathlib import Path

from brc.figures import FigureError, list_table, read_log

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/babyringclock.toml"
SWEEPS = "sweeps/babyringclock_sweeps.toml"

# a summary line of signoff sim for a run that printed figures, such as "function sf: freq_mhz=201.19, duty_pct=48.3"
PRINTED = re.compile(r"^[a-z_]\w*=[^,]*(?:, [a-z_]\w*=[^,]*)*(?: and \d+ more)?$")
NOTHING_PRINTED = "no line 'name = number' was printed"


def read_config(path, follow=True):
    """The tables of a configuration, with those of the files it includes ahead of its own."""
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FigureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise FigureError(f"{path}: {error}") from None
    merged = {"bench": [], "spec": [], "corner": []}
    included = settings.get("include", [])
    for name in ([included] if isinstance(included, str) else included) if follow else []:
        for key, entries in read_config(ROOT / name).items():
            merged[key] += entries
    for key in merged:
        merged[key] += settings.get(key, [])
    return merged


def crossing_benches(config):
    """The benches that the crossings run, and (name, reason) for those that no crossing bears on."""
    taken, left = [], []
    for bench in read_config(config)["bench"]:
        if "no_corners" in bench:
            left.append((bench["name"], bench["no_corners"]))
        else:
            taken.append(bench["name"])
    if not taken:
        raise FigureError(f"{config}: no bench")
    return taken, left


def crossing_corners(sweeps):
    corners = read_config(sweeps, follow=False)["corner"]
    if not corners:
        raise FigureError(f"{sweeps}: no corner")
    return corners


def limits(sweeps):
    """{BENCH.NAME: (least min, greatest max)} over every row that judges the figure."""
    found = {}
    for row in read_config(sweeps)["spec"]:
        low, high = found.get(row["figure"], (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        found[row["figure"]] = (low, high)
    return found


def sense(low, high):
    """The words of a column head that say which value of a figure printed several times is given."""
    if low is None and high is None:
        return "range"
    if low is None:
        return "largest"
    return "smallest" if high is None else "nearest a limit"


def worst(values, low, high):
    if low is None:
        return max(values)
    if high is None:
        return min(values)
    return min(values, key=lambda value: min(value - low, high - value))


def number(value):
    return f"{value:.4g}"


def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def summaries(log, bench):
    """{crossing: what signoff sim said of the run} from the output of one signoff sim call."""
    text = log.read_text(errors="replace")
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\w+): (.*)$", line)
        if match:
            found[match[1]] = match[2].strip()
    refused = [line for line in text.splitlines() if line.startswith("SIGNOFF ERROR")]
    return found, refused[0] if refused else None


def bench_runs(run, bench, crossings):
    """{crossing: (figures, None) or (None, cell)} for one bench, figures as (name, value) in their order."""
    log, folder = run / f"{bench}.log", run / bench / "spec" / bench
    if not log.is_file():
        if (run / bench).exists():
            raise FigureError(f"{log}: no such file, though {run / bench} exists")
        return {crossing: (None, "not run") for crossing in crossings}
    said, refused = summaries(log, bench)
    runs = {}
    for crossing in crossings:
        summary = said.get(crossing)
        if summary is None:
            runs[crossing] = (None, f"failed: {escape(refused)}" if refused else "not run")
        elif summary == NOTHING_PRINTED or not PRINTED.match(summary):
            runs[crossing] = (None, f"failed: {escape(summary)}")
        else:
            runs[crossing] = (read_figures(folder / crossing, summary), None)
    return runs


def read_figures(folder, summary):
    logs = [folder / name for name in ("command.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise FigureError(f"{folder}: no command.log or post.log")
    figures = [pair for path in logs for pair in read_log(path)]
    named = {name.lower() for name, _ in figures}
    unread = [part.split("=")[0] for part in re.sub(r" and \d+ more$", "", summary).split(", ")
              if part.split("=")[0] not in named]
    if unread:
        # the deck's own log holds the rest, and only the project's scripts print in the form read here
        raise FigureError(f"{folder}: {', '.join(unread)} printed outside command.log and post.log")
    return figures


def bench_table(bench, runs, bounds):
    names = list(dict.fromkeys(name for figures, _ in runs.values() if figures for name, _ in figures))
    heads, columns = [], []
    for name in names:
        counts = [sum(1 for key, _ in figures if key == name) for figures, _ in runs.values() if figures]
        low, high = bounds.get(f"{bench}.{name}", (None, None))
        heads.append(f"``{name}``" + (f" ({sense(low, high)})" if max(counts) > 1 else ""))
        columns.append((name, low, high))

    rows = [["Crossing", *(heads or ["Figures"])]]
    for crossing, (figures, cell) in runs.items():
        if figures is None:
            rows.append([crossing, *([cell] * max(len(columns), 1))])
            continue
        cells = []
        for name, low, high in columns:
            values = [value for key, value in figures if key == name]
            if not values:
                cells.append("failed: not printed")
            elif len(values) == 1:
                cells.append(number(values[0]))
            elif low is None and high is None:
                cells.append(f"{number(min(values))} to {number(max(values))}")
            else:
                cells.append(number(worst(values, low, high)))
        rows.append([crossing, *cells])
    return list_table(f"Bench ``{bench}`` at the crossings", rows)


def corner_table(corners):
    rows = [["Crossing", "MOS", "vdd (V)", "Temperature (C)", "Passives"]]
    for corner in corners:
        passives = ", ".join(dict.fromkeys(corner[part] for part in ("res", "cap", "hbt") if part in corner)) or "typ"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return list_table("Crossings", rows)


def table(run, config=CONFIG, sweeps=SWEEPS):
    run = Path(run)
    if not run.is_dir():
        raise FigureError(f"{run}: no such folder")
    corners = crossing_corners(sweeps)
    crossings = [corner["name"] for corner in corners]
    benches, _ = crossing_benches(config)
    bounds = limits(sweeps)
    lines = [f".. generated by brc/crossings.py from the crossings run in {run}; do not edit", "",
             *corner_table(corners)]
    failed = []
    for bench in benches:
        runs = bench_runs(run, bench, crossings)
        failed += [f"{bench} at {crossing}" for crossing, (_, cell) in runs.items() if cell and cell != "not run"]
        lines += ["", *bench_table(bench, runs, bounds)]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brc.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("benches", help="the benches that make crossings runs")
    listing.add_argument("config", nargs="?", default=CONFIG)
    places = commands.add_parser("corners", help="the crossings, with commas between them")
    places.add_argument("sweeps", nargs="?", default=SWEEPS)
    making = commands.add_parser("table", help="the crossings table from the folder of make crossings")
    making.add_argument("--run", default="build/crossings")
    making.add_argument("--config", default=CONFIG)
    making.add_argument("--sweeps", default=SWEEPS)
    making.add_argument("--out", default="doc/generated/crossings.rst")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "benches":
            taken, left = crossing_benches(arguments.config)
            for name, reason in left:
                print(f"crossings: bench {name} is left out, no corner bears on it ({reason})", file=sys.stderr)
            print(" ".join(taken))
        elif arguments.command == "corners":
            print(",".join(corner["name"] for corner in crossing_corners(arguments.sweeps)))
        else:
            text, failed = table(arguments.run, arguments.config, arguments.sweeps)
            out = Path(arguments.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            if failed:
                print(f"crossings: failed runs in {out}: {', '.join(failed)}", file=sys.stderr)
    except FigureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
