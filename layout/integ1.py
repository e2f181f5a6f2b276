# Integrator 1 layout

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Sizes from netlist/integ1.sp (um): kind, w, l, ng, m, then drain, gate, source.
# Bodies are VSSA for n and VDDA for p. Subcircuit nets carry their own names.
MOS = {
    "ota.xmpd": ("p", 16, 2, 1, 4, "IB1 IB1 VDDA"),
    "ota.xmpn": ("p", 16, 2, 1, 1, "VBN IB1 VDDA"),
    "ota.xmnd": ("n", 9.6, 4, 1, 1, "VBN VBN VSSA"),
    "ota.xmpc": ("p", 16, 2, 1, 1, "nbc IB1 VDDA"),
    "ota.xmnct": ("n", 5, 1, 1, 1, "nbc nbc nbs"),
    "ota.xmncb": ("n", 1.5, 3, 1, 1, "nbs nbc VSSA"),
    "ota.xmnp": ("n", 9.6, 4, 1, 1, "pbc VBN VSSA"),
    "ota.xmpct": ("p", 4.4, 0.5, 1, 1, "pbc pbc pbs"),
    "ota.xmpcb": ("p", 1.5, 1.1, 1, 1, "pbs pbc VDDA"),
    "ota.xmt": ("p", 16, 2, 1, 22, "tail IB1 VDDA"),
    "ota.xmip": ("p", 128, 1, 16, 1, "foldn SUMN tail"),
    "ota.xmin": ("p", 128, 1, 16, 1, "foldp SUMP tail"),
    "ota.xmsp": ("n", 9.6, 4, 1, 22, "foldp CMFB VSSA"),
    "ota.xmsn": ("n", 9.6, 4, 1, 22, "foldn CMFB VSSA"),
    "ota.xmcp": ("n", 54, 1, 4, 1, "OUTP nbc foldp"),
    "ota.xmcn": ("n", 54, 1, 4, 1, "OUTN nbc foldn"),
    "ota.xmlcp": ("p", 48, 0.5, 4, 1, "OUTP pbc loadp"),
    "ota.xmlcn": ("p", 48, 0.5, 4, 1, "OUTN pbc loadn"),
    "ota.xmlp": ("p", 16, 2, 1, 11, "loadp IB1 VDDA"),
    "ota.xmln": ("p", 16, 2, 1, 11, "loadn IB1 VDDA"),
    "cmfb.xrtp.n": ("n", 1, 0.45, 1, 1, "rtp PH2 VCMO"),
    "cmfb.xrtp.p": ("p", 2, 0.4, 1, 1, "rtp PH2B VCMO"),
    "cmfb.xrtn.n": ("n", 1, 0.45, 1, 1, "rtn PH2 VCMO"),
    "cmfb.xrtn.p": ("p", 2, 0.4, 1, 1, "rtn PH2B VCMO"),
    "cmfb.xstp.n": ("n", 1, 0.45, 1, 1, "rtp PH1 OUTP"),
    "cmfb.xstp.p": ("p", 2, 0.4, 1, 1, "rtp PH1B OUTP"),
    "cmfb.xstn.n": ("n", 1, 0.45, 1, 1, "rtn PH1 OUTN"),
    "cmfb.xstn.p": ("p", 2, 0.4, 1, 1, "rtn PH1B OUTN"),
    "cmfb.xrbp": ("n", 1, 0.45, 1, 1, "rbp PH2 VBN"),
    "cmfb.xrbn": ("n", 1, 0.45, 1, 1, "rbn PH2 VBN"),
    "cmfb.xsbp": ("n", 1, 0.45, 1, 1, "rbp PH1 CMFB"),
    "cmfb.xsbn": ("n", 1, 0.45, 1, 1, "rbn PH1 CMFB"),
    "net.xmdrp": ("n", 8, 0.45, 1, 1, "dacp Y VREF"),
    "net.xmdgp": ("n", 8, 0.45, 1, 1, "dacp YB VSSA"),
    "net.xmdrn": ("n", 8, 0.45, 1, 1, "dacn YB VREF"),
    "net.xmdgn": ("n", 8, 0.45, 1, 1, "dacn Y VSSA"),
    "net.xmarp": ("n", 4, 0.45, 1, 1, "stap STA VREF"),
    "net.xmagp": ("n", 4, 0.45, 1, 1, "stap stab VSSA"),
    "net.xmarn": ("n", 4, 0.45, 1, 1, "stan stab VREF"),
    "net.xmagn": ("n", 4, 0.45, 1, 1, "stan STA VSSA"),
    "net.xmbrp": ("n", 4, 0.45, 1, 1, "stbp STB VREF"),
    "net.xmbgp": ("n", 4, 0.45, 1, 1, "stbp stbb VSSA"),
    "net.xmbrn": ("n", 4, 0.45, 1, 1, "stbn stbb VREF"),
    "net.xmbgn": ("n", 4, 0.45, 1, 1, "stbn STB VSSA"),
    "net.xmiap": ("n", 4, 0.45, 1, 1, "lpa gin INP"),
    "net.xmibp": ("n", 4, 0.45, 1, 1, "lpb gin INP"),
    "net.xmtap": ("n", 4, 0.45, 1, 1, "lpa pht stap"),
    "net.xmtbp": ("n", 4, 0.45, 1, 1, "lpb pht stbp"),
    "net.xmdap": ("n", 4, 0.45, 1, 1, "lpa PH2 dacp"),
    "net.xmdbp": ("n", 4, 0.45, 1, 1, "lpb PH2 dacp"),
    "net.xmcp": ("n", 4, 0.45, 1, 1, "rsp PH1E VCMI"),
    "net.xmsp": ("n", 4, 0.45, 1, 1, "rsp PH2E SUMP"),
    "net.xmian": ("n", 4, 0.45, 1, 1, "lna gin INN"),
    "net.xmibn": ("n", 4, 0.45, 1, 1, "lnb gin INN"),
    "net.xmtan": ("n", 4, 0.45, 1, 1, "lna pht stan"),
    "net.xmtbn": ("n", 4, 0.45, 1, 1, "lnb pht stbn"),
    "net.xmdan": ("n", 4, 0.45, 1, 1, "lna PH2 dacn"),
    "net.xmdbn": ("n", 4, 0.45, 1, 1, "lnb PH2 dacn"),
    "net.xmcn": ("n", 4, 0.45, 1, 1, "rsn PH1E VCMI"),
    "net.xmsn": ("n", 4, 0.45, 1, 1, "rsn PH2E SUMN"),
    "net.xmtph": ("n", 2, 0.45, 1, 1, "ttap PH2 tap"),
    "net.xmtz": ("n", 2, 0.45, 1, 1, "ttap PH1 VSSA"),
    "net.xmtsp": ("n", 2, 0.45, 1, 1, "tsp TRIM5 ttap"),
    "net.xmtsn": ("n", 2, 0.45, 1, 1, "tsn trim5b ttap"),
    "net.xmtzp": ("n", 1, 0.45, 1, 1, "tsp trim5b VSSA"),
    "net.xmtzn": ("n", 1, 0.45, 1, 1, "tsn TRIM5 VSSA"),
    "net.xmtcp": ("n", 1, 0.45, 1, 1, "trp PH1E VCMI"),
    "net.xmtip": ("n", 1, 0.45, 1, 1, "trp PH2E SUMP"),
    "net.xmtcn": ("n", 1, 0.45, 1, 1, "trn PH1E VCMI"),
    "net.xmtin": ("n", 1, 0.45, 1, 1, "trn PH2E SUMN"),
}

