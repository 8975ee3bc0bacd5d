import re

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("as", "ad", "ps", "pd")
_LIB = re.compile(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", re.I | re.M)


class MergeError(Exception):
    pass


def draws_mismatch(header):
    """Whether the model header draws device mismatch, from the section of the lv MOS library it loads."""
    sections = _LIB.findall(header)
    if not sections:
        raise MergeError("the header loads no cornerMOSlv.lib section")
    return any(section.lower().endswith("_mismatch") for section in sections)


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise MergeError(f"not a number: {text}")
    try:
        return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)
    except ValueError:
        raise MergeError(f"not a number: {text}") from None


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _finger(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5].lower() not in MOS:
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise MergeError(f"{name}: parameter without a value: {token}")
        parameters[key.lower()] = value
    for key in ("w", "l", *AREAS):
        if key not in parameters:
            raise MergeError(f"{name}: no {key}, so its junctions can't be summed")
    return name, drain, gate, source, bulk, model, parameters


def merge_fingers(text, cell, keep=()):
    """The netlist with the MOS fingers of cell that share model, length, finger width, gate, bulk and the pair
    of channel nets joined into one device of that many fingers. Junction areas and perimeters are summed on
    the net that each finger puts them on, which is exact where the extraction holds capacitance only. Fingers
    whose name starts with one of keep stay devices of their own."""
    lines = _joined(text)
    start = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(start) != 1:
        raise MergeError(f"{len(start)} definitions of {cell}, need exactly one")
    end = next((index for index in range(start[0] + 1, len(lines)) if re.match(r"\s*\.ends", lines[index], re.I)), None)
    if end is None:
        raise MergeError(f"{cell} has no .ends")

    groups, kept = {}, []
    for line in lines[start[0] + 1:end]:
        finger = _finger(line) if line[:1].lower() == "x" else None
        if finger is None or finger[1] == finger[3] or finger[0].startswith(tuple(keep)):
            kept.append(line)
            continue
        _, drain, gate, source, bulk, model, parameters = finger
        fingers = int(parameters.get("ng", "1"))
        width = _number(parameters["w"]) / fingers
        key = (model.lower(), gate, bulk, frozenset((drain, source)), _number(parameters["l"]), round(width * 1e9, 3))
        groups.setdefault(key, []).append(finger)

    merged = []
    for fingers in groups.values():
        name, drain, gate, source, bulk, model, parameters = fingers[0]
        junction = {drain: [0.0, 0.0], source: [0.0, 0.0]}
        for _, each_drain, _, each_source, _, _, each in fingers:
            junction[each_drain][0] += _number(each["ad"])
            junction[each_drain][1] += _number(each["pd"])
            junction[each_source][0] += _number(each["as"])
            junction[each_source][1] += _number(each["ps"])
        width = sum(_number(each["w"]) for *_, each in fingers)
        count = sum(int(each.get("ng", "1")) for *_, each in fingers)
        rest = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in ("w", "l", "ng", *AREAS))
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={parameters['l']} "
                      f"as={junction[source][0]:.6g} ad={junction[drain][0]:.6g} ps={junction[source][1]:.6g} "
                      f"pd={junction[drain][1]:.6g} ng={count} {rest}".rstrip())

    before = sum(len(fingers) for fingers in groups.values())
    body = lines[:start[0] + 1] + merged + kept + lines[end:]
    return "\n".join(body) + "\n", before, len(merged)
