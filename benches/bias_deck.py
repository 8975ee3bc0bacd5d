"""Types out benches/bias.sp: one bias cell with its own hub source, ties and replicas for each supply and end code."""
from pathlib import Path

SUPPLIES = (1.08, 1.20, 1.32)
CODES = (0, 15)
PROBES = ("v(ibias{t})", "i(vib{t})", "@n.xb{t}.xcs.nsg13_lv_nmos[ids]", "i(vsp{t})", "i(vsn{t})",
          "@n.xib{t}.xm4.nsg13_lv_pmos[vsat]", "@n.xb{t}.xcas.nsg13_lv_nmos[vsat]",
          *(f"@n.xb{{t}}.xu{leg}.nsg13_lv_nmos[vsat]" for leg in range(5)))

# operating point start of each copy: node, rail the level is taken from, volts at code 0 and at code 15
# without it every corner needs gmin or source stepping, and ss_cold falls back to a transient operating point.
# The levels are the middle of the five corners. vcn and cm start higher, at or above their slow-corner
# levels, because from the middle ones ss_cold falls back again
START = (
    ("ibias{t}", "vss", 0.40, 0.40), ("xb{t}.aid", "vss", 0.40, 0.40),
    ("vbp{t}", "vdd", 0.59, 0.64), ("xb{t}.dp", "vdd", 0.59, 0.64), ("xb{t}.dc", "vdd", 0.63, 0.68),
    ("xb{t}.cm", "vss", 0.75, 0.79), ("xb{t}.vcn", "vss", 0.58, 0.63), ("xb{t}.ds", "vss", 0.24, 0.27),
    *((f"xb{{t}}.l{leg}", "vss", 0.0, 0.27) for leg in range(1, 5)),
    ("xb{t}.pm", "vss", 0.71, 0.75), ("vbn{t}", "vss", 0.41, 0.45), ("xb{t}.dn", "vss", 0.41, 0.45),
    ("xb{t}.bn", "vss", 0.40, 0.45),
    ("xib{t}.g", "vdd", 0.62, 0.62), ("xib{t}.vcas", "vdd", 0.75, 0.75),
    ("xib{t}.x1", "vdd", 0.14, 0.14), ("xib{t}.x2", "vdd", 0.14, 0.14),
)

HEADER = """* bias: ibias pin voltage and dac current over the supply, on the schematic bias cell
* typed out by benches/bias_deck.py, which is edited in its place
* this runs the schematic of cells/brc_bias.sp at every corner, also where the core is extracted, because the
* extracted core holds the bias flat and has no cell to instantiate alone
* one cell, hub source and pair of tie cells for each supply and end code; replica starving units on vbp and vbn
.include ../cells/brc_bias.sp
.include surround.inc
"""


def copy(supply, code):
    tag = f"{round(supply * 100)}_{code}"
    trims = " ".join(f"hi{tag}" if (code >> bit) & 1 else f"lo{tag}" for bit in range(4))
    levels = []
    for node, rail, *volts in START:
        level = volts[code != 0]
        levels.append(f"v({node.format(t=tag)})={supply - level if rail == 'vdd' else level:.2f}")
    return f"""
* {supply:.2f} V, code {code}
vdd{tag} vdd{tag} 0 {supply:.2f}
von{tag} on{tag} 0 1
xib{tag} vdd{tag} ibx{tag} on{tag} bench_ibias
vib{tag} ibx{tag} ibias{tag} 0
xhi{tag} hi{tag} vdd{tag} 0 sg13g2_tiehi
xlo{tag} lo{tag} vdd{tag} 0 sg13g2_tielo
xb{tag} vdd{tag} 0 ibias{tag} hi{tag} lo{tag} {trims} vbp{tag} vbn{tag} brc_bias
xsp{tag} dsp{tag} vbp{tag} vdd{tag} vdd{tag} sg13_lv_pmos w=1u l=1u ng=1
vsp{tag} dsp{tag} 0 {supply / 2:.2f}
xsn{tag} dsn{tag} vbn{tag} 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsn{tag} dsn{tag} 0 {supply / 2:.2f}
.nodeset {" ".join(levels)}
"""


def deck():
    tags = [f"{round(supply * 100)}_{code}" for supply in SUPPLIES for code in CODES]
    probes = [" ".join(probe.format(t=tag) for probe in PROBES) for tag in tags]
    control = ["", "* the post reads the last row of a short transient from the operating point",
               ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               *(f"save {line}" for line in probes), "tran 1n 4n", f"wrdata bias.txt {' '.join(probes)}",
               ".endc", ".end"]
    return HEADER + "".join(copy(supply, code) for supply in SUPPLIES for code in CODES) + "\n".join(control) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("bias.sp").write_text(deck())