# bit selects and clears of both trim arrays
for bit in range(5):
    for side in "pn":
        MOS[f"net.xmb{bit}{side}"] = ("n", 1, 0.45, 1, 1, f"t{side}{bit} TRIM{bit} ts{side}")
        MOS[f"net.xmc{bit}{side}"] = ("n", 1, 0.45, 1, 1, f"t{side}{bit} trim{bit}b VSSA")

# inverters and NOR gates that drive the switches
for name, (a, y) in {"xtb": ("TEST", "testb"), "xsab": ("STA", "stab"), "xsbb": ("STB", "stbb"),
                     "xsgn": ("TRIM5", "trim5b"), **{f"xtb{bit}": (f"TRIM{bit}", f"trim{bit}b") for bit in range(5)}}.items():
    MOS[f"net.{name}.p"] = ("p", 2, 0.4, 1, 1, f"{y} {a} VDDA")
    MOS[f"net.{name}.n"] = ("n", 1, 0.45, 1, 1, f"{y} {a} VSSA")
for name, (a, b, y) in {"xgin": ("PH1B", "TEST", "gin"), "xgt": ("PH1B", "testb", "pht")}.items():
    MOS[f"net.{name}.pa"] = ("p", 4, 0.4, 1, 1, f"{y}.mid {a} VDDA")
    MOS[f"net.{name}.pb"] = ("p", 4, 0.4, 1, 1, f"{y} {b} {y}.mid")
    MOS[f"net.{name}.na"] = ("n", 1, 0.45, 1, 1, f"{y} {a} VSSA")
    MOS[f"net.{name}.nb"] = ("n", 1, 0.45, 1, 1, f"{y} {b} VSSA")

