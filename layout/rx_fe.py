"""rx_fe layout: the kit's PCells placed in rows, each net's route drawn from the tables below.

Devices come from the kit's generators through KLayout; gdstk places and wires them in the top cell.
Floorplan and its reasons: doc/notes/layout-rx_fe.md.
"""
import math
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import gdstk  # noqa: E402
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

SCHEMATIC = "spice/rx_fe.spice"
OUT = "build/gds/rx_fe.gds"
DEVICES = "build/gds/rx_fe_devices.gds"                # the device cells, KLayout's

# layers (IHP SG13G2)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
          "prBoundary": (189, 0)}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}   # Via n joins Metal n and n + 1
CUTS = {5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}   # TopVia1, TopVia2: size, space, inset (TV1, TV2 rules)
G = 0.005                                             # grid

ly = db.Layout()
ly.dbu = 0.001
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}


def q(v):
    return round(round(v / G) * G, 3)


def box(x1, y1, x2, y2):
    return db.DBox(q(min(x1, x2)), q(min(y1, y2)), q(max(x1, x2)), q(max(y1, y2)))


def rect(cell, layer, x1, y1, x2, y2):
    if isinstance(cell, gdstk.Cell):                   # the top cell
        b = box(x1, y1, x2, y2)
        n, d = LAYERS[layer] if isinstance(layer, str) else layer
        cell.add(gdstk.rectangle((b.left, b.bottom), (b.right, b.top), layer=n, datatype=d))
    else:                                              # a device cell
        cell.shapes(LI[layer]).insert(box(x1, y1, x2, y2))


def label(cell, metal, text, x1, y1, x2, y2):
    """A port: metal, its pin shape (datatype 2) and its text (datatype 25), in the top cell."""
    n, _ = LAYERS[metal]
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, (n, 2), x1, y1, x2, y2)
    cell.add(gdstk.Label(text, (q((x1 + x2) / 2), q((y1 + y2) / 2)), layer=n, texttype=25))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """An array of square cuts centred in the box (at least one)."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            xa, ya = q(x0 + i * (size + space)), q(y0 + j * (size + space))
            rect(cell, layer, xa, ya, xa + size, ya + size)


def vias(cell, lo, hi, x1, y1, x2, y2):
    """Metal lo..hi (1..7, TopMetal2 the 7th) joined in the box: cut arrays inside each metal."""
    for m in range(lo, hi + 1):
        rect(cell, METAL[m - 1], x1, y1, x2, y2)
    for m in range(lo + 1, hi + 1):
        size, space, e = CUTS.get(m - 1, (0.19, 0.29, 0.06))
        cuts(cell, VIA[m - 1], x1 + e, y1 + e, x2 - e, y2 - e, size, space)


def pcell(name, **params):
    c = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if c is None:
        raise SystemExit(f"no PCell {name} {params}")
    return c


def bbox_of(cell, layer):
    return db.Region(cell.begin_shapes_rec(LI[layer])).bbox().to_dtype(ly.dbu)


# the schematic: device name -> (model, nets, parameters)
def read_schematic(path):
    text = open(path).read()
    body = re.search(r"^\.subckt\s+rx_fe\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    ports, devices = body.group(1).split(), {}
    for line in body.group(2).splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*.":
            continue
        words = line.split()
        if words[0][0].upper() != "X":
            raise SystemExit(f"{path}: not a kit device, cannot be drawn: {line}")
        params = dict(w.split("=") for w in words if "=" in w)
        nets = [w for w in words[1:] if "=" not in w]
        devices[words[0].upper()] = (nets[-1], [n.lower() for n in nets[:-1]],
                                     {k.lower(): v for k, v in params.items()})
    return ports, devices


def um(v):
    v = v.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v) * 1e6


PORTS, DEV = read_schematic(SCHEMATIC)


# device cells: each brings its terminals to Metal2 stubs on its top or bottom edge
# A pin: (terminal, x centre, side 'top' | 'bot', width). Terminals: d g s (MOS), a b (R), t b (MIM).
class Part:
    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins
        bb = cell.dbbox()
        self.x1, self.y1, self.x2, self.y2 = bb.left, bb.bottom, bb.right, bb.top


def mos(tag, model, w, l, ng, dpin=0.6, spin=0.6, pmos=False, gside=-1, m3=False):
    """One transistor: PCell fingers, poly gate strap with contacts on top, drain strap (Metal2)
    over the upper half of the fingers, source strap over the lower half; n-well tie for a PMOS."""
    dev = pcell("pmos" if pmos else "nmos", w=f"{w}u", l=f"{l}u", ng=ng)
    c = ly.create_cell(tag)
    c.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
    act = bbox_of(dev, "Activ")
    W, h = act.right, act.top
    pitch = l + 0.38
    gx = [0.34 + i * pitch for i in range(ng)]
    # gate strap: poly over the finger ends, contacts, Metal1 (Cnt.e: 0.14 from Activ)
    px1, px2 = min(gx[0], gx[0] + l / 2 - 0.2), max(gx[-1] + l, gx[-1] + l / 2 + 0.2)
    rect(c, "GatPoly", px1, h + 0.18, px2, h + 0.48)
    cuts(c, "Cont", px1 + 0.07, h + 0.25, px2 - 0.07, h + 0.41, 0.16, 0.21)
    gm1 = (px1 - 0.9, px2) if gside < 0 else (px1, px2 + 0.9)
    rect(c, "Metal1", gm1[0], h + 0.20, gm1[1], h + 0.46)
    gpx = gm1[0] + 0.3 if gside < 0 else gm1[1] - 0.3
    # drain and source straps
    if h >= 1.2:
        sy, dy = (0.05, h / 2 - 0.15), (h / 2 + 0.15, h - 0.05)
        sext = 0.0
    else:                                   # short fingers: source strap below the device
        sy, dy = (-0.95, -0.45), (h / 2 - 0.145, h / 2 + 0.145)
        sext = -1.0
    strips = [0.15 + i * pitch for i in range(ng + 1)]
    for i, sx in enumerate(strips):
        ya, yb = sy if i % 2 == 0 else dy
        if i % 2 == 0 and sext:
            rect(c, "Metal1", sx - 0.08, sext, sx + 0.08, 0.0)
        if i % 2 and sext:                  # M1.d: the drain pad's area
            rect(c, "Metal1", sx - 0.105, -0.25, sx + 0.105, h)
        rect(c, "Metal1", sx - 0.105, ya, sx + 0.105, yb)
        rect(c, "Metal2", sx - 0.105, ya, sx + 0.105, yb)
        cuts(c, "Via1", sx - 0.095, ya + 0.05, sx + 0.095, yb - 0.05, 0.19, 0.29)
    right = W
    if pmos:                                # n-well tie, joined to the source strap
        tx = W + 0.40
        ty2 = max(h, 0.6)
        rect(c, "Activ", tx, 0.0, tx + 0.4, ty2)
        cuts(c, "Cont", tx + 0.07, 0.07, tx + 0.33, ty2 - 0.07, 0.16, 0.21)
        rect(c, "Metal1", tx + 0.02, 0.02, tx + 0.38, ty2 - 0.02)
        rect(c, "NWell", -0.31, -0.31, tx + 0.4 + 0.31, ty2 + 0.31)
        ya, yb = sy
        rect(c, "Metal1", tx + 0.02, min(ya, 0.02), tx + 0.38, yb)
        cuts(c, "Via1", tx + 0.1, ya + 0.05, tx + 0.3, yb - 0.05, 0.19, 0.29)
        right = tx + 0.4
    rect(c, "Metal2", strips[0] - 0.105, sy[0], right - 0.02 if pmos else strips[-1 if ng % 2 == 0 else -2] + 0.105, sy[1])
    rect(c, "Metal2", strips[1] - 0.105, dy[0], strips[-1 if ng % 2 else -2] + 0.105, dy[1])
    if m3:                                  # mA devices: Metal3 doubles both straps
        vias(c, 2, 3, strips[0] - 0.105, sy[0], strips[-1 if ng % 2 == 0 else -2] + 0.105, sy[1])
        vias(c, 2, 3, strips[1] - 0.105, dy[0], strips[-1 if ng % 2 else -2] + 0.105, dy[1])
    top = h + 0.9
    bot = min(sy[0], -0.31 if pmos else -0.18) - 0.4
    # pins: gate at its strap's end, drain up from the drain strap, source down from the source strap
    pins = []
    vias(c, 1, 2, gpx - 0.15, h + 0.18, gpx + 0.15, h + 0.48)
    rect(c, "Metal2", gpx - 0.15, h + 0.18, gpx + 0.15, top)
    pins.append(("g", gpx, "top", 0.3))
    xd = (strips[1] + strips[-1 if ng % 2 else -2]) / 2
    dw = max(0.3, min(dpin, W - 0.3))
    rect(c, "Metal2", xd - dw / 2, dy[0], xd + dw / 2, top)
    pins.append(("d", xd, "top", dw))
    xs = (strips[0] + right) / 2 if pmos else (strips[0] + strips[-1 if ng % 2 == 0 else -2]) / 2
    sw = max(0.3, min(spin, right - 0.3))
    rect(c, "Metal2", xs - sw / 2, bot, xs + sw / 2, sy[1])
    pins.append(("s", xs, "bot", sw))
    # bounding marks: keep neighbours clear of wells and gate straps
    return Part(c, pins), (min(gm1[0], -0.31 if pmos else 0) - 0.3, bot, max(right + (0.31 if pmos else 0), gm1[1]) + 0.3, top)


def finish(part, frame):
    """Fix the part's extent to frame (x1 y1 x2 y2): the row aligns cells on it."""
    part.x1, part.y1, part.x2, part.y2 = frame
    return part


