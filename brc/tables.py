import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from brc import measure, sim
from brc.sim import SimError

MODELS = sim.MODELS / "cornerMOSlv.lib"
OSDI = sim.KIT / "libs.tech/ngspice/osdi"

CORNERS = {
    "tt": ("tt", 1.20, 27),
    "ss_cold": ("ss", 1.08, 0),
    "ss_hot": ("ss", 1.08, 85),
    "ff_cold": ("ff", 1.32, 0),
    "ff_hot": ("ff", 1.32, 85),
}
GMID_CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 85)}
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2]
VDDS = [1.08, 1.14, 1.20, 1.26, 1.32]
VDS = 0.6
VGS_STEP = 0.01
VGS_MAX = 1.2


def parse_args(argv):
    p = argparse.ArgumentParser(prog="python3 -m brc.tables", description="gm/ID and stage delay tables for sg13_lv devices")
    p.add_argument("--out", default="build/tables")
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--basic-wn", type=float, default=0.3, help="um")
    p.add_argument("--basic-ln", type=float, default=0.5, help="um")
    p.add_argument("--basic-wp", type=float, default=0.6, help="um")
    p.add_argument("--basic-lp", type=float, default=0.5, help="um")
    p.add_argument("--switch-wn", type=float, default=0.3, help="um")
    p.add_argument("--switch-wp", type=float, default=0.6, help="um")
    p.add_argument("--switch-l", type=float, default=0.13, help="um")
    p.add_argument("--starve-wn", type=float, default=1.0, help="um, also the nmos diode")
    p.add_argument("--starve-wp", type=float, default=2.0, help="um, also the pmos diode")
    p.add_argument("--starve-l", type=float, default=1.0, help="um")
    p.add_argument("--cl", type=float, default=5.0, help="fF on every stage output")
    p.add_argument("--iref", type=float, default=5.0, help="uA into each bias diode")
    args = p.parse_args(argv)
    if args.jobs < 1:
        p.error("--jobs must be at least 1")
    return args


def check_kit():
    if not MODELS.is_file() or not any(OSDI.glob("*.osdi")):
        raise SimError(f"kit models or OSDI files not found under {sim.KIT}")


def run_fresh(folder, deck, output):
    """sim.run in a folder cleared of an earlier run's files, so that no stale result is read."""
    if folder.is_dir():
        for f in folder.iterdir():
            if f.is_file():
                f.unlink()
    return sim.run(folder, deck, output)


# gm/ID