# Capacitors: w, l, top plate, bottom plate
CAP = {
    "cmfb.xcsp": (8.11, 8.11, "CMFB", "OUTP"),
    "cmfb.xcsn": (8.11, 8.11, "CMFB", "OUTN"),
    "cmfb.xcrp": (8.11, 8.11, "rbp", "rtp"),
    "cmfb.xcrn": (8.11, 8.11, "rbn", "rtn"),
    "net.xcm": (51.59, 51.59, "VCMI", "VSSA"),
    "net.xcap": (18.2, 18.2, "rsp", "lpa"),
    "net.xcbp": (18.2, 18.2, "rsp", "lpb"),
    "net.xcan": (18.2, 18.2, "rsn", "lna"),
    "net.xcbn": (18.2, 18.2, "rsn", "lnb"),
    "net.xcip": (36.46, 36.46, "SUMP", "OUTP"),
    "net.xcin": (36.46, 36.46, "SUMN", "OUTN"),
}
TRIM_UNIT = (1.78, 1.77)
DIVIDER = (0.5, 147)

PORTS = ("VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E Y YB TEST STA STB "
         "TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN").split()
PROBES = ["SUMP", "SUMN", "CMFB"]

# Rows from the bottom up, each a list of groups of one kind. A piece is a
# device with all its fingers, a device and a share of its fingers, or one
# finger of a device as a dummy on the rail.
SINK_DUMMY = ("dummy", "ota.xmsp")
PAIR_DUMMY = ("dummy", "ota.xmip")
SAMPLE_P = ["xmiap", "xmibp", "xmtap", "xmtbp", "xmdap", "xmdbp", "xmcp", "xmsp"]
SAMPLE_N = ["xmsn", "xmcn", "xmdbn", "xmdan", "xmtbn", "xmtan", "xmibn", "xmian"]
TRIM_P = [f"xmb{bit}p" for bit in range(5)] + [f"xmc{bit}p" for bit in range(5)] + ["xmtcp", "xmtip"]
TRIM_N = ["xmtin", "xmtcn"] + [f"xmc{bit}n" for bit in reversed(range(5))] + [f"xmb{bit}n" for bit in reversed(range(5))]
GATES = ["xtb", "xsab", "xsbb", "xsgn"] + [f"xtb{bit}" for bit in range(5)]
ROWS = [
    [("n", [SINK_DUMMY, ("ota.xmsp", 0.5), ("ota.xmsn", 0.5), SINK_DUMMY]),
     ("n", ["ota.xmnd", "ota.xmnp", "ota.xmnct", "ota.xmncb", "ota.xmcp", "ota.xmcn"]),
     ("n", ["net." + name for name in ["xmdrp", "xmdgp", "xmarp", "xmagp", "xmbrp", "xmbgp",
                                        "xmbgn", "xmbrn", "xmagn", "xmarn", "xmdgn", "xmdrn"]])],
    [("n", [SINK_DUMMY, ("ota.xmsn", 0.5), ("ota.xmsp", 0.5), SINK_DUMMY]),
     ("n", ["net." + name for name in SAMPLE_P + SAMPLE_N])],
    [("p", [("ota.xmt", 0.5), PAIR_DUMMY, ("ota.xmip", 0.5), ("ota.xmin", 0.5), ("ota.xmin", 0.5), ("ota.xmip", 0.5),
            PAIR_DUMMY, ("ota.xmt", 0.5)]),
     ("p", ["ota.xmlp", "ota.xmlcp", "ota.xmlcn", "ota.xmln"]),
     ("p", ["ota.xmpd", "ota.xmpn", "ota.xmpc", "ota.xmpct", "ota.xmpcb"])],
    [("n", ["net." + name for name in TRIM_P + TRIM_N]),
     ("n", ["net." + name for name in ["xmtph", "xmtz", "xmtsp", "xmtsn", "xmtzp", "xmtzn"]])],
    [("n", ["cmfb." + name for name in ["xrtp.n", "xstp.n", "xrbp", "xsbp", "xsbn", "xrbn", "xstn.n", "xrtn.n"]]),
     ("n", [f"net.{name}.n" for name in GATES] + ["net.xgin.na", "net.xgin.nb", "net.xgt.na", "net.xgt.nb"]),
     ("p", [f"net.{name}.p" for name in GATES] + ["net.xgin.pa", "net.xgin.pb", "net.xgt.pa", "net.xgt.pb"]
      + ["cmfb." + name for name in ["xrtp.p", "xstp.p", "xstn.p", "xrtn.p"]])],
]

