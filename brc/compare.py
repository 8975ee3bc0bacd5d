import argparse
import sys
from pathlib import Path

from brc.figures import FigureError, list_table, read_log

# a frequency may move by 0.1% of its reference, a percentage figure by 0.1 points
BOUND = 0.1


def kind(name):
    if name.endswith("_mhz"):
        return "frequency"
    if name.endswith("_pct"):
        return "percentage"
    return None


def differences(figures, reference, where):
    """(name, index, value, reference value, difference) for every frequency and percentage figure, paired in
    the order that the two runs printed them. A frequency's difference is in percent of the reference, a
    percentage figure's in points."""
    rows = []
    names = sorted({name for name, _ in figures} | {name for name, _ in reference})
    for name in names:
        if kind(name) is None:
            continue
        ours = [value for key, value in figures if key == name]
        theirs = [value for key, value in reference if key == name]
        if len(ours) != len(theirs):
            raise FigureError(f"{where}: {len(ours)} {name} figures against {len(theirs)} in the reference run")
        for index, (value, base) in enumerate(zip(ours, theirs)):
            if kind(name) == "frequency":
                if base <= 0:
                    raise FigureError(f"{where}: reference {name} {base:g} is not positive")
                difference = (value / base - 1) * 100
            else:
                difference = value - base
            rows.append((name, index, value, base, difference))
    if not rows:
        raise FigureError(f"{where}: no frequency or percentage figure to compare")
    return rows


def compare(run, reference, bench, corners, reference_bench=None):
    """Rows of (corner, name, index, value, reference, difference) of a bench's command logs in two run folders."""
    rows = []
    for corner in corners:
        ours = read_log(Path(run) / "spec" / bench / corner / "command.log")
        theirs = read_log(Path(reference) / "spec" / (reference_bench or bench) / corner / "command.log")
        rows += [(corner, *row) for row in differences(ours, theirs, f"{bench} at {corner}")]
    return rows


def worst(rows):
    """The row with the largest difference, in either sense."""
    if not rows:
        raise FigureError("no rows")
    return max(rows, key=lambda row: abs(row[-1]))


def table(caption, rows):
    lines = [["Corner", "Figure", "Largest difference", "Run", "Reference"]]
    for corner in dict.fromkeys(row[0] for row in rows):
        for name in dict.fromkeys(row[1] for row in rows if row[0] == corner):
            corner_name, _, index, value, base, difference = worst([row for row in rows if row[:2] == (corner, name)])
            unit = "%" if kind(name) == "frequency" else " points"
            lines.append([corner, f"``{name}`` ({index + 1})", f"{difference:+.3f}{unit}", f"{value:.6g}", f"{base:.6g}"])
    return "\n".join(list_table(caption, lines)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brc.compare")
    parser.add_argument("--run", required=True, help="signoff sim folder of the runs as the benches make them")
    parser.add_argument("--reference", required=True, help="signoff sim folder of the reference runs")
    parser.add_argument("--bench", required=True, help="bench name in both folders")
    parser.add_argument("--reference-bench", help="bench name in the reference folder, if it differs")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--caption", default="bench against its reference")
    parser.add_argument("--out", help="file for the table; printed when absent")
    arguments = parser.parse_args(argv)
    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        rows = compare(arguments.run, arguments.reference, arguments.bench, corners, arguments.reference_bench)
        text = table(arguments.caption, rows)
    except FigureError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    else:
        print(text)
    corner, name, index, value, base, difference = worst(rows)
    print(f"compare: largest difference {difference:+.4f} in {name} ({index + 1}) at {corner}")
    return 0 if abs(difference) <= BOUND else 1


if __name__ == "__main__":
    sys.exit(main())
