import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from pcells import generate  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "brc_core.gds"

# device sizes: model, total w, l, fingers (um)
SIZES = {
    "XEN.XNEB": ("nmos", 0.30, 0.13, 1),
    "XEN.XPEB": ("pmos", 0.45, 0.13, 1),
    "XEN.XNX1": ("nmos", 1.00, 0.13, 1),
    "XEN.XNX2": ("nmos", 0.60, 0.13, 1),
    "XEN.XNX3": ("nmos", 0.60, 0.13, 1),
    "XEN.XPX1": ("pmos", 0.22, 0.13, 1),
    "XEN.XPX2": ("pmos", 0.22, 0.13, 1),
    "XEN.XPX3": ("pmos", 0.22, 0.13, 1),
    "XEN.XND": ("nmos", 0.30, 0.13, 1),
    "XEN.XPW": ("pmos", 0.30, 8.00, 1),
    "XEN.XNDB": ("nmos", 0.30, 0.13, 1),
    "XEN.XPDB": ("pmos", 0.45, 0.13, 1),
    "XEN.XNS": ("nmos", 0.30, 0.13, 1),
    "XEN.XNH1": ("nmos", 0.30, 0.13, 1),
    "XEN.XNH2": ("nmos", 0.30, 0.13, 1),
    "XEN.XNH3": ("nmos", 0.30, 0.13, 1),
    "XEN.XPS": ("pmos", 0.45, 0.13, 1),
    "XEN.XPH1": ("pmos", 0.45, 0.13, 1),
    "XEN.XPH2": ("pmos", 0.45, 0.13, 1),
    "XEN.XPH3": ("pmos", 0.45, 0.13, 1),
    "XEN.XNQ": ("nmos", 0.50, 0.13, 1),
    "XEN.XPQ": ("pmos", 0.75, 0.13, 1),
    "XEN.XNQB": ("nmos", 0.50, 0.13, 1),
    "XEN.XPQB": ("pmos", 0.75, 0.13, 1),
    "XBIAS.XREF": ("nmos", 4.50, 2.50, 15),
    "XBIAS.XRPD": ("nmos", 0.30, 0.13, 1),
    "XBIAS.XAP": ("pmos", 0.30, 0.13, 1),
    "XBIAS.XAN": ("nmos", 0.50, 0.13, 1),
    "XBIAS.XAPP": ("pmos", 0.50, 0.18, 1),
    "XBIAS.XCM": ("pmos", 1.00, 1.00, 1),
    "XBIAS.XCW": ("pmos", 0.30, 0.13, 1),
    "XBIAS.XCG": ("nmos", 0.30, 0.95, 1),
    "XBIAS.XCS": ("nmos", 4.00, 0.13, 1),
    "XBIAS.XCAS": ("nmos", 64.0, 0.50, 8),
    "XBIAS.XU0": ("nmos", 10.8, 2.50, 36),
    "XBIAS.XU1": ("nmos", 0.30, 2.50, 1),
    "XBIAS.XU2": ("nmos", 0.60, 2.50, 2),
    "XBIAS.XU3": ("nmos", 1.20, 2.50, 4),
    "XBIAS.XU4": ("nmos", 2.40, 2.50, 8),
    "XBIAS.XW1": ("nmos", 1.00, 0.13, 1),
    "XBIAS.XW2": ("nmos", 1.00, 0.13, 1),
    "XBIAS.XW3": ("nmos", 1.00, 0.13, 1),
    "XBIAS.XW4": ("nmos", 1.00, 0.13, 1),
    "XBIAS.XPD": ("pmos", 8.00, 1.00, 8),
    "XBIAS.XTPN": ("nmos", 1.50, 0.13, 1),
    "XBIAS.XTPP": ("pmos", 0.30, 0.18, 1),
    "XBIAS.XBPD": ("pmos", 0.30, 0.13, 1),
    "XBIAS.XPM": ("pmos", 4.00, 1.00, 4),
    "XBIAS.XPMS": ("pmos", 1.00, 0.18, 1),
    "XBIAS.XND": ("nmos", 4.00, 2.00, 4),
    "XBIAS.XTNN": ("nmos", 0.30, 0.13, 1),
    "XBIAS.XTNP": ("pmos", 0.30, 0.18, 1),
    "XBIAS.XJN": ("nmos", 0.30, 0.13, 1),
    "XBIAS.XJC": ("nmos", 0.30, 0.13, 1),
    "XBIAS.XJK": ("nmos", 0.30, 0.13, 1),
    "XBIAS.XSS": ("pmos", 2.00, 1.00, 1),
    "XBIAS.XSL": ("nmos", 0.15, 10.0, 1),
    "XBIAS.XSIP": ("pmos", 0.30, 0.13, 1),
    "XBIAS.XSIN": ("nmos", 0.15, 0.13, 1),
    "XBIAS.XKP": ("nmos", 2.00, 0.13, 1),
    "XBIAS.XKC": ("nmos", 0.30, 0.13, 1),
    "XRING.XS1.XMN5": ("nmos", 0.55, 0.80, 1),
    "XRING.XS1.XMNE": ("nmos", 1.00, 0.13, 1),
    "XRING.XS1.XMP5": ("pmos", 1.00, 0.80, 1),
    "XRING.XS1.XMPE": ("pmos", 0.30, 0.13, 1),
    "XRING.XP2S": ("pmos", 1.35, 1.00, 1),
    "XRING.XP2W": ("pmos", 0.60, 0.13, 1),
    "XRING.XN2W": ("nmos", 0.30, 0.13, 1),
    "XRING.XP3S": ("pmos", 14.0, 1.00, 4),
    "XRING.XP3W": ("pmos", 1.36, 0.50, 1),
    "XRING.XN3W": ("nmos", 1.08, 0.50, 1),
    "XRING.XN3S": ("nmos", 14.0, 2.00, 4),
    "XRING.XP4W": ("pmos", 0.60, 0.13, 1),
    "XRING.XN4W": ("nmos", 0.30, 0.13, 1),
    "XRING.XN4S": ("nmos", 1.72, 2.00, 1),
    "XRING.XN4P": ("nmos", 0.30, 1.00, 1),
    "XRING.XN5": ("nmos", 0.50, 0.80, 1),
    "XRING.XP5": ("pmos", 1.25, 0.80, 1),
    "XEN.XCD": ("cmim", 6.0, 6.0, 1),
    "XBIAS.XCA": ("cmim", 7.5, 9.0, 1),
    "XBIAS.XCP": ("cmim", 20.0, 20.0, 1),
    "XBIAS.XCN": ("cmim", 10.0, 10.0, 1),
}