def rppd(tag, w, l, b=0, pin=None, flat=False, kind="rppd"):
    """A poly resistor, rppd (p+) or rhigh: the PCell (bent b times, or laid flat), Metal2 up or
    down from each contact. With b odd, or flat, both ends are at the bottom. LVS counts a bend
    as 2 w + ps of length (ps 0.18 um), the kit's rppd model as 2 w / 1.85 + ps: the legs split
    the difference (rhigh is drawn straight only)."""
    if kind != "rppd" and b:
        raise SystemExit(f"{tag}: a bent {kind} has no drawn length rule here")
    bend = ((2 * w + 0.18) + (2 * (w + 0.006) / 1.85 + 0.18)) / 2
    leg = (l - b * bend) / (b + 1)
    dev = pcell(kind, w=f"{w}u", l=f"{q(leg)}u", b=b)
    c = ly.create_cell(tag)
    t = db.DTrans(db.DTrans.R90 if flat else db.DTrans.R0)
    c.insert(db.DCellInstArray(dev.cell_index(), t))
    bb = dev.dbbox().transformed(t)
    pads = sorted([p.bbox().to_dtype(ly.dbu).transformed(t)
                   for p in db.Region(dev.begin_shapes_rec(LI["Metal1"])).merged().each()],
                  key=lambda r: (r.bottom, r.left))
    top, bot = bb.top + 0.3, bb.bottom - 0.3
    pins = []
    pw = pin or min(w - 0.04, 4.0)
    for term, p in zip("ab", pads):
        cx = (p.left + p.right) / 2
        up = p.bottom > bb.center().y and not flat
        pw_ = min(pw, p.width())
        vias(c, 1, 2, p.left, p.bottom, p.right, p.top)
        if up:
            rect(c, "Metal2", cx - pw_ / 2, p.bottom, cx + pw_ / 2, top)
        else:
            rect(c, "Metal2", cx - pw_ / 2, bot, cx + pw_ / 2, p.top)
        pins.append((term, cx, "top" if up else "bot", pw_))
    part = finish(Part(c, pins), (bb.left - 0.3, bot, bb.right + 0.3, top))
    part.pad = (pads[0].width(), pads[0].height())    # a contact pad, for the ledger's Via1 count
    return part


def cmim(tag, w, l, tside="top", bside="bot", bx=0):
    """A MIM capacitor: bottom plate (Metal5) through a tab above or below the plate, top plate
    (TopMetal1) through a tab out of its right side to TopVia1 on a Metal5 island, then the via
    stack to Metal2, up or down."""
    dev = pcell("cmim", w=f"{w}u", l=f"{l}u")
    c = ly.create_cell(tag)
    c.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
    top, bot = l + 3.2, -3.2
    pins = []
    PW = 0.6                                           # a plate's pin: no current, little capacitance
    bx = {0: w / 2, 1: w - 1.4, -1: 1.4}[bx]           # the bottom plate's tab: centre, by the island, far from it
    if bside == "bot":
        rect(c, "Metal5", bx - 1.0, -2.6, bx + 1.0, -0.6)
        vias(c, 2, 5, bx - 1.0, -2.6, bx + 1.0, -1.2)
        rect(c, "Metal2", bx - PW / 2, bot, bx + PW / 2, -1.2)
    else:
        rect(c, "Metal5", bx - 1.0, l + 0.6, bx + 1.0, l + 2.6)
        vias(c, 2, 5, bx - 1.0, l + 1.2, bx + 1.0, l + 2.6)
        rect(c, "Metal2", bx - PW / 2, l + 1.2, bx + PW / 2, top)
    pins.append(("b", bx, bside, PW))
    tm = bbox_of(dev, "TopMetal1")          # the top plate, inset by the PCell's Vmim grid
    ix = w + 2.4                        # the island, 1 um clear of the bottom plate
    iy = tm.top - 1.84 if tside == "top" else tm.bottom + 0.16
    rect(c, "TopMetal1", tm.right - 1.0, iy - 0.16, w + 3.2, iy + 1.84)
    rect(c, "Metal5", ix - 0.8, iy, ix + 0.8, iy + 1.6)
    cuts(c, "TopVia1", ix - 0.21, iy + 0.59, ix + 0.21, iy + 1.01, 0.42, 0.42)
    vias(c, 2, 5, ix - 0.8, iy, ix + 0.8, iy + 1.6)
    if tside == "top":
        rect(c, "Metal2", ix - PW / 2, iy, ix + PW / 2, top)
    else:
        rect(c, "Metal2", ix - PW / 2, bot, ix + PW / 2, iy + 1.6)
    pins.append(("t", ix, tside, PW))
    return finish(Part(c, pins), (-1.6, bot, w + 3.4, top))


