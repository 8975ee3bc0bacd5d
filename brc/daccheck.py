import argparse
import re
import sys
from pathlib import Path

from brc import measure, sim

CODES = (0, 7, 8, 15)
SUPPLY = 1.2
TEMP = 27
IBIAS = 10e-6
LIMIT_PCT = 1.0
SWITCH = "xbias.xcs"
DEVICE = "nsg13_lv_nmos"


def without_capacitors(text):
    """The netlist with its plain capacitors dropped, continuation lines included."""
    kept, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line.lstrip()[:1].lower() == "c"
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def switch_fingers(text, switch=SWITCH):
    """Instance names of the dac switch in a flat extracted netlist, one per finger."""
    pattern = re.compile(rf"{re.escape(switch)}(_\d+)?", re.I)
    names = sorted({line.split()[0].lower() for line in text.splitlines()
                    if line.strip() and pattern.fullmatch(line.split()[0])})
    if not names:
        raise measure.MeasureError(f"no device {switch} in the extracted netlist")
    return names


def probe(code, finger):
    return f"@n.xc{code}.{finger}.{DEVICE}[ids]"


def deck(header, netlist, fingers):
    """One core for each code, side by side, each fed its own 10 uA."""
    lines = ["* dac current against trim code", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {SUPPLY}", f"ven en 0 {SUPPLY}"]
    for code in CODES:
        lines += [f"iib{code} 0 ib{code} {IBIAS:g}",
                  *(f"vt{code}_{bit} t{code}_{bit} 0 {SUPPLY if (code >> bit) & 1 else 0}" for bit in range(4)),
                  f"xc{code} vdd 0 en ib{code} {' '.join(f't{code}_{bit}' for bit in range(4))} n{code} brc_core"]
    probes = [probe(code, finger) for code in CODES for finger in fingers]
    # sim.run reads waveforms against time, so a short transient stands in for op, whose result is its first point
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"save {' '.join(probes)}", "tran 10p 100p", f"wrdata dac.txt {' '.join(probes)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(data, fingers):
    """Dac current at each code from the operating point, the sum over the switch fingers."""
    if data["time"][0] != 0:
        raise measure.MeasureError("the first row is not the operating point")
    result = {}
    for code in CODES:
        total = sum(measure.column(data, probe(code, finger))[0] for finger in fingers)
        if not total > 0:
            raise measure.MeasureError(f"dac current at code {code} is {total:g} A")
        result[code] = total
    return result


def difference_pct(extracted, schematic):
    return (extracted - schematic) / schematic * 100


def simulate(folder, netlist, fingers):
    setup = sim.Setup.for_corner(folder, "tt", SUPPLY, TEMP)
    data = sim.run(folder, deck(setup.header, netlist, fingers), output="dac.txt")
    return currents(data, fingers)


def main():
    parser = argparse.ArgumentParser(description="dac current of the extracted core against the schematic")
    parser.add_argument("--extracted", default="build/pex/brc_core.spice")
    parser.add_argument("--out", default="build/daccheck")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    try:
        try:
            text = Path(arguments.extracted).read_text()
        except FileNotFoundError:
            raise measure.MeasureError(f"{arguments.extracted}: no such file") from None
        bare = out / "brc_core_nocap.spice"
        bare.parent.mkdir(parents=True, exist_ok=True)
        bare.write_text(without_capacitors(text))
        schematic = simulate(out / "schematic", sim.ROOT / "cells/brc_core.sp", [SWITCH])
        extracted = simulate(out / "extracted", bare, switch_fingers(text))
    except (sim.SimError, measure.MeasureError) as error:
        sys.exit(f"daccheck: {error}")

    print(f"{'code':>4}  {'schematic uA':>12}  {'extracted uA':>12}  {'difference %':>12}")
    failed = []
    for code in CODES:
        difference = difference_pct(extracted[code], schematic[code])
        print(f"{code:>4}  {schematic[code] * 1e6:12.4f}  {extracted[code] * 1e6:12.4f}  {difference:12.3f}")
        if abs(difference) > LIMIT_PCT:
            failed.append(code)
    if failed:
        sys.exit(f"daccheck: codes {', '.join(map(str, failed))} differ by more than {LIMIT_PCT:g}%")


if __name__ == "__main__":
    main()