# nets of each device: left strip, gate, right strip; the strips of a multi-finger device alternate
# between the two, and a cap lists its top plate first
NETS = {
    "XEN.XPX3": ("vdd", "n4", "x"), "XEN.XPX2": ("x", "n1", "vdd"), "XEN.XPX1": ("vdd", "enb", "x"),
    "XEN.XNX3": ("xb", "n4", "x"), "XEN.XNX2": ("vss", "n1", "xa"), "XEN.XNX1": ("xa", "enb", "xb"),
    "XEN.XPEB": ("vdd", "en", "enb"), "XEN.XNEB": ("vss", "en", "enb"),
    "XEN.XPW": ("vdd", "en", "d"), "XEN.XPDB": ("vdd", "d", "db"),
    "XEN.XND": ("vss", "en", "d"), "XEN.XNDB": ("vss", "d", "db"),
    "XEN.XPS": ("vdd", "en", "pa"), "XEN.XPH1": ("pa", "enq", "qb"), "XEN.XPH2": ("qb", "x", "pa"),
    "XEN.XPH3": ("pa", "db", "qb"),
    "XEN.XNS": ("vss", "en", "qb"), "XEN.XNH1": ("qb", "enq", "ha"), "XEN.XNH2": ("ha", "x", "hb"),
    "XEN.XNH3": ("hb", "db", "vss"),
    "XEN.XPQ": ("vdd", "qb", "enq"), "XEN.XPQB": ("vdd", "enq", "enqb"),
    "XEN.XNQ": ("vss", "qb", "enq"), "XEN.XNQB": ("vss", "enq", "enqb"),
    "XEN.XCD": ("d", "vss"),

    "XRING.XS1.XMPE": ("vdd", "enq", "n1"), "XRING.XS1.XMP5": ("vdd", "n5", "n1"),
    "XRING.XS1.XMNE": ("vss", "enq", "nx"), "XRING.XS1.XMN5": ("nx", "n5", "n1"),
    "XRING.XP2S": ("vdd", "vbp", "p2"), "XRING.XP2W": ("p2", "n1", "n2"), "XRING.XN2W": ("vss", "n1", "n2"),
    "XRING.XP3S": ("vdd", "vbp", "p3"), "XRING.XP3W": ("p3", "n2", "n3"),
    "XRING.XN3S": ("vss", "vbn", "s3"), "XRING.XN3W": ("s3", "n2", "n3"),
    "XRING.XP4W": ("vdd", "n3", "n4"), "XRING.XN4W": ("s4", "n3", "n4"), "XRING.XN4S": ("s4", "vbn", "vss"), "XRING.XN4P": ("s4", "enqb", "vss"),
    "XRING.XP5": ("n5", "n4", "vdd"), "XRING.XN5": ("n5", "n4", "vss"),

    "XBIAS.XCM": ("vdd", "vbp", "cm"), "XBIAS.XCW": ("cm", "enqb", "vcn"), "XBIAS.XCG": ("vss", "vcn", "vcn"),
    "XBIAS.XAPP": ("ibias", "enqb", "aid"), "XBIAS.XAP": ("aid", "enq", "vdd"),
    "XBIAS.XRPD": ("vss", "enqb", "ibias"), "XBIAS.XAN": ("ibias", "enq", "aid"),
    "XBIAS.XW4": ("l4", "trim3", "ds"), "XBIAS.XW3": ("l3", "trim2", "ds"), "XBIAS.XW2": ("l2", "trim1", "ds"),
    "XBIAS.XW1": ("l1", "trim0", "ds"),
    "XBIAS.XCAS": ("ds", "vcn", "dc"),
    "XBIAS.XCS": ("dc", "enq", "dp"), "XBIAS.XTPN": ("dp", "enq", "vbp"),
    "XBIAS.XPD": ("vdd", "vbp", "dp"), "XBIAS.XTPP": ("dp", "enqb", "vbp"), "XBIAS.XBPD": ("vbp", "enq", "vss"),
    "XBIAS.XJN": ("vbp", "enqb", "vbn"), "XBIAS.XJC": ("vcn", "enqb", "vbn"), "XBIAS.XJK": ("vbn", "kick", "vbp"),
    "XBIAS.XSS": ("vdd", "vbp", "live"), "XBIAS.XSL": ("live", "enq", "vss"),
    "XBIAS.XSIP": ("vdd", "live", "kick"), "XBIAS.XSIN": ("kick", "live", "vss"),
    "XBIAS.XKP": ("vss", "kick", "vbp"), "XBIAS.XKC": ("vcn", "kick", "enq"),
    "XBIAS.XTNN": ("vbn", "enq", "dn"), "XBIAS.XND": ("dn", "vbn", "vss"),
    "XBIAS.XTNP": ("vbn", "enqb", "dn"), "XBIAS.XPMS": ("dn", "enqb", "pm"), "XBIAS.XPM": ("pm", "vbp", "vdd"),
    "XBIAS.XREF": ("vss", "ibias", "ibias"),
    "XBIAS.XCA": ("aid", "vss"), "XBIAS.XCP": ("vbp", "vdd"), "XBIAS.XCN": ("vbn", "vss"),
}

# dac unit array: the digit is the leg (XU0 to XU4) of each unit, D a dummy on vss
DAC = [
    "DD040030040DD",
    "D04000200040D",
    "D30000100003D",
    "D04000200040D",
    "DD040030040DD",
]

# stacks from the bottom up, each with its left edge and its columns of (pmos row, nmos row). The ring
# is drawn by its own rules: one gate for each column, in signal order, with the enable devices on n1
# and n4 beside the stages they load
STACKS = [
    ("enable", 0.0, [
        (["XEN.XPX1"], ["XEN.XNX1"]),
        (["XEN.XPEB"], ["XEN.XNEB"]),
        (["XEN.XPW", "XEN.XPDB"], ["XEN.XND", "XEN.XNDB"]),
        (["XEN.XPS", "XEN.XPH1", "XEN.XPH2", "XEN.XPH3"], ["XEN.XNS", "XEN.XNH1", "XEN.XNH2", "XEN.XNH3"]),
        (["XEN.XPQ", "XEN.XPQB"], ["XEN.XNQ", "XEN.XNQB"]),
    ]),
    ("ring", 6.0, [
        (["XRING.XS1.XMPE"], ["XRING.XS1.XMNE"]),
        (["XRING.XS1.XMP5"], ["XRING.XS1.XMN5"]),
        (["XEN.XPX2"], ["XEN.XNX2"]),
        (["XRING.XP2W"], ["XRING.XN2W"]),
        (["XRING.XP3W"], ["XRING.XN3W"]),
        (["XRING.XP4W"], ["XRING.XN4W"]),
        (["XEN.XPX3"], ["XEN.XNX3"]),
        (["XRING.XP5"], ["XRING.XN5"]),
    ]),
    ("bias", 0.0, [
        (["XBIAS.XCM", "XBIAS.XCW"], ["XBIAS.XCG"]),
        (["XBIAS.XSS", "XBIAS.XSIP"], ["XBIAS.XSL", "XBIAS.XSIN", "XBIAS.XKP", "XBIAS.XKC"]),
        (["XBIAS.XAPP", "XBIAS.XAP"], ["XBIAS.XRPD", "XBIAS.XAN"]),
        ([], ["XBIAS.XW4", "XBIAS.XW3", "XBIAS.XW2", "XBIAS.XW1"]),
        ([], ["XBIAS.XCAS"]),
        (["XBIAS.XPD", "XBIAS.XTPP", "XBIAS.XBPD"], ["XBIAS.XCS", "XBIAS.XTPN"]),
        (["XBIAS.XTNP", "XBIAS.XPMS", "XBIAS.XPM"], ["XBIAS.XJK", "XBIAS.XJN", "XBIAS.XJC", "XBIAS.XTNN", "XBIAS.XND"]),
    ]),
    ("reference", 0.0, [([], ["XBIAS.XREF"])]),
] + [(f"dac{row}", 0.0, [([], [f"dac{row}.{column}" for column in range(len(units))])]) for row, units in enumerate(DAC)]

RING = "ring"
RING_NODES = ["n1", "n2", "n3", "n4", "n5"]