def ptap(tag, w, h):
    """Substrate tie (p+ in the substrate, Metal1 and Metal2), one pin down."""
    c = ly.create_cell(tag)
    rect(c, "Activ", 0, 0, w, h)
    rect(c, "pSD", -0.1, -0.1, w + 0.1, h + 0.1)
    cuts(c, "Cont", 0.07, 0.07, w - 0.07, h - 0.07, 0.16, 0.21)
    vias(c, 1, 2, 0.02, 0.02, w - 0.02, h - 0.02)
    rect(c, "Metal2", w / 2 - 0.3, -0.7, w / 2 + 0.3, h - 0.02)
    return finish(Part(c, [("s", w / 2, "bot", 0.6)]), (-0.4, -0.7, w + 0.4, h + 0.4))



# the kit's current and resistance figures
# SG13G2 Process Specification, 2.15 Maximum Current Densities (11 years at 105 C): Metal1 1 mA/um
# (w > 0.36 um), Metal2 to Metal5 2 mA/um (w > 0.3 um), TopMetal1 15, TopMetal2 16 mA/um; Via1 to
# Via4 0.4 mA a cut, TopVia1 1.4, TopVia2 10 mA, Cont 0.3 mA. 2.13: sheet resistance (target)
# Metal1 110, Metal2 to Metal5 88, TopMetal1 18, TopMetal2 11 mohm/sq; 2.14: Via1 to Via4 9 ohm a
# cut, TopVia1 2.2, TopVia2 1.1.
JMAX = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
        "TopMetal2": 16.0}
ICUT = 0.4
RSQ = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018,
       "TopMetal2": 0.011}
RCUT = 9.0
CUTRI = {"Via": (RCUT, ICUT), "TopVia1": (2.2, 1.4), "TopVia2": (1.1, 10.0)}   # ohm and mA a cut
CUT, CUTSP = 0.19, 0.29                                # via cut and its space in arrays


def wide(i, layer="Metal3", least=0.5):
    """The width that carries i mA on the layer, rounded up to 0.1 um."""
    return max(least, math.ceil(i / JMAX[layer] * 10 - 1e-6) / 10)


def ncuts(w, h):
    """The cuts of an array in a w by h box of metal (as vias() draws it)."""
    n = lambda s: max(1, int((s - 0.12 + CUTSP) / (CUT + CUTSP) + 1e-6))
    return n(w) * n(h)


def cut_h(i, w):
    """The height of a landing's via array, w wide, that carries i mA: at least 1.5 um where it
    carries current, for a drop under 1 mV a level at an M1 segment's 2.9 mA."""
    nx = max(1, int((w - 0.12 + CUTSP) / (CUT + CUTSP) + 1e-6))
    ny = max(1, math.ceil(i / ICUT / nx))
    return max(1.5 if i else 0.8, q(ny * (CUT + CUTSP) - CUTSP + 0.24))   # 0.12 inset, 0.1 under the row


# the most each device carries (mA): fe_ac at +-5 mA of line current, the schematic's figures; the
# gain stage and follower under 1 mA, listed for their sources' tracks (the RC run's drops)
DEVI = {"XRS": 5.0, "XMCS": 6.5, "XM1": 11.5, "XRD": 11.5, "XMB": 1.6, "XRB": 1.6, "XM3": 0.8, "XRT3": 0.8,
        "XMS": 1.0, "XMP3": 1.0}


def devi(dev):
    return DEVI.get(dev[:-1] if dev[-1] in "PN" and dev[:-1] in DEVI else dev, 0.0)