# Trim array bits by row and column, the 16s and 8s around the small bits, "-" for a dummy
TRIM_MAP = ["34422443", "34411443", "3440-443", "34422443"]

# Track and trunk order: pairs mirrored about CMFB, rails beside the summing
# nodes, and empty slots beside every capacitor-only net
ORDER = ["OUTP", "VSSA", "SUMP", "rsp", "trp", "CMFB", "trn", "rsn", "SUMN", "VDDA", "OUTN"]
QUIET = {"SUMP", "SUMN", "CMFB", "rsp", "rsn", "trp", "trn"}

# drawing rules used below (um)
WIRE = 0.3
PAD = 0.39
PITCH = 0.64
GAP = 2.0
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def um(value):
    return f"{value:.4g}u"


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One cell, with the pins that leave it for a channel"""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x0, y0, x1, y1):
        half = WIRE / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, lower, upper):
        for level in range(lower, upper + 1):
            self.square(METALS[level - 1], x, y, PAD)
        for level in range(lower, upper):
            self.square(CUTS[level - 1], x, y, 0.19)

    def pcell(self, name, x, y, rotation=0, **params):
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"integ1.py: {name} {params} gave an empty cell")
        trans = db.DCplxTrans(1, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def boxes(self, placed, layer):
        cell, trans = placed
        found = []
        for item in cell.begin_shapes_rec(layout.layer(*LAYERS[layer])):
            found.append(item.shape().dbbox().transformed(item.dtrans()).transformed(trans))
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def pin(self, net, x, y):
        self.pins.append((net, snap(x), snap(y)))


# Devices

PLACED = {}


def device(sheet, kind, finger_width, length, fingers, x, y, nets):
    """Draw one piece with its gate strap, source bar and drain bar"""
    drain, gate, source = nets
    placed = sheet.pcell("nmosHV" if kind == "n" else "pmosHV", x, y,
                         w=um(finger_width * fingers), l=um(length), ng=fingers)
    active = db.DBox()
    for box in sheet.boxes(placed, "Activ"):
        active += box
    strips = sheet.boxes(placed, "Metal1")
    gates = sheet.boxes(placed, "GatPoly")
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise SystemExit(f"integ1.py: {kind}mos {finger_width}/{length} x{fingers} has an unexpected shape")
    top = active.top

    # strap the gates above the channel
    for poly in gates:
        sheet.box("GatPoly", poly.left, top, poly.right, top + 0.3)
        sheet.square("Cont", poly.center().x, top + 0.5, 0.16)
    sheet.box("GatPoly", gates[0].left, top + 0.3, gates[-1].right, top + 0.7)
    gate_x = active.right + 0.6
    sheet.box("Metal1", gates[0].left, top + 0.35, gate_x + PAD / 2, top + 0.65)
    sheet.via(gate_x, top + 0.5, 1, 2)
    sheet.pin(gate, gate_x, top + 0.5)

    # join the sources below the channel
    sources = strips[0::2]
    for strip in sources:
        sheet.box("Metal1", strip.left, active.bottom - 0.5, strip.right, active.bottom)
    source_x = active.left - 0.6
    sheet.box("Metal1", source_x - PAD / 2, active.bottom - 0.8, sources[-1].right, active.bottom - 0.5)
    sheet.via(source_x, active.bottom - 0.65, 1, 2)
    sheet.pin(source, source_x, active.bottom - 0.65)

    # join the drains on Metal2
    drains = strips[1::2]
    middle = active.center().y
    for strip in drains:
        sheet.via(strip.center().x, middle, 1, 2)
    sheet.box("Metal2", drains[0].center().x, middle - 0.15, drains[-1].center().x, middle + 0.15)
    sheet.pin(drain, drains[0].center().x, middle)
    return active.right, top + 0.7


def row(name, groups):
    """Draw one row of device groups, each over its own tie strip and well"""
    sheet = Sheet(name)
    base = 3.1
    x = 0.0
    for kind, pieces in groups:
        start = x
        x += 2.4
        height = 0.0
        for piece in pieces:
            if isinstance(piece, str):
                piece = (piece, 1.0)
            if piece[0] == "dummy":
                kind_of, w, l, ng, m, nets = MOS[piece[1]]
                rail = "VSSA" if kind_of == "n" else "VDDA"
                spec = (kind_of, w / ng, l, 1, (rail, rail, rail))
            else:
                kind_of, w, l, ng, m, nets = MOS[piece[0]]
                fingers = ng * m * piece[1]
                if fingers != int(fingers):
                    raise SystemExit(f"integ1.py: {piece[0]} has {ng * m} fingers, which do not split by {piece[1]}")
                spec = (kind_of, w / ng, l, int(fingers), nets.split())
                PLACED[piece[0]] = PLACED.get(piece[0], 0) + int(fingers)
            if spec[0] != kind:
                raise SystemExit(f"integ1.py: {piece[0]} is not {kind}mos")
            right, gate_top = device(sheet, spec[0], spec[1], spec[2], spec[3], x, base, spec[4])
            height = max(height, gate_top)
            x = right + GAP
        end = x - GAP + 0.8

        # tie the body along the whole group
        tie = "ptap1" if kind == "n" else "ntap1"
        sheet.pcell(tie, start, base - 2.4, w=um(end - start), l=um(1))
        sheet.via(start + 0.4, base - 1.9, 1, 2)
        sheet.pin("VSSA" if kind == "n" else "VDDA", start + 0.4, base - 1.9)
        sheet.box("ThickGateOx", start + 1.0, base - 1.0, end + 0.2, height + 0.4)
        if kind == "p":
            sheet.box("NWell", start - 0.7, base - 3.1, end + 0.7, height + 0.4)
        x = end + 3.0
    return sheet


# Capacitors

def capacitor(sheet, name, x, y, stack_y):
    """Place one MIM with its bottom plate and its strapped top plate brought down to Metal4"""
    w, l, top_net, bottom_net = CAP[name]
    sheet.pcell("cmim", x, y, w=um(w), l=um(l))
    sheet.via(x + 1.0, y + 1.0, 4, 5)
    sheet.pin(bottom_net, x + 1.0, y + 1.0)
    strap_x = x + w - 1.5
    sheet.square("TopVia2", strap_x, y + 1.5, 0.9)
    sheet.box("TopMetal2", strap_x - 1.0, stack_y - 1.0, strap_x + 1.0, y + 2.5)
    sheet.pcell("via_stack", strap_x, stack_y, b_layer="Metal4", t_layer="TopMetal2")
    sheet.pin(top_net, strap_x, stack_y)
    return x + w


def sampling_array(sheet, x, stack_y):
    """Four Cs halves in a row with a dummy ring, P and N sharing one centroid"""
    side = CAP["net.xcap"][0]
    pitch = side + 2.0
    left = x + 6.6
    bottom = stack_y + 8.8
    right = left + 3 * pitch + side
    for index, name in enumerate(["net.xcap", "net.xcbn", "net.xcan", "net.xcbp"]):
        capacitor(sheet, name, left + index * pitch, bottom, stack_y)

    # ring the array with dummies, both plates on VSSA
    width = right - left + 12.0
    sheet.pcell("cmim", left - 6.0, bottom - 6.0, w=um(width), l=um(4))
    sheet.pcell("cmim", left - 6.0, bottom + side + 2.0, w=um(width), l=um(4))
    sheet.pcell("cmim", left - 6.0, bottom, w=um(4), l=um(side))
    sheet.pcell("cmim", right + 2.0, bottom, w=um(4), l=um(side))
    for edge in (left - 6.6, right + 1.4):
        sheet.box("Metal5", edge, bottom - 6.6, edge + 5.2, bottom + side + 6.6)
        sheet.box("TopMetal1", edge + 0.58, bottom - 6.02, edge + 4.62, bottom + side + 6.02)
    sheet.square("TopVia1", left - 4.0, bottom - 1.0, 0.42)
    sheet.via(left - 4.0, bottom - 4.0, 4, 5)
    sheet.pin("VSSA", left - 4.0, bottom - 4.0)
    return right + 6.6


def trim_array(sheet, side, x, stack_y, bar_left):
    """Thirty-one 5 fF units of one side, each its own MIM, tops joined on TopMetal1"""
    unit_w, unit_l = TRIM_UNIT
    x0 = x + (3.0 if bar_left else 0.6)
    y0 = stack_y + 2.5
    columns = len(TRIM_MAP[0])
    for r, bits in enumerate(TRIM_MAP):
        y = y0 + r * 3.5
        for c, bit in enumerate(bits):
            ux = x0 + c * 3.3
            sheet.pcell("cmim", ux, y, w=um(unit_w), l=um(unit_l))
            net = f"t{side}{bit}" if bit != "-" else f"tr{side}"
            pin_x = ux - 0.35 + 0.64 * r
            sheet.via(pin_x, y + 0.885, 4, 5)
            sheet.pin(net, pin_x, y + 0.885)
        sheet.box("TopMetal1", x0 - 3.0 if bar_left else x0 - 0.02, y - 0.02,
                  x0 + (columns - 1) * 3.3 + unit_w + (0.02 if bar_left else 3.0), y + unit_l + 0.02)
    bar_x = x0 - 3.0 if bar_left else x0 + (columns - 1) * 3.3 + unit_w + 1.2
    sheet.box("TopMetal1", bar_x, stack_y - 0.82, bar_x + 1.8, y0 + 3 * 3.5 + unit_l + 0.02)
    sheet.pcell("via_stack", bar_x + 0.9, stack_y, b_layer="Metal4", t_layer="TopMetal1")
    sheet.pin(f"tr{side}", bar_x + 0.9, stack_y)
    return x0 + (columns - 1) * 3.3 + unit_w + (0.6 if bar_left else 3.0)


def divider(sheet, x, y):
    """Ten matched rsil segments and two dummies, folded into a serpentine"""
    w, l = DIVIDER
    ends = []
    for index in range(12):
        placed = sheet.pcell("rsil", x + l, y + index * 2.0, rotation=90, w=um(w), l=um(l))
        ends.append(sheet.boxes(placed, "Metal1"))

    # link the segments end to end, VSSA at the bottom and VREFT at the top
    for segment in range(1, 10):
        side = 1 if segment % 2 else 0
        low, high = ends[segment][side], ends[segment + 1][side]
        sheet.box("Metal1", low.left, low.bottom, low.right, high.top)
    first, last = ends[1], ends[10]
    dummy_low, dummy_high = ends[0], ends[11]
    sheet.box("Metal1", dummy_low[0].left, dummy_low[0].bottom, first[0].right, first[0].top)
    sheet.box("Metal1", dummy_low[0].left, dummy_low[0].bottom - 0.4, dummy_low[1].right, dummy_low[0].bottom)
    sheet.box("Metal1", dummy_high[0].left, dummy_high[0].top, dummy_high[1].right, dummy_high[0].top + 0.4)

    # bring the ends and taps down on Metal4
    def tap(end, net, reach):
        y_mid = end.center().y
        x_pin = end.left - reach if reach > 0 else end.right - reach
        sheet.box("Metal1", min(end.center().x, x_pin), y_mid - 0.15, max(end.center().x, x_pin), y_mid + 0.15)
        sheet.via(x_pin, y_mid, 1, 4)
        sheet.pin(net, x_pin, y_mid)

    tap(first[0], "VSSA", 1.0)
    tap(last[0], "VREFT", 1.7)
    tap(dummy_high[0], "VSSA", 2.4)
    tap(db.DBox(first[1].left, first[1].bottom, first[1].right, ends[2][1].top), "tap", -0.9)
    tap(db.DBox(ends[5][1].left, ends[5][1].bottom, ends[5][1].right, ends[6][1].top), "VCMI", -1.6)
    return x + l + 2.0


def main_capacitors():
    sheet = Sheet("integ1_caps")
    stack_y = 1.0
    x = 0.0
    x = capacitor(sheet, "net.xcip", x, stack_y + 2.8, stack_y) + 3.0
    x = sampling_array(sheet, x, stack_y) + 3.0
    capacitor(sheet, "net.xcin", x, stack_y + 2.8, stack_y)
    return sheet


def small_capacitors():
    sheet = Sheet("integ1_trim")
    stack_y = 1.0
    x = trim_array(sheet, "p", 0.0, stack_y, True) + 3.0
    for name in ["cmfb.xcsp", "cmfb.xcrp", "cmfb.xcrn", "cmfb.xcsn"]:
        x = capacitor(sheet, name, x, stack_y + 2.8, stack_y) + 4.0
    x = capacitor(sheet, "net.xcm", x, stack_y + 2.8, stack_y) + 3.0
    trim_array(sheet, "n", x, stack_y, False)
    return sheet


def resistors():
    sheet = Sheet("integ1_divider")
    divider(sheet, 3.0, 2.0)
    return sheet


# Assembly

def slots(nets, space):
    """Order nets for tracks or trunks, leaving space slots beside the quiet ones"""
    rank = {net: index for index, net in enumerate(ORDER)}
    result = []
    for net in sorted(nets, key=lambda net: (rank.get(net, len(ORDER)), net)):
        if result and (net in QUIET or result[-1] in QUIET):
            result += [None] * space
        result.append(net)
    return result


def assemble(output):
    top = Sheet("integ1")
    print("layout: rows")
    rows = [row(f"integ1_row{index + 1}", groups) for index, groups in enumerate(ROWS)]
    for name, (kind, w, l, ng, m, nets) in MOS.items():
        if PLACED.get(name, 0) != ng * m:
            raise SystemExit(f"integ1.py: {name} has {PLACED.get(name, 0)} fingers drawn, {ng * m} in the table")
    print("layout: capacitors and divider")
    bands = [main_capacitors(), small_capacitors(), resistors()]
    sheets = rows + bands
    width = max(sheet.cell.dbbox().width() for sheet in sheets)

    # stack the sheets, right-aligned, with a channel between each pair
    channels = []
    below = []
    y = 0.0
    for index, sheet in enumerate(sheets):
        down = index >= len(rows)
        if index:
            nets = slots({pin[0] for pin in below} | ({pin[0] for pin in sheet.pins} if down else set()), 1)
            channel_y = y + 1.0
            y = channel_y + 1.5 + len(nets) * PITCH
        box = sheet.cell.dbbox()
        shift_x, shift_y = width - box.right, y - box.bottom
        top.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(db.DVector(shift_x, shift_y))))
        pins = [(net, x + shift_x, y_pin + shift_y) for net, x, y_pin in sheet.pins]
        if index:
            channels.append((channel_y, nets, below, pins if down else []))
        below = [] if down else pins
        y += box.height()

    # run every pin to its track and every shared track to its trunk
    print("layout: channels")
    spine_x = width + 3.0
    tracks = {}
    for channel_y, nets, up, down in channels:
        for pins in (up, down):
            xs = sorted(x for _, x, _ in pins)
            if any(b - a < 0.6 for a, b in zip(xs, xs[1:])):
                raise SystemExit(f"integ1.py: pins closer than one pitch in the channel at y = {channel_y:.2f}")
        for index, net in enumerate(nets):
            if net is None:
                continue
            tracks.setdefault(net, []).append((channel_y + 0.5 + index * PITCH, up, down))
    spine = slots([net for net in tracks if len(tracks[net]) > 1], 2)
    trunks = {net: spine_x + index * PITCH for index, net in enumerate(spine) if net}
    labels = {}
    for net, runs in tracks.items():
        for track_y, up, down in runs:
            xs = [x for n, x, _ in up + down if n == net]
            for n, x, y_pin in up:
                if n == net:
                    top.wire("Metal2", x, y_pin, x, track_y)
                    top.via(x, track_y, 2, 3)
            for n, x, y_pin in down:
                if n == net:
                    top.wire("Metal4", x, y_pin, x, track_y)
                    top.via(x, track_y, 3, 4)
            if net in trunks:
                xs.append(trunks[net])
                top.via(trunks[net], track_y, 3, 4)
            top.wire("Metal3", min(xs), track_y, max(xs), track_y)
            labels.setdefault(net, (min(xs), track_y))
        if net in trunks:
            ys = [track_y for track_y, _, _ in runs]
            top.wire("Metal4", trunks[net], min(ys), trunks[net], max(ys))

    # label the ports and the probed nets on their tracks
    for net in PORTS + PROBES:
        if net not in labels:
            raise SystemExit(f"integ1.py: {net} has no wire to label")
        x, y = labels[net]
        top.cell.shapes(layout.layer(30, 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    layout.write(output)
    box = top.cell.dbbox()
    print(f"layout: {output}, {box.width():.1f} x {box.height():.1f} um, {len(trunks)} trunks")
    return top


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"layout: {png}")


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integ1.gds"
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    assemble(gds)
    if len(sys.argv) > 2:
        picture(gds, sys.argv[2])