# starving devices and the switch each one feeds, placed beyond it on the side away from the gate channel
STARVING = {"XRING.XP2S": "XRING.XP2W", "XRING.XP3S": "XRING.XP3W", "XRING.XN3S": "XRING.XN3W", "XRING.XN4P": "XRING.XN4W",
            "XRING.XN4S": "XRING.XN4W"}

# caps: stack, rail that takes the bottom plate, which side of the rail, and the terminal whose riser
# takes the top plate
CAPS = {
    "XEN.XCD": ("enable", "vss", "up", "XEN.XND.b"),
    "XBIAS.XCA": ("bias", "vss", "up", "XBIAS.XAN.b"),
    "XBIAS.XCN": ("bias", "vss", "up", "XBIAS.XTNN.a"),
    "XBIAS.XCP": ("bias", "vdd", "down", "XBIAS.XBPD.a"),
}

# nets that run between tracks on a metal4 riser, placed at this terminal (or a cap's top plate)
# unless another riser is in the way; nets not listed get one at their first terminal
RISERS = {
    "vbp": "XBIAS.XCP", "vbn": "XBIAS.XCN", "d": "XEN.XCD", "aid": "XBIAS.XCA",
    "xa": "XEN.XNX1.a", "x": "XEN.XPX1.b",
}
SHIELDS = {"vbp": "vdd", "vbn": "vss"}

PORTS = ["vdd", "vss", "en", "ibias", "trim0", "trim1", "trim2", "trim3", "n1"]

# layers
POLY, NWELL = (5, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
PIN, TEXT = 2, 25

# spacing rules of thumb, relaxed from the deck's minimum
GRID = 0.005
PITCH = 0.5          # track pitch on metal3
TRACK = 0.24         # track width
STUB = 0.22          # metal2 stub and metal4 riser width
CUT = 0.19           # via1 to via3
CLEAR = 0.8          # from a row or rail to the nearest track
DEVICE_GAP = 1.0
COLUMN_GAP = 1.5
RAIL = 0.8
WELL_RAIL = 1.2
SHIELD_STEP = 0.5    # riser to its shield risers
RISER_STEP = 0.6
LEFT = -3.0          # left edge of the rails, with the supply spines at -2 and -1

# ring, from the top of its nmos actives
RING_ARM = 0.35      # forward ring nodes and their gate contacts, metal1
RING_WRAP = 0.75     # the node that runs back to the first stage, metal2
RING_CHANNEL = 1.1   # bottom of the pmos actives
RING_GAP = 0.3       # between the actives of neighbouring columns
STARVE_GAP = 0.6     # between starving devices
BAND = 0.41          # from the outer end of a switch to the bar that joins it to its starving device


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, cut, x, y):
        self.box(cut, x, y, CUT, CUT)

    def pin(self, layer, text, x, y, width=0.3, height=0.2):
        self.box((layer[0], PIN), x, y, width, height)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