def gmid_deck(device, process, temp):
    sign = 1 if device == "nmos" else -1
    lines = [f"* gm/ID sg13_lv_{device} {process} {temp} C", f".lib {MODELS} mos_{process}", f".temp {temp}",
             ".option reltol=1e-4", "vg g 0 0"]
    saves = []
    for k, l in enumerate(LENGTHS):
        lines += [f"x{k} d{k} g 0 0 sg13_lv_{device} w=1u l={l}u ng=1", f"vd{k} d{k} 0 {sign * VDS}"]
        saves += gmid_vectors(device, k)
    # sim.run reads a wrdata file by its leading time column, so |vgs| is written as the scale under that name
    lines += [".control", "save v(g) " + " ".join(saves), f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
              "set wr_singlescale", "set wr_vecnames", "let time = abs(v(g))", "setscale time",
              "wrdata gmid.txt " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def gmid_vectors(device, k):
    inst = f"@n.x{k}.nsg13_lv_{device}"
    return [f"i(vd{k})"] + [f"{inst}[{name}]" for name in ("gm", "gds", "cgg", "cgsol", "cgdol")]


def gmid_job(out, device, corner):
    process, temp = GMID_CORNERS[corner]
    folder = out / "runs" / f"gmid_{device}_{corner}"
    data = run_fresh(folder, gmid_deck(device, process, temp), "gmid.txt")
    points = int(round(VGS_MAX / VGS_STEP)) + 1
    vgs = data["time"]
    if len(vgs) != points:
        raise SimError(f"{folder}/gmid.txt: expected {points} rows, got {len(vgs)}")
    rows = []
    for k, l in enumerate(LENGTHS):
        current, gm, gds, cgg, cgsol, cgdol = (measure.column(data, name) for name in gmid_vectors(device, k))
        idrain = np.abs(current)
        cgg = cgg + cgsol + cgdol
        if np.any(idrain <= 0):
            raise SimError(f"{folder}/gmid.txt: zero drain current at L = {l:g} um")
        for i in range(points):
            rows.append((device, corner, l, vgs[i], idrain[i], gm[i] / idrain[i], gds[i] / idrain[i], cgg[i]))
    return rows


GMID_HEADER = """# sg13_lv_{device} at {corner} ({process}, {temp} C), W = 1 um, |Vds| = {vds} V, source and bulk grounded
# vgs is |Vgs|, id_per_w is the drain supply current |Id| over the drawn W
# gm and gds are the PSP operating-point values (@n.xK.nsg13_lv_{device}[gm], [gds]), not finite differences
# cgg_per_w is the total gate capacitance, op values cgg + cgsol + cgdol (intrinsic plus overlap)
device,corner,l_um,vgs,id_per_w,gm_id,gds_id,cgg_per_w
"""


def write_gmid(out, device, corner, rows):
    process, temp = GMID_CORNERS[corner]
    text = GMID_HEADER.format(device=device, corner=corner, process=process, temp=temp, vds=VDS)
    text += "".join(f"{d},{c},{l:g},{v:.3f},{i:.6e},{g:.6g},{o:.6g},{cg:.6e}\n" for d, c, l, v, i, g, o, cg in rows)
    (out / f"gmid_{device}_{corner}.csv").write_text(text)


def threshold_sqrt(vgs, idw):
    # tangent of sqrt(id) at its steepest point, extrapolated to zero current
    root = np.sqrt(idw)
    gain = np.gradient(root, vgs)
    k = np.argmax(gain)
    return float(vgs[k] - root[k] / gain[k])


def threshold(vgs, gm_id):
    # vgs where gm/ID falls to half of its weak-inversion peak
    peak = np.argmax(gm_id)
    tail_v, tail_g = vgs[peak:], gm_id[peak:]
    j = np.nonzero(tail_g < gm_id[peak] / 2)[0]
    if len(j) == 0:
        raise SimError("gm/ID never falls to half its peak, no threshold")
    j = j[0]
    return float(np.interp(gm_id[peak] / 2, [tail_g[j], tail_g[j - 1]], [tail_v[j], tail_v[j - 1]]))


# stage delay

def inverter_subckt(stage, a):
    if stage == "basic":
        body = [f"xp y a vdd vdd sg13_lv_pmos w={a.basic_wp}u l={a.basic_lp}u ng=1",
                f"xn y a 0 0 sg13_lv_nmos w={a.basic_wn}u l={a.basic_ln}u ng=1"]
        return [".subckt stage a y vdd"] + body + [f"cl y 0 {a.cl}f", ".ends"]
    body = [f"xps sp vbp vdd vdd sg13_lv_pmos w={a.starve_wp}u l={a.starve_l}u ng=1",
            f"xpw y a sp vdd sg13_lv_pmos w={a.switch_wp}u l={a.switch_l}u ng=1",
            f"xnw y a sn 0 sg13_lv_nmos w={a.switch_wn}u l={a.switch_l}u ng=1",
            f"xns sn vbn 0 0 sg13_lv_nmos w={a.starve_wn}u l={a.starve_l}u ng=1"]
    return [".subckt stage a y vdd vbp vbn"] + body + [f"cl y 0 {a.cl}f", ".ends"]


def delay_deck(stage, corner, vdd, a):
    process, _, temp = CORNERS[corner]
    # leave room for a full swing of a starved stage at the lowest bias current
    width = 2e-9 + 2 * (a.cl + 5) * 1e-15 * max(VDDS) / (a.iref * 1e-6)
    stop = 2 * width + 1e-9
    bias = " vbp vbn" if stage == "starved" else ""
    half = vdd / 2
    lines = [f"* {stage} stage chain {corner} vdd {vdd}", f".lib {MODELS} mos_{process}", f".temp {temp}",
             ".option method=gear reltol=1e-4"] + inverter_subckt(stage, a) + [
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {vdd} 1n 100p 100p {width:.4g} {2 * width:.4g})",
        f"x1 in n1 vdd{bias} stage", f"x2 n1 n2 vdd{bias} stage", f"x3 n2 n3 vdd{bias} stage"]
    if stage == "starved":
        lines += [f"xdn vbn vbn 0 0 sg13_lv_nmos w={a.starve_wn}u l={a.starve_l}u ng=1",
                  f"xdp vbp vbp vdd vdd sg13_lv_pmos w={a.starve_wp}u l={a.starve_l}u ng=1",
                  f"irefn vdd vbn {a.iref}u", f"irefp vbp 0 {a.iref}u"]
    lines += [".save v(n1) v(n2)",
              f".meas tran tplh trig v(n1) val={half} fall=1 targ v(n2) val={half} rise=1",
              f".meas tran tphl trig v(n1) val={half} rise=1 targ v(n2) val={half} fall=1",
              f".meas tran high find v(n2) at={1e-9 + width:.4g}", f".meas tran low find v(n2) at={stop - 1e-10:.4g}",
              ".control", f"tran 5p {stop:.4g} 0 5p", "set wr_singlescale", "set wr_vecnames",
              "wrdata delay.txt v(n1) v(n2)", ".endc", ".end", ""]
    return "\n".join(lines)


