import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from brc import measure, merge

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

MODEL_OSDI = ROOT / "build/model/brc_osc.osdi"

DEFAULT_CODE = 2
TARGET_HZ = 200e6
# the operating point holds the block parked, so en can rise 1 ns into the run
EN_RISE = 1e-9
EDGE = 100e-12
STEP = 20e-12

CORNERS = {
    "tt": ("tt", 1.20, 27, "typ"),
    "ss_cold": ("ss", 1.08, 0, "wcs"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ff_cold": ("ff", 1.32, 0, "bcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}

_FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unable to find definition|could not find|unknown subckt|undefined parameter|"
                     r"^too (few|many) parameters", re.I | re.M)


class SimError(Exception):
    pass


@dataclass
class Setup:
    """Where the models and the cells of a run come from, and where runs are written."""
    header: Path
    netlist: Path
    folder: Path
    supply: float
    temp: float

    @classmethod
    def from_signoff(cls, merged=True):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimError(f"not run by signoff: {', '.join(missing)} unset")
        header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
        return cls(header, corner_netlist(header, netlist, folder, "brc_core") if merged else netlist, folder,
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))

    @classmethod
    def for_corner(cls, folder, process, supply, temp, passive="typ", seed=None):
        """Models and schematic cells for a run outside signoff, such as the crossings that CI does not run."""
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SimError(f"no process corner {process}")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        end = "_mismatch" if seed else ""
        lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
                 f".lib {MODELS}/cornerRES.lib res_{passive}{end}",
                 f".lib {MODELS}/cornerCAP.lib cap_{passive}{end}",
                 f".option seed={seed or 1} method=gear reltol=1e-4",
                 f".temp {temp}", f".param vdd={supply}"]
        header = folder / "header.spice"
        header.write_text("\n".join(lines) + "\n")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in
                                   (ROOT / "cells/brc_core.sp", ROOT / "cells/brc_buffer.sp", STDCELL)))
        return cls(header, netlist, folder, supply, temp)


# the dac cascode sits at the edge of saturation at ss, 1.08 V, where the model's finger count moves its current:
# merged, its eight fingers moved the trim frequencies at ss_cold by up to 0.11%
KEEP_FINGERS = ("XBIAS.XCAS",)


def corner_netlist(header, netlist, folder, cell):
    """The netlist that the runs include: cell's fingers merged where the models draw no mismatch, since the kit
    draws it once per instance and a merged device would carry less of it than its fingers do."""
    try:
        if merge.draws_mismatch(Path(header).read_text()):
            return Path(netlist)
        text, before, after = merge.merge_fingers(Path(netlist).read_text(), cell, KEEP_FINGERS)
    except (OSError, merge.MergeError) as error:
        raise SimError(f"netlist of {cell}: {error}") from None
    merged = Path(folder) / "merged.spice"
    merged.write_text(f"* {cell} with its {before} MOS fingers merged into {after} devices\n" + text)
    return merged


def ties(code, prefix=""):
    if not 0 <= code <= 15:
        raise SimError(f"trim code {code} is outside 0 to 15")
    return [f"xt{prefix}{bit} t{prefix}{bit} vhub 0 {'sg13g2_tiehi' if (code >> bit) & 1 else 'sg13g2_tielo'}"
            for bit in range(4)]


TOP = "xdut vdd 0 en ibias t0 t1 t2 t3 clk brc_top"