def pcell_specs():
    """{cell name: (pcell, parameters)} for every device size and for the vias."""
    specs = {
        "gate_contact": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
        "top_plate_via": ("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}),
        "gate_contact_m1": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    }
    for model, w, l, ng in set(SIZES.values()) | {unit_size()}:
        specs[cell_name(model, w, l, ng)] = (model, {"w": f"{w:g}u", "l": f"{l:g}u", **({"ng": str(ng)} if model.endswith("mos") else {})})
    return specs


def cell_name(model, w, l, ng):
    return f"{model}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def unit_size():
    model, w, l, ng = SIZES["XBIAS.XU0"]
    return model, round(w / ng, 3), l, 1


def dac_devices():
    """The unit array as devices of its own: {name: (size, nets)}."""
    devices, counts = {}, {}
    for row, units in enumerate(DAC):
        for column, leg in enumerate(units):
            nets = ("vss", "vss", "vss") if leg == "D" else ("vss", "ibias", "ds" if leg == "0" else f"l{leg}")
            devices[f"dac{row}.{column}"] = (unit_size(), nets)
            counts[leg] = counts.get(leg, 0) + 1
    for leg in range(5):
        model, w, l, ng = SIZES[f"XBIAS.XU{leg}"]
        if counts.get(str(leg), 0) != ng or not math.isclose(w / ng, unit_size()[1]):
            sys.exit(f"the unit array holds {counts.get(str(leg), 0)} units of XU{leg}, which has {ng} fingers of {w / ng:g} um")
    return devices


class Device:
    """A placed PCell with its metal1 strips and gate fingers, in the top cell's coordinates."""

    def __init__(self, name, cell, nets, x, y, row, rotation=0):
        self.name, self.nets, self.row = name, nets, row
        self.reference = gdstk.Reference(cell, (0, 0), rotation=rotation)
        (bx0, by0), _ = self.reference.bounding_box()
        # an rhigh lies on its side in an nmos row, its two contacts taken as strips
        if rotation:
            self.reference.origin = (snap(x - bx0), snap(y - by0 - 0.2))
        else:
            self.reference.origin = (snap(x), snap(y))
        self.mos = cell.name.startswith(("nmos", "pmos"))
        self.refresh()

    def refresh(self):
        self.strips = self._boxes(M1)
        self.gates = self._boxes(POLY) if self.mos else []
        (self.x0, self.y0), (self.x1, self.y1) = self.reference.bounding_box()
        boxes = self._boxes((1, 0))
        self.active = (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
                       max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)) if boxes else None

    def move(self, dx, dy):
        x, y = self.reference.origin
        self.reference.origin = (snap(x + dx), snap(y + dy))
        self.refresh()

    def gate_x(self):
        return (self.gates[0][0][0] + self.gates[-1][1][0]) / 2

    def _boxes(self, layer):
        polygons = gdstk.boolean(self.reference.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
        return sorted((polygon.bounding_box() for polygon in polygons), key=lambda box: box[0][0])

    def strip_nets(self):
        """(net, x, y0, y1) of each strip; strips alternate between the left and right nets."""
        left, _, right = self.nets
        return [((left, right)[n % 2], (x0 + x1) / 2, y0, y1) for n, ((x0, y0), (x1, y1)) in enumerate(self.strips)]


class Layout:
    def __init__(self):
        self.cells = generate(pcell_specs())
        self.top = gdstk.Cell("brc_core")
        self.canvas = Canvas(self.top)
        self.devices = {}
        self.stacks = []
        self.tracks = {}       # (stack, channel) -> [net, ...] from the bottom up
        self.track_y = {}      # (stack, channel) -> y of the first track
        self.stubs = []        # (stack, channel, net, x, y)
        self.landings = []     # (net, x, y) of each via2
        self.rails = []        # (net, y0, y1)
        self.risers = []       # (net, x, y0, y1)
        self.sizes = {name: (SIZES[name], NETS[name]) for name in NETS} | dac_devices()
        self.pitch = {}
        self.keepouts = []     # (x0, x1, y0, y1) that no riser crosses
        self.pins = {}         # net -> (layer, x, y) of ports without a track

    # placement

    def place(self):
        y = 0.0
        for name, left, columns in STACKS:
            self.pitch.update({(name, channel): PITCH for channel in "abc"})
            place = self.place_ring if name == RING else self.place_stack
            y = place(name, left, columns, y) + 1.0
        self.right = max(device.x1 for device in self.devices.values()) + 1.5

    def row_devices(self, names, x, row):
        devices = []
        for name in names:
            size, nets = self.sizes[name]
            cell = self.cells[cell_name(*size)]
            device = Device(name, cell, nets, x, 0.0, row, rotation=math.pi / 2 if size[0] == "rhigh" else 0)
            devices.append(device)
            x = device.x1 + DEVICE_GAP + (0.31 if size[0] == "pmos" else 0)
        return devices, x

    def place_stack(self, name, left, columns, base):
        pmos, nmos, x = [], [], left
        pitch = {channel: self.pitch[name, channel] for channel in "abc"}
        for p_names, n_names in columns:
            placed_p, end_p = self.row_devices(p_names, x, "p")
            placed_n, end_n = self.row_devices(n_names, x, "n")
            pmos += placed_p
            nmos += placed_n
            x = max(end_p, end_n) + COLUMN_GAP - DEVICE_GAP
        channels = self.channel_nets(nmos, pmos)

        # nmos part: vss rail, channel a, nmos row, channel b
        stack = {"name": name, "base": base}
        self.tracks[name, "a"], self.tracks[name, "b"] = channels["a"], channels["b"]
        if nmos:
            stack["vss"] = (base, base + RAIL)
            self.track_y[name, "a"] = base + RAIL + CLEAR
            row_n = self.track_y[name, "a"] + pitch["a"] * max(len(channels["a"]) - 1, 0) + CLEAR + 0.2
            for device in nmos:
                self.shift(device, row_n)
            gate_top = max(self.gate_y(device) + 0.2 for device in nmos)
        else:
            gate_top = base
        self.track_y[name, "b"] = gate_top + CLEAR
        top_b = self.track_y[name, "b"] + pitch["b"] * max(len(channels["b"]) - 1, 0)
        top = top_b + CLEAR
        if pmos:
            lowest = min(self.gate_y(device) - 0.2 - device.reference.origin[1] for device in pmos)
            row_p = top_b + CLEAR - lowest
            for device in pmos:
                self.shift(device, row_p)
            self.tracks[name, "c"] = channels["c"]
            self.track_y[name, "c"] = max(device.y1 for device in pmos) - 0.31 + CLEAR
            rail = self.track_y[name, "c"] + pitch["c"] * max(len(channels["c"]) - 1, 0) + CLEAR
            stack["vdd"] = (rail, rail + WELL_RAIL)
            stack["well"] = (row_p + lowest - 0.3, rail + WELL_RAIL + 0.4)
            top = stack["well"][1]
        for device in nmos + pmos:
            self.devices[device.name] = device
            device.stack = name
        stack["top"] = top
        self.stacks.append(stack)
        return top

    # the ring

    def new_device(self, name, row):
        size, nets = self.sizes[name]
        return Device(name, self.cells[cell_name(*size)], nets, 0.0, 0.0, row)

    def place_ring(self, name, left, columns, base):
        """Switch columns in signal order around a gate channel, each starving device beyond its switch.

        The ring nodes stay on metal1 in the channel, and the one that runs back to the first stage
        takes metal2 over it. Every other net leaves through channel a below or channel c above.
        """
        # switch columns, nmos actives topped at 0 and pmos actives based at RING_CHANNEL
        self.columns = []
        x = 0.0
        for (p_name,), (n_name,) in columns:
            pmos, nmos = self.new_device(p_name, "p"), self.new_device(n_name, "n")
            if pmos.nets[1] != nmos.nets[1]:
                sys.exit(f"{p_name} and {n_name} share a gate in the ring but not a net")
            pmos.move(-pmos.active[0], RING_CHANNEL - pmos.active[1])
            nmos.move(pmos.gate_x() - nmos.gate_x(), -nmos.active[3])
            shift = x - min(pmos.active[0], nmos.active[0])
            for device in (pmos, nmos):
                device.move(shift, 0.0)
            self.columns.append((pmos, nmos))
            x = max(pmos.active[2], nmos.active[2]) + RING_GAP
        switches = {device.name: device for column in self.columns for device in column}

        # starving devices, a shared strip over the switch's unless the device before is in the way
        self.starving_rows = {"p": [], "n": []}
        for starving_name, switch_name in sorted(STARVING.items(), key=lambda item: switches[item[1]].gate_x()):
            switch = switches[switch_name]
            starving = self.new_device(starving_name, switch.row)
            shared = (set(switch.nets[0::2]) & set(starving.nets[0::2])) - {"vdd", "vss"}
            if len(shared) != 1:
                sys.exit(f"{starving_name} and {switch_name} share no single node")
            (net,) = shared
            target = next(x for each, x, _, _ in switch.strip_nets() if each == net)
            own = [x for each, x, _, _ in starving.strip_nets() if each == net]
            dx = target - own[-1]
            row = self.starving_rows[switch.row]
            if row:
                dx = max(dx, row[-1].active[2] + STARVE_GAP - starving.active[0])
            starving.move(dx, 0.0)
            row.append(starving)
        band_n = min(nmos.active[1] for _, nmos in self.columns) - BAND
        band_p = max(pmos.active[3] for pmos, _ in self.columns) + BAND
        for starving in self.starving_rows["n"]:
            starving.move(0.0, band_n - 0.26 - starving.active[3])
        for starving in self.starving_rows["p"]:
            starving.move(0.0, band_p + 0.26 - starving.active[1])
        ring = [device for column in self.columns for device in column] + self.starving_rows["p"] + self.starving_rows["n"]

        # outer channels, then the rails, and the whole ring moved onto its base
        plan = self.ring_plan()
        channels = {}
        for channel, row in (("a", "n"), ("c", "p")):
            nets = [net for net, _ in sorted(plan[row]["tracks"].items(), key=lambda item: item[1])]
            shielded = [each for net in nets if net in SHIELDS for each in (SHIELDS[net], net, SHIELDS[net])]
            others = [net for net in nets if net not in SHIELDS]
            # a shielded line runs beside its own rail
            channels[channel] = shielded + others if channel == "a" else others + shielded
        contacts_n = min(y for _, y in plan["n"]["contacts"].values())
        contacts_p = max(y for _, y in plan["p"]["contacts"].values())
        top_a = contacts_n - 0.2 - CLEAR
        first_a = top_a - PITCH * (len(channels["a"]) - 1)
        rail_n = first_a - CLEAR - RAIL
        dy = base - rail_n
        dx = left - min(device.active[0] for device in ring)
        for device in ring:
            device.move(dx, dy)
            device.stack = name
            self.devices[device.name] = device
        first_c = contacts_p + dy + 0.2 + CLEAR
        rail_p = first_c + PITCH * (len(channels["c"]) - 1) + CLEAR
        stack = {"name": name, "base": base, "vss": (base, base + RAIL), "vdd": (rail_p, rail_p + WELL_RAIL),
                 "well": (RING_CHANNEL + dy - 0.31, rail_p + WELL_RAIL + 0.4)}
        stack["top"] = stack["well"][1]
        self.stacks.append(stack)
        self.tracks[name, "a"], self.track_y[name, "a"] = channels["a"], first_a + dy
        self.tracks[name, "c"], self.track_y[name, "c"] = channels["c"], first_c
        self.ring_y = dy
        self.keepouts.append((min(device.x0 for device in ring) - 0.5, max(device.x1 for device in ring) + 0.5,
                              top_a + dy + 0.3, first_c - 0.3))
        self.draw_ring(name, stack, self.ring_plan())
        return stack["top"]

    def ring_plan(self):
        """How each strip and gate of the ring is wired, from the devices where they stand."""
        starving_rows = self.starving_rows
        inside = {device.name for column in self.columns for device in column}
        inside |= {device.name for row in starving_rows.values() for device in row}
        outside = {net for each, (_, nets) in self.sizes.items() if each not in inside for net in nets if net}
        plan = {}
        for row, rail in (("p", "vdd"), ("n", "vss")):
            side = plan[row] = {"bars": {}, "bridges": [], "rail_m1": [], "rail_m2": [], "stubs": [],
                                "tracks": {}, "contacts": {}}
            switches = [column[0 if row == "p" else 1] for column in self.columns]
            drains = [column[0 if row == "p" else 1].strip_nets()[-1 if self.drain_side(*column) else 0]
                      for column in self.columns if self.drain_side(*column) is not None]
            groups, supply = {}, []
            for device in switches + starving_rows[row]:
                for net, x, y0, y1 in device.strip_nets():
                    if net == rail:
                        (side["rail_m1"] if device in starving_rows[row] else supply).append((device, x, y0, y1))
                    elif net in outside:
                        side["stubs"].append((device, net, x, y0, y1))
                        side["tracks"].setdefault(net, x)
                    else:
                        groups.setdefault(net, []).append((device, x, y0, y1))
            strips = [x for device in switches for _, x, _, _ in device.strip_nets()]
            for net, members in groups.items():
                if len(members) == 1:
                    if not any(each == net and abs(x - members[0][1]) < 0.01 for each, x, _, _ in drains):
                        sys.exit(f"{net} has a single strip in the ring")
                    continue
                xs = sorted(x for _, x, _, _ in members)
                if len(members) == 2 and all(device in switches for device, *_ in members) and \
                        not any(xs[0] + 0.01 < x < xs[1] - 0.01 for x in strips):
                    side["bridges"].append(members)
                else:
                    side["bars"][net] = members
            spans = sorted((min(x for _, x, _, _ in members), max(x for _, x, _, _ in members), net)
                           for net, members in side["bars"].items())
            for (_, a1, first), (b0, _, second) in zip(spans, spans[1:]):
                if b0 - a1 < 0.5:
                    sys.exit(f"the bars of {first} and {second} overlap in the ring")

            # a switch reaches its rail on metal1 unless a bar or a starving device is in the way
            for device, x, y0, y1 in supply:
                blocked = any(a0 - 0.5 < x < a1 + 0.5 for a0, a1, _ in spans) or \
                    any(other.active[0] - 0.5 < x < other.active[2] + 0.5 for other in starving_rows[row])
                side["rail_m2" if blocked else "rail_m1"].append((device, x, y0, y1))

        # gates: ring nodes in the channel, other nets down to channel a
        self.ring_gates = []
        previous = None
        for index, (pmos, nmos) in enumerate(self.columns):
            net = pmos.nets[1]
            strips = [x for device in (pmos, nmos) for _, x, _, _ in device.strip_nets()]
            if net in RING_NODES:
                source = next((number for number, column in enumerate(self.columns)
                               if self.drain_side(*column) is not None
                               and column[0].nets[self.drain_side(*column)] == net), None)
                if source is None:
                    sys.exit(f"ring node {net} has no drain line")
                forward = source < index
                half = 0.13 if forward else 0.145
                x = pmos.gate_x()
                if self.drain_side(pmos, nmos) == 2:
                    x = min(x, pmos.strip_nets()[-1][1] - 0.08 - 0.18 - half)
                self.ring_gates.append((index, net, x, "arm" if forward else "wrap"))
            else:
                if previous is not None and min(strips) - previous < 1.2:
                    sys.exit(f"no room for the gate contact of {pmos.name} and {nmos.name}")
                x = min(strips) - 0.47
                self.ring_gates.append((index, net, x, "stub"))
                plan["n"]["tracks"].setdefault(net, x)
            previous = max(strips)
        m2 = {"p": [x for _, x, _, _ in plan["p"]["rail_m2"]] + [x for _, _, x, _, _ in plan["p"]["stubs"]],
              "n": [x for _, x, _, _ in plan["n"]["rail_m2"]] + [x for _, _, x, _, _ in plan["n"]["stubs"]]
              + [x for _, _, x, kind in self.ring_gates if kind == "stub"]}

        # starving gates: a contact on the outer side, clear of every line that passes
        for row in ("p", "n"):
            side = plan[row]
            m1 = [x for _, x, _, _ in side["rail_m1"]]
            lines = sorted(m2[row])
            for a, b in zip(lines, lines[1:]):
                if b - a < 0.43:
                    sys.exit(f"metal2 lines at x={a:.3f} and {b:.3f} of the ring are too close")
            taken = []
            for starving in starving_rows[row]:
                middle = (starving.active[0] + starving.active[2]) / 2
                fingers = sorted(((box[0][0] + box[1][0]) / 2 for box in starving.gates), key=lambda x: abs(x - middle))
                candidates = fingers + [starving.active[0] - 0.6, starving.active[2] + 0.6]
                others = [other for other in starving_rows[row] if other is not starving]
                for x in candidates:
                    inner = starving.active[0] < x < starving.active[2]
                    if all(abs(x - each) >= 0.47 for each in m2[row] + taken) and \
                            all(abs(x - each) >= 0.41 for each in m1) and \
                            (inner or all(x < other.active[0] - 0.6 or x > other.active[2] + 0.6 for other in others)):
                        break
                else:
                    sys.exit(f"no room for the gate contact of {starving.name}")
                taken.append(x)
                edge = min(box[0][1] for box in starving.gates) if row == "n" else max(box[1][1] for box in starving.gates)
                y = edge - 0.3 if row == "n" else edge + 0.3
                side["contacts"][starving.name] = (x, y)
                side["tracks"].setdefault(starving.nets[1], x)
        return plan

    @staticmethod
    def drain_side(pmos, nmos):
        """2 for a column whose right strips carry one ring node across the channel, 0 for the left ones."""
        return next((side for side in (2, 0) if pmos.nets[side] == nmos.nets[side] in RING_NODES), None)

    def draw_ring(self, name, stack, plan):
        draw = self.canvas
        arm, wrap, channel = self.ring_y + RING_ARM, self.ring_y + RING_WRAP, self.ring_y + RING_CHANNEL

        # gates of the columns, necked through the channel
        contacts = {}
        for index, net, x, kind in self.ring_gates:
            pmos, nmos = self.columns[index]
            gate_x = pmos.gate_x()
            width = min(pmos.gates[0][1][0] - pmos.gates[0][0][0], 0.2)
            low = max(box[1][1] for box in nmos.gates)
            high = min(box[0][1] for box in pmos.gates)
            full = pmos.gates[0][1][0] - pmos.gates[0][0][0]
            y = wrap if kind == "wrap" else arm
            draw.rect(POLY, gate_x - width / 2, low - 0.01, gate_x + width / 2, high + 0.01)
            # the gate keeps its length up to the contact, since a neck beside the pad leaves a notch
            if kind == "wrap":
                draw.rect(POLY, gate_x - full / 2, y - 0.15, gate_x + full / 2, high + 0.01)
            else:
                draw.rect(POLY, gate_x - full / 2, low - 0.01, gate_x + full / 2, y + 0.15)
            if kind == "stub":
                draw.rect(POLY, x - 0.15, y - 0.15, gate_x + width / 2, y + 0.15)
            cell = "gate_contact_m1" if kind == "arm" else "gate_contact"
            self.top.add(gdstk.Reference(self.cells[cell], (snap(x), snap(y))))
            if kind != "arm":
                draw.box(M1, x, y, 0.38, 0.26)
            if kind == "stub":
                track = self.line_y(name, "a", net)
                draw.rect(M2, x - STUB / 2, track - 0.145, x + STUB / 2, y + 0.1)
                self.land(name, "a", net, x, track)
            contacts.setdefault(net, []).append((index, x, kind))

        # drain lines, the forward arms on metal1 and the way back on metal2
        for index, (pmos, nmos) in enumerate(self.columns):
            side = self.drain_side(pmos, nmos)
            if side is None:
                continue
            net = pmos.nets[side]
            _, x_p, p_bottom, _ = pmos.strip_nets()[-1 if side else 0]
            _, x_n, _, n_top = nmos.strip_nets()[-1 if side else 0]
            ahead = [x for each, x, kind in contacts.get(net, []) if kind == "arm" and each > index]
            back = [x for each, x, kind in contacts.get(net, []) if kind == "wrap" and each < index]
            if side == 0:
                # a left drain crosses its own gate's arm, so it goes over on metal2 and takes only the way back
                if ahead or x_n != x_p:
                    sys.exit(f"{net} leaves {pmos.name} on its left strips and cannot run forward")
                for y in (n_top - 0.155, p_bottom + 0.155):
                    draw.box(M1, x_n, y, 0.26, 0.3)
                    draw.via(V1, x_n, y)
                draw.rect(M2, x_n - STUB / 2, n_top - 0.3, x_n + STUB / 2, p_bottom + 0.3)
                if back:
                    draw.rect(M2, min(back) - 0.145, wrap - 0.1, x_n, wrap + 0.1)
            else:
                draw.rect(M1, x_n - 0.08, n_top - 0.1, x_n + 0.08, arm + 0.08)
                draw.rect(M1, x_p - 0.08, arm - 0.08, x_p + 0.08, p_bottom + 0.1)
                draw.rect(M1, min(x_n, x_p) - 0.08, arm - 0.08, max(x_n, x_p) + 0.08, arm + 0.08)
                if ahead:
                    draw.rect(M1, min(x_n, x_p) - 0.08, arm - 0.08, max(ahead) + 0.13, arm + 0.08)
                if back:
                    draw.box(M1, x_p, wrap, 0.26, 0.3)
                    draw.via(V1, x_p, wrap)
                    draw.rect(M2, min(back) - 0.145, wrap - 0.1, x_p + 0.145, wrap + 0.1)
            if net in PORTS:
                self.pins[net] = (M1, x_p, (arm + channel) / 2)

        # one pSD over each pmos row and its band, so that no slot is left between the devices' own
        pmos_row = [device for device, _ in self.columns]
        draw.rect((14, 0), min(device.active[0] for device in pmos_row) - 0.18, channel - 0.3,
                  max(device.active[2] for device in pmos_row) + 0.18, max(device.active[3] for device in pmos_row) + 0.3)
        starving = self.starving_rows["p"]
        if starving:
            draw.rect((14, 0), min(device.active[0] for device in starving) - 0.18,
                      max(device.active[3] for device in pmos_row),
                      max(device.active[2] for device in starving) + 0.18,
                      max(device.active[3] for device in starving) + 0.3)

        # bands: bars to the starving devices, and bridges between neighbouring strips
        for row in ("p", "n"):
            side = plan[row]
            bar = max(pmos.active[3] for pmos, _ in self.columns) + BAND if row == "p" else \
                min(nmos.active[1] for _, nmos in self.columns) - BAND
            for net, members in side["bars"].items():
                xs = [x for _, x, _, _ in members]
                draw.rect(M1, min(xs) - 0.08, bar - 0.08, max(xs) + 0.08, bar + 0.08)
                for device, x, y0, y1 in members:
                    if row == "p":
                        ends = (y0 + 0.1, bar) if device in self.starving_rows[row] else (y1 - 0.1, bar)
                    else:
                        ends = (y1 - 0.1, bar) if device in self.starving_rows[row] else (y0 + 0.1, bar)
                    draw.rect(M1, x - 0.08, min(ends), x + 0.08, max(ends))
            for members in side["bridges"]:
                (_, xa, a0, a1), (_, xb, b0, b1) = members
                low, high = max(a0, b0), min(a1, b1)
                if high - low < 0.16:
                    sys.exit(f"the strips at x={xa:.3f} and {xb:.3f} do not face each other")
                middle = (low + high) / 2
                draw.rect(M1, min(xa, xb), middle - 0.08, max(xa, xb), middle + 0.08)

            # rails
            rail = stack["vdd"] if row == "p" else stack["vss"]
            for device, x, y0, y1 in side["rail_m1"]:
                if row == "p":
                    draw.rect(M1, x - 0.08, y1 - 0.1, x + 0.08, rail[0] + 0.2)
                else:
                    draw.rect(M1, x - 0.08, rail[1] - 0.2, x + 0.08, y0 + 0.1)
            middle = sum(rail) / 2
            for device, x, y0, y1 in side["rail_m2"]:
                via_y = y1 - 0.155 if row == "p" else y0 + 0.155
                if row == "p":
                    draw.rect(M1, x - 0.105, via_y - 0.155, x + 0.105, via_y + 0.305)
                else:
                    draw.rect(M1, x - 0.105, via_y - 0.305, x + 0.105, via_y + 0.155)
                draw.via(V1, x, via_y)
                draw.rect(M2, x - STUB / 2, min(via_y, middle) - 0.145, x + STUB / 2, max(via_y, middle) + 0.145)
                draw.via(V1, x, middle)

            # nets that leave the ring
            channel_name = "c" if row == "p" else "a"
            for device, net, x, y0, y1 in side["stubs"]:
                self.stub(draw, name, channel_name, net, x, y1 - 0.155 if row == "p" else y0 + 0.155)
            for starving in self.starving_rows[row]:
                x, y = side["contacts"][starving.name]
                gates = starving.gates
                if row == "n":
                    edge = min(box[0][1] for box in gates)
                    draw.rect(POLY, min(gates[0][0][0], x - 0.15), y - 0.15, max(gates[-1][1][0], x + 0.15), edge + 0.01)
                else:
                    edge = max(box[1][1] for box in gates)
                    draw.rect(POLY, min(gates[0][0][0], x - 0.15), edge - 0.01, max(gates[-1][1][0], x + 0.15), y + 0.15)
                self.top.add(gdstk.Reference(self.cells["gate_contact"], (snap(x), snap(y))))
                draw.box(M1, x, y, 0.29, 0.34)
                net = starving.nets[1]
                track = self.line_y(name, channel_name, net)
                draw.rect(M2, x - STUB / 2, min(y, track) - 0.145, x + STUB / 2, max(y, track) + 0.145)
                self.land(name, channel_name, net, x, track)

    def shift(self, device, y):
        device.reference.origin = (device.reference.origin[0], snap(device.reference.origin[1] + y))
        device.strips = [((x0, y0 + y), (x1, y1 + y)) for (x0, y0), (x1, y1) in device.strips]
        device.gates = [((x0, y0 + y), (x1, y1 + y)) for (x0, y0), (x1, y1) in device.gates]
        device.y0, device.y1 = device.y0 + y, device.y1 + y

    def gate_y(self, device):
        """Centre of the gate contact: above an nmos, below a pmos."""
        if not device.gates:
            return device.y1
        if device.row == "n":
            return max(box[1][1] for box in device.gates) + 0.3
        return min(box[0][1] for box in device.gates) - 0.3

    def channel_nets(self, nmos, pmos):
        """Track order in each channel: by first use from the left, gates used by nmos only lowest,
        ring nodes next to their rows."""
        found = {"a": {}, "b": {}, "c": {}}
        for device in nmos + pmos:
            strip_channel = "a" if device.row == "n" else "c"
            rail = "vss" if device.row == "n" else "vdd"
            for net, x, _, _ in device.strip_nets():
                if net != rail:
                    found[strip_channel].setdefault(net, x)
            if device.gates:
                side = found["b"].setdefault(device.nets[1], [device.gates[0][0][0], set()])
                side[1].add(device.row)
        channels = {"a": sorted(found["a"], key=lambda net: (net in RING_NODES, found["a"][net])),
                    "c": sorted(found["c"], key=lambda net: (net not in RING_NODES, found["c"][net]))}
        order = {frozenset("n"): 0, frozenset("np"): 1, frozenset("p"): 2}
        channels["b"] = sorted(found["b"], key=lambda net: (order[frozenset(found["b"][net][1])], found["b"][net][0]))
        for key, nets in channels.items():
            for net, shield in SHIELDS.items():
                if net in nets:
                    at = nets.index(net)
                    nets[at:at + 1] = [shield, net, shield]
        return channels

    # wiring

    def line_y(self, stack, channel, net):
        nets = self.tracks.get((stack, channel), [])
        if net not in nets:
            sys.exit(f"{net} has no track in channel {channel} of {stack}")
        return self.track_y[stack, channel] + self.pitch[stack, channel] * nets.index(net)

    def wire_devices(self):
        draw = self.canvas
        for device in self.devices.values():
            if device.stack == RING:
                continue
            stack = next(each for each in self.stacks if each["name"] == device.stack)
            for net, x, y0, y1 in device.strip_nets():
                if device.row == "n" and net == "vss":
                    draw.rect(M1, x - 0.08, stack["vss"][1] - 0.2, x + 0.08, y0 + 0.1)
                    continue
                if device.row == "p" and net == "vdd":
                    draw.rect(M1, x - 0.08, y1 - 0.1, x + 0.08, stack["vdd"][0] + 0.2)
                    continue
                channel = "a" if device.row == "n" else "c"
                via_y = y0 + 0.155 if device.row == "n" else y1 - 0.155
                self.stub(draw, stack["name"], channel, net, x, via_y)
            if device.gates:
                self.gate(draw, stack["name"], device)

    def stub(self, draw, stack, channel, net, x, via_y):
        track = self.line_y(stack, channel, net)
        # the pad reaches past the strip towards the track, since a narrow device's strip and pad
        # alone are under the metal1 minimum area
        if track < via_y:
            draw.rect(M1, x - 0.105, via_y - 0.305, x + 0.105, via_y + 0.155)
        else:
            draw.rect(M1, x - 0.105, via_y - 0.155, x + 0.105, via_y + 0.305)
        draw.via(V1, x, via_y)
        draw.rect(M2, x - STUB / 2, min(via_y, track) - 0.145, x + STUB / 2, max(via_y, track) + 0.145)
        self.land(stack, channel, net, x, track)

    def gate(self, draw, stack, device):
        gates = device.gates
        y = self.gate_y(device)
        x0, x1 = gates[0][0][0], gates[-1][1][0]
        if device.row == "n":
            edge = max(box[1][1] for box in gates)
            draw.rect(POLY, x0, edge - 0.01, x1, y + 0.15)
            for (gx0, _), (gx1, gy1) in gates:
                draw.rect(POLY, gx0, gy1 - 0.01, gx1, edge)
        else:
            edge = min(box[0][1] for box in gates)
            draw.rect(POLY, x0, y - 0.15, x1, edge + 0.01)
            for (gx0, gy0), (gx1, _) in gates:
                draw.rect(POLY, gx0, edge, gx1, gy0 + 0.01)
        middle = gates[len(gates) // 2]
        x = (middle[0][0] + middle[1][0]) / 2
        self.top.add(gdstk.Reference(self.cells["gate_contact"], (snap(x), snap(y))))
        draw.box(M1, x, y, 0.29, 0.34)
        net = device.nets[1]
        track = self.line_y(stack, "b", net)
        if track > y:
            draw.rect(M2, x - STUB / 2, y - 0.1, x + STUB / 2, track + 0.145)
        else:
            draw.rect(M2, x - STUB / 2, track - 0.145, x + STUB / 2, y + 0.1)
        self.land(stack, "b", net, x, track)

    def land(self, stack, channel, net, x, track):
        """Via2 onto the track, or a metal2 bridge to a via of the same net that is too close for another."""
        near = [other for each, other, y in self.landings if each == net and y == track and abs(other - x) < 0.45]
        if near:
            self.canvas.rect(M2, min(x, near[0]) - STUB / 2, track - 0.145, max(x, near[0]) + STUB / 2, track + 0.145)
        else:
            self.canvas.via(V2, x, track)
            self.landings.append((net, x, track))
        self.stubs.append((stack, channel, net, x, track))

    def draw_rails(self):
        draw = self.canvas
        for stack in self.stacks:
            if "vss" in stack:
                y0, y1 = stack["vss"]
                draw.rect(M1, LEFT, y0, self.right, y1)
                self.top.add(gdstk.Reference(self.tap("ptap1", self.right - LEFT - 0.4, 0.6), (LEFT + 0.2, y0 + 0.1)))
                self.rails.append(("vss", y0, y1))
            if "vdd" in stack:
                y0, y1 = stack["vdd"]
                draw.rect(M1, LEFT, y0, self.right, y1)
                self.top.add(gdstk.Reference(self.tap("ntap1", self.right - LEFT - 0.4, 1.0), (LEFT + 0.2, y0 + 0.1)))
                draw.rect(NWELL, LEFT - 0.5, stack["well"][0], self.right + 0.5, stack["well"][1])
                self.rails.append(("vdd", y0, y1))

    def tap(self, kind, length, width):
        name = f"{kind}_{length:.3f}"
        if name not in self.cells:
            self.cells.update(generate({name: (kind, {"w": f"{snap(length):.3f}u", "l": f"{width:g}u"})}))
        return self.cells[name]

    # caps and risers

    def draw_caps(self):
        self.cap_pads = {}
        for name, (stack_name, rail, side, anchor) in CAPS.items():
            stack = next(each for each in self.stacks if each["name"] == stack_name)
            _, w, l, _ = SIZES[name]
            x = snap(self.terminal_x(anchor) - w - 1.25)
            rail_y = sum(stack[rail]) / 2
            y = rail_y + 0.3 if side == "up" else rail_y - 0.3 - l
            self.top.add(gdstk.Reference(self.cells[cell_name(*SIZES[name])], (snap(x), snap(y))))
            corner_y = rail_y
            corner_x = x - 0.3
            self.via_stack(corner_x, corner_y, upto=M5)
            self.risers.append((rail, corner_x, corner_y - 0.2, corner_y + 0.2))
            pad_x, pad_y = x + w + 1.25, y + l / 2
            self.top.add(gdstk.Reference(self.cells["top_plate_via"], (snap(pad_x), snap(pad_y))))
            self.canvas.rect(TM1, min(x + w / 2, x - 0.055), pad_y - 0.82, pad_x, pad_y + 0.82)
            self.cap_pads[name] = (NETS[name][0], pad_x, pad_y)

    def via_stack(self, x, y, upto=M4):
        draw = self.canvas
        draw.via(V1, x, y)
        draw.box(M2, x, y, 0.4, 0.4)
        draw.via(V2, x, y)
        draw.box(M3, x, y, 0.4, 0.4)
        draw.via(V3, x, y)
        if upto == M5:
            draw.box(M4, x, y, 0.4, 0.4)
            draw.via(V4, x, y)

    def terminal_x(self, anchor):
        if anchor in CAPS:
            return self.cap_pads[anchor][1]
        name, terminal = anchor.rsplit(".", 1)
        device = self.devices[name]
        if terminal == "g":
            middle = device.gates[len(device.gates) // 2]
            return (middle[0][0] + middle[1][0]) / 2
        net = device.nets[0 if terminal == "a" else 2]
        return next(x for each, x, _, _ in device.strip_nets() if each == net)

    def free_x(self, x, y0, y1, width=0.0):
        """The nearest x to the one wanted, in steps either way, that no other riser or keepout comes near."""
        for step in range(200):
            for candidate in (x + step * RISER_STEP, x - step * RISER_STEP):
                if all(abs(candidate - rx) >= width + 0.5 or ry1 + 0.3 < y0 or ry0 - 0.3 > y1
                       for _, rx, ry0, ry1 in self.risers) and \
                        all(candidate + width + 0.5 < kx0 or candidate - width - 0.5 > kx1 or ky1 < y0 or ky0 > y1
                            for kx0, kx1, ky0, ky1 in self.keepouts):
                    return candidate
        sys.exit(f"no room for a riser near x={x:.2f}")

    def plan_risers(self):
        lines = {}
        for stack, channel, net, x, y in self.stubs:
            lines.setdefault(net, set()).add((stack, channel, y))
        for name, (net, x, y) in self.cap_pads.items():
            lines.setdefault(net, set()).add(("cap", name, y))
        self.track_risers = []
        top = max(y1 for _, _, y1 in self.rails)
        self.risers.append(("vss", LEFT + 1.0, 0.0, top))
        self.risers.append(("vdd", LEFT + 2.0, 0.0, top))
        order = sorted(lines, key=lambda net: (net not in SHIELDS, net not in RISERS, net))
        for net in order:
            if net in ("vdd", "vss") or len(lines[net]) < 2:
                continue
            ys = [y for _, _, y in lines[net]]
            y0, y1 = min(ys) - 0.3, max(ys) + 0.3
            if net in RISERS:
                wanted = self.terminal_x(RISERS[net])
            else:
                wanted = min((x for _, _, each, x, _ in self.stubs if each == net))
            shield = SHIELDS.get(net)
            x = self.free_x(wanted, y0, y1, SHIELD_STEP if shield else 0.0)
            if RISERS.get(net) in CAPS and x != wanted:
                sys.exit(f"the riser of {net} cannot reach the top plate of {RISERS[net]}: move the cap")
            self.risers.append((net, x, y0, y1))
            self.track_risers.append((net, x, y0, y1))
            if shield:
                for side in (-SHIELD_STEP, SHIELD_STEP):
                    self.risers.append((shield, x + side, *self.to_rail(shield, y0 - 0.9, y1 + 0.9)))

        # supply tracks with a stub reach their own rail on a riser of their own
        for stack, channel, net, x, y in self.stubs:
            if net in ("vdd", "vss") and not any(each == net and abs(rx - x) < 3 and ry0 <= y <= ry1 for each, rx, ry0, ry1 in self.risers):
                y0, y1 = self.to_rail(net, y, y, stack)
                riser = (net, self.free_x(x, y0, y1), y0, y1)
                self.risers.append(riser)
                self.track_risers.append(riser)

    def to_rail(self, net, y0, y1, stack=None):
        rails = [(ry0, ry1) for each, ry0, ry1 in self.rails if each == net]
        own = next((each for each in self.stacks if each["name"] == stack), {})
        if net in own:
            rails = [own[net]]
        if any(y0 <= (ry0 + ry1) / 2 <= y1 for ry0, ry1 in rails):
            return y0, y1
        ry0, ry1 = min(rails, key=lambda rail: min(abs(rail[0] - y0), abs(rail[1] - y1)))
        middle = (ry0 + ry1) / 2
        return min(y0, middle - 0.3), max(y1, middle + 0.3)

    def draw_tracks(self):
        draw = self.canvas
        extents = {}
        for stack, channel, net, x, y in self.stubs:
            extents.setdefault((stack, channel, net, y), []).append(x)
        for net, x, y0, y1 in self.track_risers:
            for key in list(extents):
                if key[2] == net and y0 <= key[3] <= y1:
                    extents[key].append(x)
        # shield tracks run alongside their net and a little past it
        for (stack, channel), nets in self.tracks.items():
            for index, net in enumerate(nets):
                if net in SHIELDS:
                    y = self.line_y(stack, channel, net)
                    xs = extents[stack, channel, net, y]
                    for side in (-1, 1):
                        shield_y = y + side * self.pitch[stack, channel]
                        extents.setdefault((stack, channel, SHIELDS[net], shield_y), []).extend([min(xs) - 0.6, max(xs) + 0.6])
        self.extents = {}
        for (stack, channel, net, y), xs in extents.items():
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            draw.rect(M3, x0, y - TRACK / 2, x1, y + TRACK / 2)
            self.extents.setdefault(net, []).append((x0, x1, y))

    def draw_risers(self):
        draw = self.canvas
        for net, x, y0, y1 in self.risers:
            stops = [y for x0, x1, y in self.extents.get(net, []) if x0 + 0.1 <= x <= x1 - 0.1 and y0 <= y <= y1]
            for y in stops:
                draw.via(V3, x, y)
            stops += [y for each, pad_x, y in self.cap_pads.values() if each == net and abs(pad_x - x) < 0.01]
            if net in ("vdd", "vss"):
                for each, ry0, ry1 in self.rails:
                    middle = (ry0 + ry1) / 2
                    if each == net and y0 <= middle <= y1:
                        self.via_stack(x, middle)
                        stops.append(middle)
            if stops:
                draw.rect(M4, x - STUB / 2, min(stops) - 0.145, x + STUB / 2, max(stops) + 0.145)

    def draw_pins(self):
        draw = self.canvas
        # internal nets stay unlabelled: klayout-pex makes a port of every named net in the top cell
        for net in PORTS:
            if net in self.pins:
                layer, x, y = self.pins[net]
                draw.pin(layer, net, x, y, 0.16, 0.2)
                continue
            if net in ("vdd", "vss"):
                y0, y1 = next((ry0, ry1) for each, ry0, ry1 in self.rails if each == net)
                draw.pin(M1, net, LEFT + 0.5, (y0 + y1) / 2)
                continue
            x0, x1, y = min(self.extents[net], key=lambda extent: (extent[2], extent[0]))
            draw.pin(M3, net, (x0 + x1) / 2, y)

    def build(self):
        self.place()
        for device in self.devices.values():
            self.top.add(device.reference)
        self.wire_devices()
        self.draw_rails()
        self.draw_caps()
        self.plan_risers()
        self.draw_tracks()
        self.draw_risers()
        self.draw_pins()
        library = gdstk.Library("brc_core", unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        OUTPUT.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(OUTPUT)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{OUTPUT}: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {len(self.devices)} devices")


if __name__ == "__main__":
    Layout().build()