def delay_job(out, stage, corner, vdd, a):
    folder = out / "runs" / f"delay_{stage}_{corner}_{vdd:.2f}"
    run_fresh(folder, delay_deck(stage, corner, vdd, a), "delay.txt")
    log = (folder / "deck.log").read_text()
    result = {}
    for name in ("tplh", "tphl"):
        m = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        value = float(m.group(1)) if m else float("nan")
        if not np.isfinite(value) or value <= 0:
            raise SimError(f"{stage} {corner} vdd {vdd}: measurement {name} missing or invalid, see {folder}/deck.log")
        result[name] = value * 1e12
    levels = [re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M) for name in ("high", "low")]
    if None in levels or float(levels[0].group(1)) < 0.95 * vdd or float(levels[1].group(1)) > 0.05 * vdd:
        raise SimError(f"{stage} {corner} vdd {vdd}: middle stage does not settle to the rails, see {folder}/deck.log")
    return stage, corner, vdd, result["tplh"], result["tphl"]


def slope(vdds, tds, at):
    fit = np.polyfit(vdds, tds, 2)
    return float(np.polyval(np.polyder(fit), at) / np.polyval(fit, at))


def write_delays(out, stage, rows, a):
    if stage == "basic":
        sizes = f"nmos {a.basic_wn}u/{a.basic_ln}u, pmos {a.basic_wp}u/{a.basic_lp}u"
    else:
        sizes = (f"switches nmos {a.switch_wn}u/{a.switch_l}u pmos {a.switch_wp}u/{a.switch_l}u, "
                 f"starving nmos {a.starve_wn}u/{a.starve_l}u pmos {a.starve_wp}u/{a.starve_l}u at 1:1 to their diodes, "
                 f"i_ref {a.iref} uA ideal")
    text = (f"# {stage} stage, {sizes}, c_l {a.cl} fF per stage output\n"
            "# middle stage of a chain of three, 50% to 50%, input pulse edges 100 ps\n"
            "# slope_per_v is (1/td)(d td/d vdd) at this vdd from a quadratic fit over the sweep\n"
            "stage,corner,vdd,tplh_ps,tphl_ps,td_ps,slope_per_v\n")
    for corner in CORNERS:
        sel = [r for r in rows if r[1] == corner]
        vdds = np.array([r[2] for r in sel])
        tds = np.array([(r[3] + r[4]) / 2 for r in sel])
        for r, td in zip(sel, tds):
            text += f"{stage},{corner},{r[2]:.2f},{r[3]:.2f},{r[4]:.2f},{td:.2f},{slope(vdds, tds, r[2]):.4f}\n"
    (out / f"delay_{stage}.csv").write_text(text)


def summarize(rows):
    table = []
    for stage in ("basic", "starved"):
        ref = None
        for corner, (_, vcorner, _) in CORNERS.items():
            sel = sorted((r[2], (r[3] + r[4]) / 2) for r in rows if r[0] == stage and r[1] == corner)
            vdds, tds = np.array(sel).T
            td_corner = float(np.interp(vcorner, vdds, tds))
            td_nominal = float(np.interp(1.2, vdds, tds))
            if ref is None:
                ref = td_nominal
            table.append((stage, corner, vcorner, td_corner, td_nominal, slope(vdds, tds, vcorner),
                          slope(vdds, tds, 1.2), td_corner / ref))
    return table


