import argparse
import re
import sys
from pathlib import Path

import numpy as np

TEXT = (63, 0)
TAP_LABELS = ("sub!", "well")
TAPS = ("ptap1", "ntap1")
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
RESISTORS = ("rhigh", "rppd", "rsil")
UNNAMED_NET = re.compile(r"^\\?\$(\d+)$")


class ExtractError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def inline(path, parents=()):
    """The deck with every .include replaced by the file it names, as kpex reads no .include."""
    path = Path(path).resolve()
    if path in parents:
        raise ExtractError(f"{path} includes itself")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractError(f"{path}: no such file") from None
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            out.append(f"* {line.strip()}")
            out.append(inline(path.parent / match.group(1).strip("'\""), parents + (path,)))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subckt(lines, cell):
    """Ports and body lines of one subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise ExtractError(f"{len(starts)} definitions of subcircuit {cell}, need exactly one")
    header = lines[starts[0]].split()
    ports = [token for token in header[2:] if "=" not in token]
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[0].lower() == ".ends":
            return ports, body
        body.append(line)
    raise ExtractError(f"subcircuit {cell} has no .ends")


def instance_nodes(tokens):
    """Nodes and model of an X line, which ends in its model and then its parameters."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise ExtractError(f"instance {tokens[0]} has no nodes")
    return positional[:-1], positional[-1]


def nets_of(body):
    nets = set()
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            nodes, _ = instance_nodes(tokens)
        elif kind in "crlmdq":
            nodes = tokens[1:3]
        else:
            continue
        nets.update(node.lower() for node in nodes)
    return nets