# the schematic's devices as parts
def split(n, k):
    return [n // k + (1 if i < n % k else 0) for i in range(k)]


def parts(name, k=1, b=0, **o):
    """The part(s) of a device, k segments of a transistor, and its terminal -> net map."""
    model, nets, p = DEV[name]
    tag = name.lower()
    if model.startswith("sg13_lv_"):
        w, l, ng = um(p["w"]), um(p["l"]), int(p.get("ng", 1))
        out = [finish(*mos(f"{tag}_{i}" if k > 1 else tag, model, q(w * n / ng), l, n,
                           pmos=model.endswith("pmos"), **o)) for i, n in enumerate(split(ng, k))]
        for x in out:
            x.dev, x.k = name, k
        return out, dict(zip("dgsb", nets))
    if model in ("rppd", "rhigh"):
        out = [rppd(tag, um(p["w"]), um(p["l"]), b, kind=model, **o)]
        out[0].dev, out[0].k = name, 1
        return out, {"a": nets[0], "b": nets[1]}
    if model == "cap_cmim":
        out = [cmim(tag, um(p["w"]), um(p["l"]), **o)]
        out[0].dev, out[0].k = name, 1
        return out, {"t": nets[0], "b": nets[1]}
    raise SystemExit(f"{name}: no part for {model}")


TOP = gdstk.Cell("rx_fe")
NPTAP = [0]


def ties(h=1.0, my=0):
    """A substrate tie (LU.b: N+ Activ within 20 um of one)."""
    NPTAP[0] += 1
    p = ptap(f"ptap{NPTAP[0]}", 1.0, h)
    p.dev, p.k = "TIE", 1
    return [(p, {"s": "vss"}, 0, my)]


class Pin:
    def __init__(self, net, x, y, w, dev, term, side, k):
        self.net, self.x, self.y, self.w, self.dev, self.term, self.side = net, x, y, w, dev, term, side
        self.i = devi(dev) / k if dev in DEV and term != "g" else 0.0   # its share of the current


# A placed part: (part, netmap, mirror x, mirror y) -> instance and pins.
class Row:
    def __init__(self, items, gap=1.2):
        self.items, self.gap = items, gap
        self.width = sum(p.x2 - p.x1 for p, *_ in items) + gap * (len(items) - 1)
        self.height = max(p.y2 - p.y1 for p, *_ in items)

    def place(self, x0, y0, draw=True):
        self.x1, self.y1, self.y2 = x0, y0, y0 + self.height
        self.top, self.bot, self.frames = [], [], []
        x = x0
        for part, nets, mx, my in self.items:
            fx1, fx2 = (-part.x2, -part.x1) if mx else (part.x1, part.x2)
            fy1, fy2 = (-part.y2, -part.y1) if my else (part.y1, part.y2)
            refl, rot = {(0, 0): (False, 0), (1, 0): (True, 180), (0, 1): (True, 0), (1, 1): (False, 180)}[(mx, my)]
            if draw:
                TOP.add(gdstk.Reference(CELLS[part.cell.name], (q(x - fx1), q(y0 - fy1)),
                                        rotation=math.radians(rot), x_reflection=refl))
            self.frames.append((part.dev, x, x + fx2 - fx1, part))
            for term, px, side, w in part.pins:
                gx = q((-px if mx else px) + x - fx1)
                side = {"top": "bot", "bot": "top"}[side] if my else side
                if side == "top":
                    if draw:
                        rect(TOP, "Metal2", gx - w / 2, y0 + fy2 - fy1, gx + w / 2, self.y2)
                    self.top.append(Pin(nets[term], gx, self.y2, w, part.dev, term, "top", part.k))
                else:
                    self.bot.append(Pin(nets[term], gx, y0, w, part.dev, term, "bot", part.k))
            x += fx2 - fx1 + self.gap
        self.x2 = x - self.gap


def item(name, mx=0, my=0, **o):
    ps, nets = parts(name, **o)
    return [(p, nets, mx, my) for p in ps]


def halves(names, centre=(), gap=1.2, **opts):
    """A row: the P half's devices left to right, the centre, the N half's mirrored on the right."""
    left, right = [], []
    for n in names:
        if n.startswith("TIE"):                       # TIEUP: its pin up
            my = int(n == "TIEUP")
            left, right = left + ties(my=my), ties(my=my) + right
            continue
        o = dict(opts.get(n, {}))
        my, mx = o.pop("my", 0), o.pop("mx", 0)
        left += item(n, mx, my, **o)
        right = item(n[:-1] + "N", 1 - mx, my, **o)[::-1] + right
    return Row(left + list(centre) + right, gap)


def interleave(p, n, k, order, my=0, **o):
    """Segments of a P/N pair in the given order of 'A' (P) and 'B' (N): common centroid."""
    a, na = parts(p, k=k, **o)
    b, nb = parts(n, k=k, **o)
    out, ia, ib = [], iter(a), iter(b)
    for ch in order:
        out.append((next(ia), na, 0, my) if ch == "A" else (next(ib), nb, 0, my))
    return out


# floorplan: rows from the pads upward (doc/notes/layout-rx_fe.md)
DOWN = {"my": 1}                                      # a part turned over: its pins face down
MCS = interleave("XMCSP", "XMCSN", 4, "ABBAABBA", dpin=3.0, spin=3.0, m3=True)
M1 = interleave("XM1P", "XM1N", 4, "ABBAABBA", dpin=1.6, spin=3.0, m3=True)   # drain pin clear of the gate's
M3 = interleave("XM3P", "XM3N", 2, "ABBA", my=1)
MS = interleave("XMSP", "XMSN", 2, "ABBA", my=1)
BIAS = ["XRTOP", "XMP0", "XMP2", "XM3R", "XRTR", "TIE", "XMP4", "XMP1", "XM1R", "XRX"]
ROWS = [
    # 0: the input sinks MCS ABBA twice round their reference MN0 and its copy MN1 (their sources on
    #    the sinks' strap), the series terminations RS at the ends
    halves(["XRSP"], MCS[:4] + item("XRD0", my=1, flat=True) + item("XMN0") + item("XMN1") + MCS[4:]),
    # 1: the common-gate inputs M1 ABBA twice, their loads RD at the ends (pins 12 um: 11.5 mA)
    halves(["XRDP"], M1, **{"XRDP": {"pin": 12.0}}),
    # 2: the booster: C2 (bd over g1) beside M1's gates, MB between C1 and C2; R2, and MB's diode MNB
    #    with its source on MB's vss track, at the centre
    halves(["XC3P", "XR1P", "XC1P", "TIE", "XMBP", "TIE", "XRBP", "XC2P", "XR2P"], ties() + item("XMNB") + ties(),
           gap=1.5,
           **{"XC3P": {"tside": "bot", "bside": "top"}, "XR1P": {"b": 7, "my": 1},
              "XC1P": {"tside": "bot", "bside": "top"}, "XMBP": {"dpin": 1.0, "spin": 3.0},
              "XC2P": {"mx": 1, "tside": "top", "bside": "bot", "bx": -1}, "XR2P": {"b": 3}}),
    # 3: the gain stage and follower, M3 and MS ABBA with their pins down, C4 and RL beside them
    halves(["XR3P", "XC4P", "XR4P", "XRLP"],
           ties() + M3[:2] + ties() + MS + ties() + M3[2:] + ties(), gap=1.5,
           **{"XR3P": {"b": 9}, "XR4P": {"b": 9}, "XC4P": {"tside": "bot", "bside": "bot", "bx": 1},
              "XRLP": DOWN}),
    # 4: the active inductors (RP, MA, RG, ML, CA) over the gain stage, then RT, CT, the follower's MP3
    halves(["XMP3P", "XCTP", "XRT3P", "TIEUP", "XCAP", "XMLP", "XRGP", "XMAP", "XRPP"], gap=1.5,
           **{"XMP3P": {"my": 1, "k": 3}, "XCTP": {"tside": "bot", "bside": "top"}, "XCAP": {"tside": "bot", "bside": "top"},
              "XMLP": DOWN, "XRGP": {"flat": True}, "XMAP": DOWN, "XRPP": DOWN}),
    # 5: the shared bias
    #    (M3R and RTR turned over: RTR's vss on channel 4's track beside RT's)
    Row(ties() + sum((ties() if n == "TIE" else item(n, my=int(n in ("XM3R", "XRTR")), b=(3 if n == "XRTOP" else 0))
                      for n in BIAS), []) + ties(), gap=1.5),
]


# routes
# Each channel lies above its row. Tracks run on Metal3, bottom up as listed; the pins of the row
# below rise to their track on Metal2, those of the row above drop to it on Metal4. An entry is a
# net, or its left (<) or right (>) piece: the pins on that side and the column or spine there.
# A track is as wide as its current needs over the pins that carry it, narrow beyond them.
TRACKS = [
    [["ib"], ["nd0"], ["nbp"], ["xp"], ["xn"]],
    [["g1p"], ["d1n"], ["d1p"], ["g1n"], ["nrg"], ["vss"], ["vdd"], ["xp", "xn"]],
    [["bdp", "bdn"], ["bgp", "bgn"], ["nbb"], ["ng3<", "ng3>"], ["g3p"], ["g3n"],
     ["g4p"], ["d3p"], ["vss"], ["d3n"], ["g4n"]],
    [["s3p"], ["s3n"], ["outn"], ["outp"], ["map", "man"], ["gap", "gan"], ["ib<", "ib>"], ["nbp<", "nbp>"]],
    [["nrg<", "nxr"], ["ng3<"], ["vdd"], ["vss"]],
    [["ib<", "nt3r", "nxr"], ["nbb"], ["nbp"], ["ng3"], ["nrg"], ["vss"]],
]
# what a track carries (mA) where it is over 1 mA: the supplies from the spines, x and d1 with M1
CURRENT = {(0, "xp"): 11.5, (0, "xn"): 11.5, (1, "d1p"): 11.5, (1, "d1n"): 11.5,
           (1, "vdd"): 1.6, (1, "vss"): 1.6, (2, "bdp"): 1.6, (2, "bdn"): 1.6, (2, "vss"): 1.8,
           (4, "vdd"): 2.0, (4, "vss"): 1.2}
# supply tracks drawn wider than their current needs, for their drop (the layout note's ledger)
# (and at least 2 um where they meet a spine's TopVia2)
WIDTH = {(1, "vdd"): 4.0, (1, "vss"): 4.0, (2, "vss"): 3.0, (4, "vdd"): 3.0, (4, "vss"): 5.0, (5, "vss"): 2.0,
         (3, "s3p"): 2.0, (3, "s3n"): 2.0, (3, "outp"): 2.0, (3, "outn"): 2.0}     # and M3's degeneration, the outputs
NARROW = 0.5                                           # a track's width where it carries no current
SPACE = 1.2                                            # between tracks: Metal3's wide-line space and less coupling
RING, NRING = 1.2, 3.0                                 # p+ guard ring, n-well ring outside it (TopVia2 on its tie)
SHIELD = 1.0                                           # the input's shield lines and their gap
# Metal4 links between two channels' tracks: net, x (a pin's or a gap's), channels
LINK_W = 0.5


def frame(dev, row):
    return [f for f in ROWS[row].frames if f[0] == dev]


def gap(a, b, row):
    """The middle of the gap between parts a and b of a row."""
    return q((frame(a, row)[0][2] + frame(b, row)[0][1]) / 2)


def pin(dev, term, row, side):
    return [p for p in (ROWS[row].top if side == "top" else ROWS[row].bot) if p.dev == dev and p.term == term][0].x


# Metal4 columns of the bias nets beyond the rows' left and right ends: net, lowest and highest channel
COLUMNS = [("ib", 0, 5), ("nbp", 0, 5), ("ng3", 2, 5), ("nbb", 2, 5), ("nrg", 1, 5)]
SPINE = {"vss": ("TopMetal1", 10.0), "vdd": ("TopMetal2", 10.0)}  # 3.5 mA each at most (the upper rows' half)
BAR = 12.0                                             # supply bars along the lower edge

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(DEVICES)
CELLS = {c.name: c for c in gdstk.read_gds(DEVICES).cells}
for r in ROWS:
    r.place(-r.width / 2, 0.0, draw=False)
LINKS = [("xp", pin("XC1P", "t", 2, "bot"), 0, 1), ("xn", pin("XC1N", "t", 2, "bot"), 0, 1),
         ("nxr", gap("XMP1", "XM1R", 5), 4, 5)]

RINGX = max(abs(v) for r in ROWS[:2] for v in (r.x1, r.x2)) + 1.5 + RING      # the guard ring's outer x
XIN = max([abs(v) for r in ROWS for v in (r.x1, r.x2)] + [RINGX + 1.0 + NRING]) + 3.0
COLX = {n: q(XIN + k * 1.7) for k, (n, *_) in enumerate(COLUMNS)}
SPX = {"vss": q(XIN + len(COLUMNS) * 1.7 + 2.0 + SPINE["vss"][1] / 2)}
SPX["vdd"] = q(SPX["vss"] + SPINE["vss"][1] / 2 + 3.0 + SPINE["vdd"][1] / 2)   # TM1.b between their stacks


def ends(ch, entry):
    """The net of a track entry, its pins, and the x of its columns, spines and links there."""
    net, side = entry.rstrip("<>"), entry[-1] if entry[-1] in "<>" else ""
    pins = [p for p, _ in CHPINS[ch] if p.net == net and (not side or (p.x < 0) == (side == "<"))]
    xs = []
    sides = [-1, 1] if not side else [-1 if side == "<" else 1]
    for n, lo, hi in COLUMNS:
        if n == net and lo <= ch <= hi:
            xs += [s * COLX[n] for s in sides]
    if net in SPINE:
        xs += [s * SPX[net] for s in sides]
    xs += [x for n, x, a, b in LINKS if n == net and ch in (a, b) and (not side or (x < 0) == (side == "<"))]
    return net, pins, xs


# the pins of each channel: the row below's top pins (lo) and the row above's bottom pins (hi);
# RD's vdd pins go straight down on Metal5 to the supply bar instead
def chpins(i):
    lo = [(p, "lo") for p in ROWS[i].top]
    hi = [(p, "hi") for p in ROWS[i + 1].bot if not (p.dev in ("XRDP", "XRDN") and p.term == "a")] if i + 1 < len(ROWS) else []
    return lo + hi


CHPINS = [chpins(i) for i in range(len(ROWS))]
for i, ch in enumerate(CHPINS):
    listed = {e.rstrip("<>") for t in TRACKS[i] for e in t}
    for p, _ in ch:
        if p.net not in listed:
            raise SystemExit(f"channel {i}: {p.dev}.{p.term} on {p.net} has no track")

# every track's pieces: (x1, x2, width) wide and narrow; two entries on one track may not meet
SPANS = {}
for i, tracks in enumerate(TRACKS):
    for t in tracks:
        for e in t:
            net, pins, xs = ends(i, e)
            if not pins and not xs:
                raise SystemExit(f"channel {i}: {e} has nothing to join")
            cur = CURRENT.get((i, net), 0.0)
            allx = [p.x - p.w / 2 for p in pins] + [p.x + p.w / 2 for p in pins] + xs
            pieces = [(min(allx), max(allx), NARROW)]
            if cur or (i, net) in WIDTH:
                wx = [p.x - p.w / 2 for p in pins if p.i] + [p.x + p.w / 2 for p in pins if p.i]
                wx += [x for x in xs if net in SPINE]
                pieces.append((min(wx), max(wx), max(wide(cur), WIDTH.get((i, net), 0.0))))
            SPANS[(i, e)] = pieces
        spans = sorted((SPANS[(i, e)][0][:2], e) for e in t)
        for (a, e1), (b, e2) in zip(spans, spans[1:]):
            if a[1] + 2.0 > b[0]:
                raise SystemExit(f"channel {i}: {e1} and {e2} meet on one track")


def entry(ch, net, x, must=True):
    for t in TRACKS[ch]:
        for e in t:
            if e.rstrip("<>") == net and (e[-1] not in "<>" or (x < 0) == (e[-1] == "<")):
                return e
    if must:
        raise SystemExit(f"channel {ch}: no track for {net} at x = {x}")


def track_w(ch, e, x):
    """The track's width at x: wide where it carries current."""
    return max(w for x1, x2, w in SPANS[(ch, e)] if x1 - 0.01 <= x <= x2 + 0.01)


TY = {}                                                # (channel, entry) -> the track's centre y
RDH = 3.0                                              # RD's stack to the vdd bar: under 1 mV a level


def channel(i, y):
    """Channel i's tracks from y up; returns the y of the row above."""
    y += SPACE
    for t in TRACKS[i]:
        h = max(w for e in t for *_, w in SPANS[(i, e)])
        for e in t:
            TY[(i, e)] = q(y + h / 2)
            for x1, x2, w in SPANS[(i, e)]:
                rect(TOP, "Metal3", x1, TY[(i, e)] - w / 2, x2, TY[(i, e)] + w / 2)
        y += h + SPACE
    return q(y + max([cut_h(p.i, p.w) for p, s in CHPINS[i] if s == "hi"] + [0.8] + [RDH] * (i == 0)))


def stubs(i, y_hi):
    """Each pin of channel i to its track: Metal2 up from below, Metal4 down from above."""
    for p, s in CHPINS[i]:
        e = entry(i, p.net, p.x)
        yc, w = TY[(i, e)], track_w(i, e, p.x)
        a, b = p.x - p.w / 2, p.x + p.w / 2
        if s == "lo":
            rect(TOP, "Metal2", a, p.y, b, yc + w / 2)
            vias(TOP, 2, 3, a, yc - w / 2, b, yc + w / 2)
            n = ncuts(p.w, w)
            layer = "Metal2"
        else:
            h = cut_h(p.i, p.w)
            vias(TOP, 2, 4, a, y_hi - h, b, y_hi - 0.1)
            rect(TOP, "Metal2", a, y_hi - h, b, y_hi)
            rect(TOP, "Metal4", a, yc - w / 2, b, y_hi - 0.1)
            vias(TOP, 3, 4, a, yc - w / 2, b, yc + w / 2)
            n = min(ncuts(p.w, w), ncuts(p.w, h - 0.1))
            layer = "Metal4"
        if p.w * JMAX[layer] < p.i or n * ICUT < p.i:
            raise SystemExit(f"{p.dev}.{p.term}: {p.w} um of {layer} and {n} cuts for {p.i:.2f} mA")


# heights, bottom up
HS = 6.0                                               # the sinks' strap: Metal2 to Metal4, 6.5 mA a half
G1 = q(-HS - 1.5 - RING)                               # guard ring's foot
N1Y = q(G1 - 1.0 - NRING)                              # n-well ring's foot
YBAR2 = q(N1Y - 2.0)
YBAR1 = q(YBAR2 - BAR)
YB = q(YBAR1 - 2.0)                                    # the block's lower edge: the inputs' ports
y = 0.0
for i, r in enumerate(ROWS):
    r.place(r.x1, y)
    if i:
        CHPINS[i - 1] = chpins(i - 1)
        stubs(i - 1, y)
    y = channel(i, r.y2 + (RING + 1.5 + 1.0 + NRING if i == 1 else 0.0))
CHPINS[-1] = chpins(len(ROWS) - 1)
stubs(len(ROWS) - 1, y)
G2 = q(ROWS[1].y2 + 1.0 + RING)                        # guard ring's top

# supplies: bars along the lower edge, spines at both ends, the ports at the bars' middle
for net, (layer, w) in SPINE.items():
    for s in (-1, 1):
        x = s * SPX[net]
        tops = [TY[(i, e)] + track_w(i, e, x) / 2 for i, t in enumerate(TRACKS) for tt in t for e in tt
                if e.rstrip("<>") == net]
        rect(TOP, layer, x - w / 2, YBAR1, x + w / 2, max(tops))
        for i, t in enumerate(TRACKS):
            for tt in t:
                for e in tt:
                    if e.rstrip("<>") == net and (e[-1] not in "<>" or (s < 0) == (e[-1] == "<")):
                        tw = track_w(i, e, x)
                        vias(TOP, 3, METAL.index(layer) + 1, x - w / 2, TY[(i, e)] - tw / 2, x + w / 2, TY[(i, e)] + tw / 2)
# vss: Metal4 to TopMetal1 along the lower edge; vdd: TopMetal2 over it
vias(TOP, 4, 6, -SPX["vss"] - SPINE["vss"][1] / 2, YBAR1, SPX["vss"] + SPINE["vss"][1] / 2, YBAR2)
rect(TOP, "TopMetal2", -SPX["vdd"] - SPINE["vdd"][1] / 2, YBAR1, SPX["vdd"] + SPINE["vdd"][1] / 2, YBAR2)
label(TOP, "TopMetal2", "vdd", -1.0, YBAR1, 1.0, YBAR2)
label(TOP, "Metal4", "vss", -1.0, YBAR1, 1.0, YBAR2)

# RD's vdd straight down to the bar on TopMetal2 (its 11.5 mA), tying the n-well ring on the way
for p in ROWS[1].bot:
    if p.dev in ("XRDP", "XRDN") and p.term == "a":
        a, b = p.x - p.w / 2, p.x + p.w / 2
        vias(TOP, 2, 7, a, ROWS[1].y1 - RDH, b, ROWS[1].y1 - 0.1)
        rect(TOP, "Metal2", a, ROWS[1].y1 - RDH, b, ROWS[1].y1)
        rect(TOP, "TopMetal2", a, YBAR1, b, ROWS[1].y1 - 0.1)
        vias(TOP, 1, 7, a, N1Y + 0.5, b, N1Y + NRING - 0.5)

# the columns and links of the narrow nets
for net, lo, hi in COLUMNS:
    for s in (-1, 1):
        x = s * COLX[net]
        side = [(i, entry(i, net, x, False)) for i in range(lo, hi + 1) if entry(i, net, x, False)]
        ys = [TY[k] for k in side]
        rect(TOP, "Metal4", x - LINK_W / 2, min(ys) - NARROW / 2, x + LINK_W / 2, max(ys) + NARROW / 2)
        for k in side:
            vias(TOP, 3, 4, x - LINK_W / 2, TY[k] - NARROW / 2, x + LINK_W / 2, TY[k] + NARROW / 2)
for net, x, a, b in LINKS:
    ya, yb = TY[(a, entry(a, net, x))], TY[(b, entry(b, net, x))]
    rect(TOP, "Metal4", x - LINK_W / 2, ya - NARROW / 2, x + LINK_W / 2, yb + NARROW / 2)
    for yy in (ya, yb):
        vias(TOP, 3, 4, x - LINK_W / 2, yy - NARROW / 2, x + LINK_W / 2, yy + NARROW / 2)

# the input sinks' strap: their sources, MN0's (Kelvin) and MN1's, out to the vss bar at the middle
mcs = [f for f in ROWS[0].frames if f[0].startswith("XMCS")]
SX1, SX2 = min(f[1] for f in mcs), max(f[2] for f in mcs)
vias(TOP, 2, 4, SX1, -HS, SX2, 0.0)
EXW = 7.0                                              # the strap's way out: 13 mA
vias(TOP, 2, 4, -EXW / 2, YBAR1, EXW / 2, -HS)
vias(TOP, 1, 2, -EXW / 2, G1 + 0.1, EXW / 2, G1 + RING - 0.1)       # the guard ring tied here

# guard ring (p+, vss) round the input rows, n-well ring (vdd) outside it
RX1, RX2 = -RINGX, RINGX
for x1, y1, x2, y2 in [(RX1, G1, RX2, G1 + RING), (RX1, G2 - RING, RX2, G2),
                       (RX1, G1, RX1 + RING, G2), (RX2 - RING, G1, RX2, G2)]:
    rect(TOP, "Activ", x1, y1, x2, y2)
    rect(TOP, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect(TOP, "Metal1", x1, y1, x2, y2)
for x1, y1, x2, y2 in [(RX1, G1, RX2, G1 + RING), (RX1, G2 - RING, RX2, G2)]:
    cuts(TOP, "Cont", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.16, 0.26)
for x1, x2 in [(RX1, RX1 + RING), (RX2 - RING, RX2)]:
    cuts(TOP, "Cont", x1 + 0.1, G1 + RING + 0.4, x2 - 0.1, G2 - RING - 0.4, 0.16, 0.26)
N1, N2 = RX1 - 1.0 - NRING, RX2 + 1.0 + NRING
N2Y = G2 + 1.0 + NRING
for x1, y1, x2, y2 in [(N1, N1Y, N2, N1Y + NRING), (N1, N2Y - NRING, N2, N2Y),
                       (N1, N1Y, N1 + NRING, N2Y), (N2 - NRING, N1Y, N2, N2Y)]:
    rect(TOP, "NWell", x1, y1, x2, y2)
    rect(TOP, "Activ", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
    rect(TOP, "Metal1", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
for x1, y1, x2, y2 in [(N1, N1Y, N2, N1Y + NRING), (N1, N2Y - NRING, N2, N2Y)]:
    cuts(TOP, "Cont", x1 + 0.6, y1 + 0.6, x2 - 0.6, y2 - 0.6, 0.16, 0.26)
for x1, x2 in [(N1, N1 + NRING), (N2 - NRING, N2)]:
    cuts(TOP, "Cont", x1 + 0.6, N1Y + NRING + 0.4, x2 - 0.6, N2Y - NRING - 0.4, 0.16, 0.26)

# the inputs: pad port -> RS on Metal3, vss lines beside it, a vss Metal2 plate under it
for p in ROWS[0].bot:
    if p.net in ("padp", "padn"):
        a, b = p.x - p.w / 2, p.x + p.w / 2
        vias(TOP, 2, 3, a, -0.8, b, 0.0)
        rect(TOP, "Metal3", a, YB, b, 0.0)
        label(TOP, "Metal3", p.net, a, YB, b, YB + p.w)
        for sx in (a - 2 * SHIELD, b + SHIELD):
            vias(TOP, 2, 3, sx, YB, sx + SHIELD, G1 + RING)
            vias(TOP, 3, 4, sx, YBAR1, sx + SHIELD, YBAR2)
        rect(TOP, "Metal2", a - 2 * SHIELD, YB, b + 2 * SHIELD, G1 + RING)
    elif not (p.net == "vss" and (p.dev.startswith("XMCS") or p.dev in ("XMN0", "XMN1"))):
        raise SystemExit(f"row 0 has a bottom pin {p.dev}.{p.term} of {p.net}: it has no channel below")

# the remaining ports: ib on its column's top, the outputs mid-way along their wide tracks
x = -COLX["ib"]
yt = max(TY[(i, e)] for i, t in enumerate(TRACKS) for tt in t for e in tt if e.rstrip("<>") == "ib")
label(TOP, "Metal4", "ib", x - LINK_W / 2, yt - 1.0, x + LINK_W / 2, yt)
for n in ("outp", "outn"):
    e = entry(3, n, -1)
    x1, x2, w = SPANS[(3, e)][-1]
    xm = q((x1 + x2) / 2)
    label(TOP, "Metal3", n, xm - 0.5, TY[(3, e)] - w / 2, xm + 0.5, TY[(3, e)] + w / 2)

(bx1, by1), (bx2, by2) = TOP.bounding_box()
rect(TOP, "prBoundary", bx1 - 1.0, by1, bx2 + 1.0, by2 + 1.0)
lib = gdstk.Library("rx_fe", unit=1e-6, precision=1e-9)
lib.add(TOP, *TOP.dependencies(True))
lib.write_gds(OUT)
print(f"{OUT}: {bx2 - bx1 + 2.0:.1f} x {by2 - by1 + 1.0:.1f} um")


# resistance ledger of the paths over 1 mA, the P half (the N half is its mirror)
LEDGER = []                                            # path, piece, layer, w, l, cuts, ohm, mA, mV


def piece(path, what, layer, w, l, i, cuts=0, par=1, mv=None):
    """A piece of a path: its resistance, and a check that the kit's density rule holds."""
    r = CUTRI[layer][0] / cuts if cuts else RSQ[layer] * l / w / par
    room = cuts * CUTRI[layer][1] if cuts else w * JMAX[layer] * par
    if room < i - 1e-9:
        raise SystemExit(f"{path}, {what}: {room:.2f} mA allowed, {i:.2f} mA carried")
    LEDGER.append((path, what, layer, w, l, cuts, r, i, r * i if mv is None else mv))


def line(inj, w, layer, par=1):
    """A track fed and tapped at points (x, mA in): its length, largest current and the most
    voltage between two of its points (mV)."""
    inj = sorted(inj)
    v, vs, run, imax = 0.0, [0.0], 0.0, 0.0
    for (xa, ia), (xb, _) in zip(inj, inj[1:]):
        run += ia
        v -= run * RSQ[layer] * (xb - xa) / w / par
        vs.append(v)
        imax = max(imax, abs(run))
    return inj[-1][0] - inj[0][0], imax, max(vs) - min(vs)


def find(dev, term, row, side):
    return [p for p in (ROWS[row].top if side == "top" else ROWS[row].bot) if p.dev == dev and p.term == term]


def part_of(dev):
    return [f[3] for r in ROWS for f in r.frames if f[0] == dev][0]


def ncuts_top(v, w, h):
    """TopVia1 (v = 5) or TopVia2 (6) cuts in a w by h box of metal."""
    size, space, e = CUTS[v]
    n = lambda s: max(1, int((s - 2 * e + space) / (size + space) + 1e-6))
    return n(w) * n(h)


def pad_cuts(dev):
    w, h = part_of(dev).pad
    return ncuts(w, h)


def ledger():
    i1 = DEVI["XM1"] / 4                                # an M1 segment at 11.5 mA
    ic = DEVI["XMCS"] / 4
    # vdd to RD
    rd = find("XRDP", "a", 1, "bot")[0]
    n = ncuts(rd.w, RDH - 0.1)
    path = "vdd: port to RDP"
    piece(path, "bar, port to RD's drop", "TopMetal2", BAR, abs(rd.x), rd.i + 3.5)
    piece(path, "drop", "TopMetal2", rd.w, ROWS[1].y1 - YBAR2, rd.i)
    piece(path, "TopVia2", "TopVia2", 0, 0, rd.i, ncuts_top(6, rd.w, RDH - 0.1))
    piece(path, "TopVia1", "TopVia1", 0, 0, rd.i, ncuts_top(5, rd.w, RDH - 0.1))
    for v in (4, 3, 2):
        piece(path, f"Via{v}", "Via", 0, 0, rd.i, n)
    piece(path, "RD's pin", "Metal2", rd.w, 1.0, rd.i)
    piece(path, "Via1 on RD's contacts", "Via", 0, 0, rd.i, pad_cuts("XRDP"))
    # d1: RD to M1's drains
    path = "d1p: RDP to M1P's drains"
    rt = find("XRDP", "b", 1, "top")[0]
    y = TY[(1, "d1p")]
    tw = track_w(1, "d1p", rt.x)
    piece(path, "Via1 on RD's contacts", "Via", 0, 0, rt.i, pad_cuts("XRDP"))
    piece(path, "RD's pin and stub", "Metal2", rt.w, y - rt.y + 1.0, rt.i)
    piece(path, "Via2", "Via", 0, 0, rt.i, ncuts(rt.w, tw))
    drains = find("XM1P", "d", 1, "top")
    l, imax, mv = line([(rt.x, rt.i)] + [(p.x, -i1) for p in drains], tw, "Metal3")
    piece(path, "track", "Metal3", tw, l, imax, mv=mv)
    d = drains[0]
    piece(path, "an M1 segment's drain stub", "Metal2", d.w, y - d.y, i1)
    piece(path, "its Via2", "Via", 0, 0, i1, ncuts(d.w, tw))
    # x: M1's sources, the sinks' drains, RS
    path = "xp: M1P's sources to MCSP and RSP"
    y = TY[(0, "xp")]
    tw = track_w(0, "xp", 0.0)
    s = find("XM1P", "s", 1, "bot")[0]
    h = cut_h(i1, s.w)
    for v in (2, 3):
        piece(path, f"an M1 segment's source, Via{v}", "Via", 0, 0, i1, ncuts(s.w, h - 0.1))
    piece(path, "its Metal4 stub", "Metal4", s.w, ROWS[1].y1 - y, i1)
    piece(path, "its Via3 on the track", "Via", 0, 0, i1, ncuts(s.w, tw))
    rs = find("XRSP", "b", 0, "top")[0]
    inj = [(p.x, i1) for p in find("XM1P", "s", 1, "bot")] + [(p.x, -ic) for p in find("XMCSP", "d", 0, "top")]
    l, imax, mv = line(inj + [(rs.x, -rs.i)], tw, "Metal3")
    piece(path, "track, at -5 mA of line current", "Metal3", tw, l, imax, mv=mv)
    md = find("XMCSP", "d", 0, "top")[0]
    piece(path, "a sink segment's drain stub", "Metal2", md.w, y - md.y, ic)
    piece(path, "its Via2", "Via", 0, 0, ic, ncuts(md.w, tw))
    piece(path, "RS's stub", "Metal2", rs.w, y - rs.y + 1.0, rs.i)
    piece(path, "its Via2", "Via", 0, 0, rs.i, ncuts(rs.w, tw))
    piece(path, "Via1 on RS's contacts", "Via", 0, 0, rs.i, pad_cuts("XRSP"))
    # the pad line
    path = "padp: port to RSP"
    rb = find("XRSP", "a", 0, "bot")[0]
    piece(path, "Metal3 line", "Metal3", rb.w, -YB, rb.i)
    piece(path, "Via2", "Via", 0, 0, rb.i, ncuts(rb.w, 0.8))
    piece(path, "Via1 on RS's contacts", "Via", 0, 0, rb.i, pad_cuts("XRSP"))
    # the sinks' return
    path = "vss: MCS's sources to the port"
    srcs = [p for p in ROWS[0].bot if p.dev.startswith("XMCS")]
    l, imax, mv = line([(p.x, ic) for p in srcs] + [(0.0, -ic * len(srcs))], HS, "Metal2", par=3)
    piece(path, "strap, Metal2 to Metal4, to MN0's source", "Metal2", HS, l, imax, par=3, mv=mv)
    piece(path, "way out, Metal2 to Metal4", "Metal2", EXW, -HS - YBAR2, ic * len(srcs), par=3)
    piece(path, "Via3 to the bar", "Via", 0, 0, ic * len(srcs), ncuts(EXW, BAR))
    # the booster: RB from vdd, MB to vss
    rbp = find("XRBP", "a", 2, "bot")[0]
    y = TY[(1, "vdd")]
    tw = track_w(1, "vdd", rbp.x)
    path = "vdd: port to RBP"
    piece(path, "bar, port to the spine", "TopMetal2", BAR, SPX["vdd"], 3.5)
    piece(path, "spine", "TopMetal2", SPINE["vdd"][1], y - YBAR2, 3.5)
    piece(path, "TopVia2 at the spine", "TopVia2", 0, 0, rbp.i, ncuts_top(6, SPINE["vdd"][1], tw))
    piece(path, "TopVia1 at the spine", "TopVia1", 0, 0, rbp.i, ncuts_top(5, SPINE["vdd"][1], tw))
    for v in (4, 3):
        piece(path, f"Via{v} at the spine", "Via", 0, 0, rbp.i, ncuts(SPINE["vdd"][1], tw))
    piece(path, "track", "Metal3", tw, SPX["vdd"] - abs(rbp.x), rbp.i)
    h = cut_h(rbp.i, rbp.w)
    piece(path, "Via3 to RB's stub", "Via", 0, 0, rbp.i, ncuts(rbp.w, tw))
    piece(path, "RB's Metal4 stub", "Metal4", rbp.w, ROWS[2].y1 - y, rbp.i)
    for v in (3, 2):
        piece(path, f"Via{v} under RB", "Via", 0, 0, rbp.i, ncuts(rbp.w, h - 0.1))
    piece(path, "Via1 on RB's contacts", "Via", 0, 0, rbp.i, pad_cuts("XRBP"))
    path = "bdp: RBP to MBP"
    rbt, mbd = find("XRBP", "b", 2, "top")[0], find("XMBP", "d", 2, "top")[0]
    y = TY[(2, "bdp")]
    tw = track_w(2, "bdp", mbd.x)
    piece(path, "Via1 on RB's contacts", "Via", 0, 0, rbt.i, pad_cuts("XRBP"))
    piece(path, "RB's stub", "Metal2", rbt.w, y - rbt.y + 1.0, rbt.i)
    piece(path, "its Via2", "Via", 0, 0, rbt.i, ncuts(rbt.w, tw))
    piece(path, "track", "Metal3", tw, abs(rbt.x - mbd.x), rbt.i)
    piece(path, "MB's drain stub", "Metal2", mbd.w, y - mbd.y, mbd.i)
    piece(path, "its Via2", "Via", 0, 0, mbd.i, ncuts(mbd.w, tw))
    path = "vss: MBP to the port"
    mbs = find("XMBP", "s", 2, "bot")[0]
    y = TY[(1, "vss")]
    tw = track_w(1, "vss", mbs.x)
    h = cut_h(mbs.i, mbs.w)
    for v in (2, 3):
        piece(path, f"Via{v} under MB", "Via", 0, 0, mbs.i, ncuts(mbs.w, h - 0.1))
    piece(path, "MB's Metal4 stub", "Metal4", mbs.w, ROWS[2].y1 - y, mbs.i)
    piece(path, "its Via3", "Via", 0, 0, mbs.i, ncuts(mbs.w, tw))
    piece(path, "track", "Metal3", tw, SPX["vss"] - abs(mbs.x), mbs.i)
    for v in (3, 4):
        piece(path, f"Via{v} at the spine", "Via", 0, 0, mbs.i, ncuts(SPINE["vss"][1], tw))
    piece(path, "TopVia1 at the spine", "TopVia1", 0, 0, mbs.i, ncuts_top(5, SPINE["vss"][1], tw))
    piece(path, "spine", "TopMetal1", SPINE["vss"][1], y - YBAR1, 3.5)
    piece(path, "bar, spine to the port (TopMetal1)", "TopMetal1", BAR, SPX["vss"], 3.5)
    # the upper rows' supplies, at the bias row's channel
    for net, layer in (("vdd", "TopMetal2"), ("vss", "TopMetal1")):
        path = f"{net}: port to the bias row (channel 4)"
        piece(path, "bar", layer, BAR, SPX[net], 3.5)
        piece(path, "spine", layer, SPINE[net][1], TY[(4, net)] - YBAR1, 3.5)
    return LEDGER


ledger()
if "--ledger" in sys.argv:
    print("| path | piece | layer | w (um) | l (um) | cuts | R (ohm) | I (mA) | IR (mV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    last = None
    for path, what, layer, w, l, n, r, i, mv in LEDGER + [(None,) * 9]:
        if path != last and last is not None:
            tot = sum(x[8] for x in LEDGER if x[0] == last)
            print(f"| {last} | total | | | | | | | **{tot:.1f}** |")
        if path is None:
            break
        last = path
        geo = ("", "", str(n)) if n else (f"{w:.2f}", f"{l:.1f}", "")
        print(f"| {path} | {what} | {'Via' if n else layer} | {geo[0]} | {geo[1]} | {geo[2]} | {r:.3f} | {i:.2f} | {mv:.2f} |")