# plots

def plot_gmid(out, rows):
    fig, ax = plt.subplots(figsize=(6, 4.5))
    for l in LENGTHS:
        sel = np.array([(r[4], r[5]) for r in rows if r[2] == l and r[3] > 0.05])
        ax.semilogx(sel[:, 0], sel[:, 1], label=f"L = {l:g} um")
    ax.set_xlabel("ID/W (A/um)")
    ax.set_ylabel("gm/ID (1/V)")
    ax.set_title(f"sg13_lv_nmos, tt 27 C, Vds = {VDS} V")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "gmid_nmos_tt.png", dpi=110)
    plt.close(fig)


def plot_delays(out, rows):
    fig, ax = plt.subplots(figsize=(6, 4.5))
    for n, corner in enumerate(CORNERS):
        for stage, style in (("basic", "--"), ("starved", "-")):
            sel = sorted((r[2], (r[3] + r[4]) / 2) for r in rows if r[0] == stage and r[1] == corner)
            vdds, tds = np.array(sel).T
            ax.plot(vdds, tds, style, marker="o", ms=3, color=f"C{n}", label=f"{corner} {stage}")
    ax.set_xlabel("vdd (V)")
    ax.set_ylabel("td (ps)")
    ax.set_title("stage delay, basic dashed, starved solid")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "delay_vdd.png", dpi=110)
    plt.close(fig)


def report_gmid(gmid):
    print("gm/ID at tt, Vth where gm/ID falls to half its peak, Vov = 0.15 V")
    print("device  l_um  vth_v  vth_sqrt_v  gm_id  id_per_w_ua  cgg_ff_per_um2  cgg_ff_per_um2_at_1v2")
    for device in ("nmos", "pmos"):
        rows = gmid[(device, "tt")]
        for l in LENGTHS:
            sel = np.array([r[3:] for r in rows if r[2] == l])
            vgs, idw, gm_id, cgg = sel[:, 0], sel[:, 1], sel[:, 2], sel[:, 4]
            vth = threshold(vgs, gm_id)
            v = vth + 0.15
            print(f"{device:6s} {l:5g} {vth:6.3f} {threshold_sqrt(vgs, idw):11.3f} {np.interp(v, vgs, gm_id):6.2f}"
                  f" {np.interp(v, vgs, idw) * 1e6:11.3f} {np.interp(v, vgs, cgg) * 1e15 / l:15.3f}"
                  f" {cgg[-1] * 1e15 / l:21.3f}")


def main(argv=None):
    a = parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.time()
    pool = ThreadPoolExecutor(max_workers=a.jobs)
    try:
        check_kit()
        gmid_futures = {(d, c): pool.submit(gmid_job, out, d, c) for d in ("nmos", "pmos") for c in GMID_CORNERS}
        delay_futures = [pool.submit(delay_job, out, s, c, v, a) for s in ("basic", "starved") for c in CORNERS for v in VDDS]
        gmid = {key: f.result() for key, f in gmid_futures.items()}
        delays = [f.result() for f in delay_futures]
    except (SimError, measure.MeasureError) as e:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"tables: {e}")
    pool.shutdown()

    for (device, corner), rows in gmid.items():
        write_gmid(out, device, corner, rows)
    for stage in ("basic", "starved"):
        write_delays(out, stage, [r for r in delays if r[0] == stage], a)

    summary = summarize(delays)
    text = "# td_rel_tt is td at the corner vdd over td at tt 1.2 V\n"
    text += "stage,corner,vdd_corner,td_corner_ps,td_1v2_ps,slope_corner_per_v,slope_1v2_per_v,td_rel_tt\n"
    text += "".join(f"{s},{c},{v:.2f},{t:.2f},{n:.2f},{sc:.4f},{sn:.4f},{r:.4f}\n" for s, c, v, t, n, sc, sn, r in summary)
    (out / "delay_summary.csv").write_text(text)

    plot_gmid(out, gmid[("nmos", "tt")])
    plot_delays(out, delays)
    print(text, end="")
    try:
        report_gmid(gmid)
    except SimError as e:
        sys.exit(f"tables: {e}")
    print(f"tables written to {out} in {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()