def untap(source, target):
    """Copy of the layout without the ptap1 and ntap1 recognition texts, so that taps extract as wires."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise ExtractError(f"{source}: unreadable ({error})") from None
    layer = layout.find_layer(*TEXT)
    removed = 0
    if layer is not None:
        for cell in layout.each_cell():
            shapes = cell.shapes(layer)
            found = [shape for shape in shapes.each()
                     if shape.is_text() and shape.text_string.lower() in TAP_LABELS]
            for shape in found:
                shapes.erase(shape)
            removed += len(found)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(target), options)
    return removed


def flatten(lines, cell, prefix="", nets=None):
    """{instance path: (model, nets, parameters)} of every device under the cell, nets below the top named
    by their path and parameters as written ({"w": "0.30u"})."""
    ports, body = subckt(lines, cell)
    nets = nets or {port.lower(): port.lower() for port in ports}
    defined = {line.split()[1].lower() for line in lines if line.split()[0].lower() == ".subckt"}
    found = {}
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() not in "xcr":
            continue
        nodes, model = instance_nodes(tokens) if tokens[0][0].lower() == "x" else (tokens[1:3], tokens[0][0])
        mapped = [nets.get(node.lower(), f"{prefix}{node.lower()}") for node in nodes]
        path = f"{prefix}{tokens[0].lower()}"
        if model.lower() in defined:
            inner, _ = subckt(lines, model)
            if len(inner) != len(mapped):
                raise ExtractError(f"{path} has {len(mapped)} nodes, {model} has {len(inner)} ports")
            found.update(flatten(lines, model, f"{path}.", dict(zip((port.lower() for port in inner), mapped))))
        else:
            parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            found[path] = (model.lower(), mapped, parameters)
    return found


def leaves(lines, cell):
    """{instance path: (model, nets)} of every device under the cell, nets below the top named by their path."""
    return {path: (model, nets) for path, (model, nets, _) in flatten(lines, cell).items()}


def schematic_nets(devices, reference):
    """{extracted net: schematic net}, read off the terminals of the devices that kpex named after the schematic.

    Drain and source (and the ends of a resistor) may be exchanged, so they are settled by the other end.
    """
    evidence, pairs = {}, []
    for name, nodes, model in devices:
        leaf = reference.get(name.lower()) or reference.get(re.sub(r"_\d+$", "", name.lower()))
        if leaf is None or len(leaf[1]) != len(nodes):
            continue
        swap = (0, 2) if MOS.fullmatch(model) else (0, 1) if model.lower() in RESISTORS else ()
        for number, (node, schematic) in enumerate(zip(nodes, leaf[1])):
            if number not in swap:
                evidence.setdefault(node.lower(), set()).add(schematic)
        if swap:
            pairs.append(([nodes[swap[0]].lower(), nodes[swap[1]].lower()], [leaf[1][swap[0]], leaf[1][swap[1]]]))
    changed = True
    while changed:
        changed = False
        for extracted, schematic in pairs:
            for side in (0, 1):
                known = evidence.get(extracted[side], set())
                if schematic[0] == schematic[1] or known == {schematic[side]}:
                    other = schematic[1 - side]
                elif known == {schematic[1 - side]}:
                    other = schematic[side]
                else:
                    continue
                if other not in evidence.setdefault(extracted[1 - side], set()):
                    evidence[extracted[1 - side]].add(other)
                    changed = True
    return {net: names.pop() for net, names in evidence.items() if len(names) == 1}


def shorted(nodes):
    return len({node.lower() for node in nodes}) == 1


def with_dummies(raw, schematic, cell):
    """The schematic with the layout's shorted dummies added to the top cell, so that kpex can name the devices."""
    _, body = subckt(logical_lines(raw), cell)
    dummies = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        nodes, model = instance_nodes(tokens)
        if MOS.fullmatch(model) and shorted(nodes):
            size = [token for token in tokens if token.lower().startswith(("w=", "l="))]
            dummies.append(f"XDUMMY{len(dummies)} {' '.join(nodes)} {model} {' '.join(size)}")
    lines = schematic.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise ExtractError(f"the schematic has no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ExtractError(f"subcircuit {cell} has no .ends")
    return "\n".join(lines[:end] + dummies + lines[end:]) + "\n", len(dummies)


def finish(raw, schematic, cell):
    """The kpex netlist with the schematic's port order, post-layout fingers of ng=1 and plain net names."""
    schematic_lines = logical_lines(schematic)
    wanted, schematic_body = subckt(schematic_lines, cell)
    found, body = subckt(logical_lines(raw), cell)
    present = {port.lower() for port in found}
    missing = [port for port in wanted if port.lower() not in present]
    if missing:
        raise ExtractError(f"ports missing from the extracted {cell}: {' '.join(missing)}")

    instances = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() == "x":
            instances.append((tokens[0], *instance_nodes(tokens)))

    # ports take the schematic's spelling, and a numbered kpex net takes the name of the schematic net it
    # belongs to (where the layout has no label), by its path below the top (xring.n2), otherwise one
    # that ngspice can probe
    spelling = {port.lower(): port for port in wanted}
    names = nets_of(body) | present
    reference = leaves(schematic_lines, cell)
    internal = (nets_of(schematic_body) | {net for _, nodes in reference.values() for net in nodes}) - set(spelling)
    known = schematic_nets(instances, reference)
    labelled = {name for name in names if not UNNAMED_NET.match(name)}
    candidates = {}
    for name in names - labelled:
        if known.get(name) in internal - labelled:
            candidates.setdefault(known[name], []).append(name)
    rename = {pieces[0]: net for net, pieces in candidates.items() if len(pieces) == 1}
    split = sorted(net for net, pieces in candidates.items() if len(pieces) > 1)
    for name in names:
        match = UNNAMED_NET.match(name)
        if match and name not in rename:
            rename[name] = f"net_{match.group(1)}"
        elif name in spelling:
            rename[name] = spelling[name]
    clashes = sorted(set(rename.values()) & (names - set(rename)))
    if clashes:
        raise ExtractError(f"renamed nets clash with layout labels: {' '.join(clashes)}")

    def net(name):
        return rename.get(name.lower(), name)

    devices, capacitors, unmatched, taps, fingers, dummies = [], [], [], [], 0, 0
    driven = {port.lower() for port in wanted}
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "c":
            ends, value = capacitor(line, tokens)
            first, second = net(ends[0]), net(ends[1])
            if first.lower() == second.lower():
                continue
            capacitors.append((tokens[0], first, second, value))
        elif kind == "x":
            nodes, model = instance_nodes(tokens)
            parameters = [token for token in tokens[1:] if "=" in token]
            if model.lower() in TAPS:
                taps.append(tokens[0])
            if MOS.fullmatch(model) and shorted([net(node) for node in nodes]):
                dummies += 1
                continue
            if "$" in tokens[0]:
                unmatched.append(tokens[0])
            if MOS.fullmatch(model):
                fingers += 1
                given = {token.split("=", 1)[0].lower() for token in parameters}
                # pre_layout=0 takes out the overlap capacitance that the kit's models add ahead of extraction
                parameters += [extra for extra in ("ng=1", "pre_layout=0") if extra.split("=")[0] not in given]
            devices.append(" ".join([tokens[0], *(net(node) for node in nodes), model, *parameters]))
            driven.update(net(node).lower() for node in nodes)
        elif kind == "r":
            devices.append(" ".join([tokens[0], net(tokens[1]), net(tokens[2]), *tokens[3:]]))
            driven.update(net(node).lower() for node in tokens[1:3])
        else:
            raise ExtractError(f"unexpected element in the extracted netlist: {line}")
    if taps:
        raise ExtractError(f"tap devices left in the extracted netlist ({' '.join(taps)}), "
                           "the layout was not passed through untap")
    if unmatched:
        raise ExtractError(f"{len(unmatched)} devices kept their layout names ({' '.join(unmatched[:5])}), "
                           "see the kpex log for why the schematic names were not given")

    capacitors, floating = fold_floating(capacitors, driven)
    named = {net(name).lower() for name in names}
    lines = [f"* {cell}, extracted by klayout-pex 2.5D, each finger a device of its own",
             f".subckt {cell} {' '.join(wanted)}", *devices,
             *(f"{name} {first} {second} {value * 1e15:.6g}f" for name, first, second, value in capacitors),
             f".ends {cell}"]
    summary = {"devices": len(devices), "fingers": fingers, "dummies": dummies, "capacitors": len(capacitors),
               "wiring_ff": sum(value for *_, value in capacitors) * 1e15, "floating": floating,
               "labelled": sorted(internal & labelled), "unnamed": sorted(internal - named), "split": split}
    return "\n".join(lines) + "\n", summary


def fold_floating(capacitors, driven):
    """Capacitors with the conductors that touch no device and no port eliminated exactly.

    Such a conductor (an unconnected wire or fill) has no DC path, which stops ngspice's operating point,
    so its charge is kept by the series capacitance it adds between the nets around it.
    """
    floating = sorted({net.lower() for _, first, second, _ in capacitors for net in (first, second)} - driven)
    if not floating:
        return capacitors, []
    kept, touched = [], []
    for item in capacitors:
        (kept if item[1].lower() in driven and item[2].lower() in driven else touched).append(item)
    spelling = {net.lower(): net for _, first, second, _ in touched for net in (first, second)}
    order = floating + sorted(set(spelling) - set(floating))
    index = {net: number for number, net in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for _, first, second, value in touched:
        a, b = index[first.lower()], index[second.lower()]
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    inner = len(floating)
    # an island of floating conductors with no neighbour is singular, and the pseudo-inverse drops it
    coupling = matrix[inner:, :inner]
    folded = matrix[inner:, inner:] - coupling @ np.linalg.pinv(matrix[:inner, :inner]) @ coupling.T
    nets = order[inner:]
    added = []
    for a in range(len(nets)):
        for b in range(a + 1, len(nets)):
            value = -folded[a, b]
            if value > 1e-21:
                added.append((f"Cfloat_{len(added) + 1}", spelling[nets[a]], spelling[nets[b]], value))
    return kept + added, floating


def wiring(text, cell, nets):
    """{net: farads} of the plain capacitors of the cell with a terminal on each net.

    A capacitor between two of the nets counts on both. Device lines (the MIM capacitors among them) are
    not wiring and are left out.
    """
    _, body = subckt(logical_lines(text), cell)
    totals = {net.lower(): 0.0 for net in nets}
    seen = set()
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise ExtractError(f"capacitor line without a value: {line}")
        value = spice_number(tokens[3])
        ends = {tokens[1].lower(), tokens[2].lower()}
        if len(ends) == 1:
            continue
        for end in ends & set(totals):
            totals[end] += value
            seen.add(end)
    missing = [net for net in nets if net.lower() not in seen]
    if missing:
        raise ExtractError(f"no capacitor on {' '.join(missing)} in {cell}")
    return {net: totals[net.lower()] for net in nets}


# the kit's cap_cmim at its typical corner: area and edge terms of cmim_core
MIM_AREA = 1.5e-3       # F/m2
MIM_EDGE = 40e-12       # F/m


def mim_value(parameters):
    """Capacitance of one cap_cmim from its w and l, at the typical corner."""
    given = dict(token.lower().split("=", 1) for token in parameters if "=" in token)
    if "w" not in given or "l" not in given:
        raise ExtractError(f"cap_cmim without w and l: {' '.join(parameters)}")
    width, length = spice_number(given["w"]), spice_number(given["l"])
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def capacitor(line, tokens):
    """The two nets and the value (F) of a plain capacitor line."""
    if len(tokens) < 4:
        raise ExtractError(f"capacitor line without a value: {line}")
    return tokens[1:3], spice_number(tokens[3])


def split(text, cell, net):
    """{other net: (wiring, mim)} in farads: the capacitance of net in the cell by the net at its other end.

    Wiring is every plain capacitor, MIM every cap_cmim device. Transistor capacitance is not in the
    netlist and is left out.
    """
    _, body = subckt(logical_lines(text), cell)
    net = net.lower()
    found = {}
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "c":
            ends, value = capacitor(line, tokens)
            slot = 0
        elif kind == "x" and instance_nodes(tokens)[1].lower() == "cap_cmim":
            nodes, _ = instance_nodes(tokens)
            if len(nodes) != 2:
                raise ExtractError(f"cap_cmim with {len(nodes)} nodes: {line}")
            ends, value, slot = nodes, mim_value(tokens[3:]), 1
        else:
            continue
        ends = [end.lower() for end in ends]
        if ends[0] == ends[1] or net not in ends:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        totals = found.setdefault(other, [0.0, 0.0])
        totals[slot] += value
    if not found:
        raise ExtractError(f"no capacitor on {net} in {cell}")
    return {other: tuple(totals) for other, totals in sorted(found.items(), key=lambda item: -sum(item[1]))}


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ExtractError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def split_table(found, net, source):
    width = max(len(other) for other in [*found, "total"])
    lines = [f"# capacitance of {net} in {source} by the net at the other end (fF, MIM at its typical value)",
             f"{'net':<{width}}  {'wiring':>8}  {'mim':>8}  {'total':>8}"]
    for other, (wire, mim) in found.items():
        lines.append(f"{other:<{width}}  {wire * 1e15:8.3f}  {mim * 1e15:8.3f}  {(wire + mim) * 1e15:8.3f}")
    wire, mim = (sum(values[index] for values in found.values()) for index in (0, 1))
    lines.append(f"{'total':<{width}}  {wire * 1e15:8.3f}  {mim * 1e15:8.3f}  {(wire + mim) * 1e15:8.3f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="steps around the klayout-pex extraction")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("inline", help="one schematic file for kpex")
    step.add_argument("source")
    step.add_argument("target")
    step = steps.add_parser("untap", help="layout copy whose taps extract as wires")
    step.add_argument("source")
    step.add_argument("target")
    step = steps.add_parser("dummies", help="schematic copy with the shorted dummies of a first extraction")
    step.add_argument("raw")
    step.add_argument("schematic")
    step.add_argument("--cell", required=True)
    step.add_argument("-o", "--out", required=True)
    step = steps.add_parser("finish", help="the kpex netlist as the project simulates it")
    step.add_argument("raw")
    step.add_argument("schematic")
    step.add_argument("--cell", required=True)
    step.add_argument("-o", "--out", required=True)
    step = steps.add_parser("wiring", help="wiring capacitance of nets of the extracted netlist")
    step.add_argument("netlist")
    step.add_argument("nets", nargs="+")
    step.add_argument("--cell", required=True)
    step = steps.add_parser("split", help="capacitance of one net of the extracted netlist by the net at the other end")
    step.add_argument("netlist")
    step.add_argument("net")
    step.add_argument("--cell", required=True)
    arguments = parser.parse_args()

    try:
        if arguments.step == "inline":
            Path(arguments.target).write_text(inline(arguments.source))
        elif arguments.step == "untap":
            removed = untap(arguments.source, arguments.target)
            print(f"{arguments.target}: {removed} tap labels removed")
        elif arguments.step == "wiring":
            try:
                text = Path(arguments.netlist).read_text()
            except FileNotFoundError:
                raise ExtractError(f"{arguments.netlist}: no such file") from None
            totals = wiring(text, arguments.cell, arguments.nets)
            width = max(len(net) for net in totals)
            print(f"# wiring capacitance of {arguments.netlist}, couplings counted on both nets")
            for net, value in totals.items():
                print(f"{net:<{width}}  {value * 1e15:7.3f} fF")
        elif arguments.step == "split":
            try:
                text = Path(arguments.netlist).read_text()
            except FileNotFoundError:
                raise ExtractError(f"{arguments.netlist}: no such file") from None
            print(split_table(split(text, arguments.cell, arguments.net), arguments.net, arguments.netlist), end="")
        else:
            try:
                raw = Path(arguments.raw).read_text()
                schematic = Path(arguments.schematic).read_text()
            except FileNotFoundError as error:
                raise ExtractError(f"{error.filename}: no such file") from None
            if arguments.step == "dummies":
                text, count = with_dummies(raw, schematic, arguments.cell)
                Path(arguments.out).write_text(text)
                print(f"{arguments.out}: {count} shorted dummies added")
                return
            text, summary = finish(raw, schematic, arguments.cell)
            Path(arguments.out).write_text(text)
            print(f"{arguments.out}: {summary['devices']} devices ({summary['fingers']} MOS fingers, "
                  f"{summary['dummies']} shorted dummies left out), "
                  f"{summary['capacitors']} wiring capacitors, {summary['wiring_ff']:.1f} fF")
            if summary["floating"]:
                print(f"note: conductors without a device or port, folded into their neighbours: "
                      f"{' '.join(summary['floating'])}")
            if summary["split"]:
                print(f"note: left unnamed, as several layout nets belong to each: {' '.join(summary['split'])}")
            if summary["unnamed"]:
                print(f"note: no net named {' '.join(summary['unnamed'])}")
    except ExtractError as error:
        sys.exit(f"pex: {error}")


if __name__ == "__main__":
    main()