def deck(setup, *, code, supply, stop, en_fall=None, ibias_off=None, temp=None, rail=None, ripple=None,
         ibias_scale=1.0, dut=(TOP,), probes=("v(clk)", "v(en)", "i(vdd1)", "i(vib)"),
         output="wave.txt", title="babyringclock run", step=None, en_rise=EN_RISE, dead=False, max_step=None):
    """One brc_top (or the lines of dut in its place) in the testbench surroundings, writing its waveforms with wrdata.
    rail, a list of (time, volts), steps the shared supply of the block, the hub source, en and the trim ties;
    ripple, (peak volts, hertz), puts a sine on that supply instead. en rises at en_rise, or is high from the
    start where en_rise is None. dead starts every node at 0 V with no operating point, for a rail that ramps
    from 0 V."""
    if en_rise is None:
        enable = ["0 0"]
    else:
        enable = [f"0 {supply}", f"{en_rise:.6g} {supply}", f"{en_rise + EDGE:.6g} 0"]
    if en_fall is not None:
        enable += [f"{en_fall:.6g} 0", f"{en_fall + EDGE:.6g} {supply}"]
    if rail and ripple:
        raise SimError("a run takes rail steps or ripple, not both")
    source = f"{supply}"
    if rail:
        source = f"pwl({' '.join(f'{time:.6g} {volts:.6g}' for time, volts in rail)})"
    if ripple:
        source = f"sin({supply} {ripple[0]:.6g} {ripple[1]:.6g})"
    # the bench mirror's reference is 10 uA per volt on the node on
    current = [f"0 {ibias_scale:.6g}"]
    if ibias_off is not None:
        current += [f"{ibias_off:.6g} {ibias_scale:.6g}", f"{ibias_off + EDGE:.6g} 0"]
    lines = [f"* {title}",
             f".include {setup.header}",
             *([f".temp {temp}"] if temp is not None else []),
             f".include {setup.netlist}",
             f".include {ROOT}/cells/brc_top.sp",
             f".include {ROOT}/benches/surround.inc",
             f"vdd1 vdd 0 {source}",
             f"vhub vhub 0 {source}",
             f"von on 0 pwl({' '.join(current)})",
             "xib vhub ibx on bench_ibias",
             "vib ibx ibias 0",
             f"venb enb_in 0 pwl({' '.join(enable)})",
             "xen en enb_in vhub 0 sg13g2_inv_1",
             *ties(code),
             *dut,
             "cl clk 0 50f",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"save {' '.join(probes)}",
             f"tran {(step or STEP) * 1e12:g}p {stop:.6g}"
             + (f" 0 {max_step * 1e12:g}p" if max_step else "") + (" uic" if dead else ""),
             f"wrdata {output} {' '.join(probes)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, text, outputs=("wave.txt",), timeout=1800, trouble=None):
    """Runs ngspice on the deck in its own folder and returns its log; any ngspice error, or a log line that
    trouble matches, raises SimError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        init += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
        if MODEL_OSDI.exists():
            init.append(f"osdi {MODEL_OSDI}")
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice in {folder} did not finish in {timeout / 60:g} minutes") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if _FAILED.search(line) or (trouble and trouble.search(line))]
    if done.returncode != 0 or found:
        raise SimError(f"ngspice failed in {folder}: {found[0] if found else f'exit code {done.returncode}'}")
    return log


def run(folder, text, output="wave.txt"):
    """Runs ngspice on the deck in its own folder and returns the waveforms."""
    ngspice(folder, text, (output,))
    return measure.load(Path(folder) / output)


def clock(data, supply, window=45e-9):
    """Frequency (Hz), duty and swing (percent) of clk over the settled window, which opens window after en."""
    time = data["time"]
    enable = measure.enable_time(time, measure.column(data, "v(en)"), supply)
    clk = measure.column(data, "v(clk)")
    return {"freq": measure.frequency(time, clk, supply, enable, window),
            "duty": measure.duty(time, clk, supply, enable, window),
            "swing": measure.swing(time, clk, supply, enable, window),
            "enable": enable}


def supply_current(data, start, stop, supply="i(vdd1)", reference="i(vib)"):
    """Mean current of the block from its supply, with the hub reference current that flows into ibias."""
    time = data["time"]
    return (measure.mean_current(time, measure.column(data, supply), start, stop)
            - measure.mean_current(time, measure.column(data, reference), start, stop))
