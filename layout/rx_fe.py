"""rx_fe layout: the kit's PCells placed in rows, wired through channels between the rows.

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

# ---- layers (IHP SG13G2) ----
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "NWell": (31, 0), "prBoundary": (189, 0)}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}   # Via n joins Metal n and n + 1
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
    """Metal lo..hi (1..5) joined in the box: cut arrays 0.05 inside each metal."""
    for m in range(lo, hi + 1):
        rect(cell, METAL[m - 1], x1, y1, x2, y2)
    for m in range(lo + 1, hi + 1):
        cuts(cell, VIA[m - 1], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.19, 0.29)


def pcell(name, **params):
    c = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if c is None:
        raise SystemExit(f"no PCell {name} {params}")
    return c


def bbox_of(cell, layer):
    return db.Region(cell.begin_shapes_rec(LI[layer])).bbox().to_dtype(ly.dbu)


# ---- the schematic: device name -> (model, nets, parameters) ----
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


# ---- device cells: each brings its terminals to Metal2 stubs on its top or bottom edge ----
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
    return finish(Part(c, pins), (bb.left - 0.3, bot, bb.right + 0.3, top))


def cmim(tag, w, l, tside="top", bside="bot"):
    """A MIM capacitor: bottom plate (Metal5) through a tab above or below the plate, top plate
    (TopMetal1) through a tab out of its right side to TopVia1 on a Metal5 island, then the via
    stack to Metal2, up or down."""
    dev = pcell("cmim", w=f"{w}u", l=f"{l}u")
    c = ly.create_cell(tag)
    c.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
    top, bot = l + 3.2, -3.2
    pins = []
    bx = w / 2
    if bside == "bot":
        rect(c, "Metal5", bx - 1.0, -2.6, bx + 1.0, -0.6)
        vias(c, 2, 5, bx - 1.0, -2.6, bx + 1.0, -1.2)
        rect(c, "Metal2", bx - 1.0, bot, bx + 1.0, -1.2)
    else:
        rect(c, "Metal5", bx - 1.0, l + 0.6, bx + 1.0, l + 2.6)
        vias(c, 2, 5, bx - 1.0, l + 1.2, bx + 1.0, l + 2.6)
        rect(c, "Metal2", bx - 1.0, l + 1.2, bx + 1.0, top)
    pins.append(("b", bx, bside, 2.0))
    tm = bbox_of(dev, "TopMetal1")          # the top plate, inset by the PCell's Vmim grid
    ix = w + 2.4                        # the island, 1 um clear of the bottom plate
    iy = tm.top - 1.84 if tside == "top" else tm.bottom + 0.16
    rect(c, "TopMetal1", tm.right - 1.0, iy - 0.16, w + 3.2, iy + 1.84)
    rect(c, "Metal5", ix - 0.8, iy, ix + 0.8, iy + 1.6)
    cuts(c, "TopVia1", ix - 0.21, iy + 0.59, ix + 0.21, iy + 1.01, 0.42, 0.42)
    vias(c, 2, 5, ix - 0.8, iy, ix + 0.8, iy + 1.6)
    if tside == "top":
        rect(c, "Metal2", ix - 0.8, iy, ix + 0.8, top)
    else:
        rect(c, "Metal2", ix - 0.8, bot, ix + 0.8, iy + 1.6)
    pins.append(("t", ix, tside, 1.6))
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



# ---- the schematic's devices as parts ----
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
        return out, dict(zip("dgsb", nets))
    if model in ("rppd", "rhigh"):
        return [rppd(tag, um(p["w"]), um(p["l"]), b, kind=model, **o)], {"a": nets[0], "b": nets[1]}
    if model == "cap_cmim":
        return [cmim(tag, um(p["w"]), um(p["l"]), **o)], {"t": nets[0], "b": nets[1]}
    raise SystemExit(f"{name}: no part for {model}")


TOP = gdstk.Cell("rx_fe")
NPTAP = [0]


def tie(h=1.0):
    NPTAP[0] += 1
    return [ptap(f"ptap{NPTAP[0]}", 1.0, h)], {"s": "vss"}


# A placed part: (part, netmap, mirror x, mirror y) -> instance and pins (net, x, side, width).
class Row:
    def __init__(self, items, gap=1.2):
        self.items, self.gap = items, gap
        self.width = sum(p.x2 - p.x1 for p, *_ in items) + gap * (len(items) - 1)
        self.height = max(p.y2 - p.y1 for p, *_ in items)

    def place(self, x0, y0, draw=True):
        self.x1, self.y1, self.y2 = x0, y0, y0 + self.height
        self.top, self.bot = [], []
        x = x0
        for part, nets, mx, my in self.items:
            fx1, fx2 = (-part.x2, -part.x1) if mx else (part.x1, part.x2)
            fy1, fy2 = (-part.y2, -part.y1) if my else (part.y1, part.y2)
            # mirror about y (mx), about x (my), both: a half turn
            refl, rot = {(0, 0): (False, 0), (1, 0): (True, 180), (0, 1): (True, 0), (1, 1): (False, 180)}[(mx, my)]
            if draw:
                TOP.add(gdstk.Reference(CELLS[part.cell.name], (q(x - fx1), q(y0 - fy1)),
                                        rotation=math.radians(rot), x_reflection=refl))
            for term, px, side, w in part.pins:
                gx = (-px if mx else px) + x - fx1
                side = {"top": "bot", "bot": "top"}[side] if my else side
                net = nets[term]
                if side == "top":
                    if draw:
                        rect(TOP, "Metal2", gx - w / 2, y0 + fy2 - fy1, gx + w / 2, self.y2)
                    self.top.append((net, q(gx), w))
                else:
                    self.bot.append((net, q(gx), w))
            x += fx2 - fx1 + self.gap
        self.x2 = x - self.gap


def item(name, mx=0, my=0, **o):
    ps, nets = parts(name, **o)
    return [(p, nets, mx, my) for p in ps]


def halves(names, centre=(), gap=1.2, **opts):
    """A row: the P half's devices left to right, the centre, the N half's mirrored on the right."""
    left, right = [], []
    for n in names:
        if n == "TIE":                      # a substrate tie on each side (LU.b: 20 um)
            left, right = left + ties(), ties() + right
            continue
        o = dict(opts.get(n, {}))
        my = o.pop("my", 0)
        left += item(n, 0, my, **o)
        right = item(n[:-1] + "N", 1, my, **o)[::-1] + right
    return Row(left + list(centre) + right, gap)


def interleave(p, n, k, order, my=0, **o):
    """Segments of a P/N pair in the given order of 'A' (P) and 'B' (N): common centroid."""
    a, na = parts(p, k=k, **o)
    b, nb = parts(n, k=k, **o)
    out, ia, ib = [], iter(a), iter(b)
    for ch in order:
        out.append((next(ia), na, 0, my) if ch == "A" else (next(ib), nb, 0, my))
    return out


def ties(h=1.0):
    ps, nets = tie(h)
    return [(ps[0], nets, 0, 0)]


# ---- floorplan: rows from the pads upward (doc/notes/layout-rx_fe.md) ----
R = {"my": 1}                                          # pins face down
ROWS = [
    # input sinks MCS, ABBA twice, between the series terminations
    halves(["XRSP"], interleave("XMCSP", "XMCSN", 4, "ABBAABBA", dpin=3.0, spin=3.0, m3=True)),
    # common-gate inputs M1, ABBA twice, loads RD at the ends
    halves(["XRDP"], interleave("XM1P", "XM1N", 4, "ABBAABBA", dpin=3.0, spin=3.0, m3=True)),
    # the coupling capacitors, each between the channels of the nets it joins; R2 outermost
    halves(["XR2P", "XC2P", "XCGP", "XC1P", "XC3P", "XC4P"], gap=2.0,
           **{"XR2P": {"b": 3}, "XCGP": {"tside": "bot"}, "XC1P": {"tside": "bot", "bside": "top"},
              "XC3P": {"tside": "bot", "bside": "top"}, "XC4P": {"bside": "top"}}),
    # gate resistors outermost, booster, active inductor (CA, ML, RG, RP, MA), gain-stage loads,
    # follower source, then the gain stage (M3 ABBA) and the follower (MS ABBA), pins of both down
    halves(["XR1P", "XR3P", "XR4P", "TIE", "XMBP", "XRBP", "XCAP", "TIE", "XMLP", "XRGP", "XRPP", "XMAP",
            "XRLP", "XRT3P", "XMP3P"],
           ties() + interleave("XM3P", "XM3N", 2, "ABBA", my=1) + ties()
           + interleave("XMSP", "XMSN", 2, "ABBA", my=1) + ties(), gap=1.5,
           **{"XR1P": {"b": 9}, "XR3P": {"b": 11}, "XR4P": {"b": 11}, "XMBP": R, "XRBP": R, "XRLP": R,
              "XRT3P": R, "XRGP": {"flat": True, "my": 1}, "XCAP": {"bside": "top"}}),
]
# degeneration capacitors CT at the ends of the bias row
BIAS = ["XRTOP", "XRD0", "XMN0", "XMN1", "XMP0", "XMP2", "XM3R", "XRTR", "XMP1", "XM1R", "XRX"]
ROWS.append(halves(["XCTP"], ties() + sum((item(n, b=(3 if n == "XRTOP" else 0)) for n in BIAS), []) + ties(),
                   gap=1.5, **{"XCTP": {"tside": "bot"}}))


# ---- wiring: one Metal3 track a net in each channel between rows; Metal2 up from the row below,
# Metal4 down from the row above; nets met in several channels climb a Metal4 trunk at the edge ----
TRACK = {"vdd": 3.0, "vss": 3.0, "xp": 2.5, "xn": 2.5, "d1p": 2.5, "d1n": 2.5}   # mA nets (um)
SPACE = 1.2                                            # track space: Metal3/4 wide-line rule and less coupling
PAD = 0.8                                              # landing strip of the pins from above
RING = 1.2                                             # guard-ring width
NRING = 2.0                                            # n-well ring outside it
SHIELD = 1.0                                           # input shield lines and their gap
HALF = {n: d[-1] for d in DEV for n in DEV[d][1] if d[-1] in "PN" and d[:-1] + "PN"[d[-1] == "P"] in DEV}


def tw(net):
    return TRACK.get(net, 0.5)


# the device cells, as KLayout drew them, into gdstk
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(DEVICES)
CELLS = {c.name: c for c in gdstk.read_gds(DEVICES).cells}

for r in ROWS:
    r.place(-r.width / 2, 0.0, draw=False)
X1, X2 = min(r.x1 for r in ROWS), max(r.x2 for r in ROWS)
RX1, RX2 = min(r.x1 for r in ROWS[:2]) - 1.5 - RING, max(r.x2 for r in ROWS[:2]) + 1.5 + RING   # guard ring


# channels: channel i lies above row i; its pins (net, x, width, 'lo' | 'hi')
CH = [[(n, x, w, "lo") for n, x, w in ROWS[i].top] +
      ([(n, x, w, "hi") for n, x, w in ROWS[i + 1].bot] if i + 1 < len(ROWS) else []) for i in range(len(ROWS))]
seen = {}
for i, ch in enumerate(CH):
    for n, *_ in ch:
        seen.setdefault(n, set()).add(i)
TRUNK_NETS = sorted(n for n, s in seen.items() if len(s) > 1 or n in ("vdd", "vss"))
TRUNK = {}                                             # net -> list of x
xl, xr = min(X1, RX1 - 1.0 - NRING) - 1.5, max(X2, RX2 + 1.0 + NRING) + 1.5
for n in TRUNK_NETS:
    sides = "LR" if n in ("vdd", "vss") else ("R" if HALF.get(n) == "N" else "L")
    TRUNK[n] = []
    if "L" in sides:
        TRUNK[n].append(q(xl - tw(n) / 2))
        xl -= tw(n) + SPACE
    if "R" in sides:
        TRUNK[n].append(q(xr + tw(n) / 2))
        xr += tw(n) + SPACE

# row heights and the channels' tracks, bottom up
y = 0.0
TRACKS = {}                                            # net -> [(y1, y2, x1, x2)]
for i, (r, ch) in enumerate(zip(ROWS, CH)):
    r.place(r.x1, y)
    y = r.y2 + (RING + 1.5 if i == 1 else 0.0) + SPACE  # row 1 is closed by the guard ring's top side
    spans = {}
    for n, x, w, _ in ch:
        a, b = spans.get(n, (x - w / 2, x + w / 2))
        spans[n] = (min(a, x - w / 2), max(b, x + w / 2))
    for n in spans:
        for tx in TRUNK.get(n, []):
            a, b = spans[n]
            spans[n] = (min(a, tx - tw(n) / 2), max(b, tx + tw(n) / 2))
    tracks = []                                        # [(right end, [nets])], left-edge packing
    for n in sorted(spans, key=lambda k: spans[k][0]):
        for t in tracks:
            if t[0] + SPACE + 0.5 < spans[n][0]:
                t[0] = spans[n][1]
                t[1].append(n)
                break
        else:
            tracks.append([spans[n][1], [n]])
    ty = {}
    for _, nets in tracks:
        h = max(tw(n) for n in nets)
        for n in nets:
            a, b = spans[n]
            ty[n] = (y, y + h)
            rect(TOP, "Metal3", a, y, b, y + h)
            TRACKS.setdefault(n, []).append((y, y + h, a, b))
        y += h + SPACE
    y_hi = y + (PAD if any(s == "hi" for *_, s in ch) else 0.0)
    for n, x, w, s in ch:
        t1, t2 = ty[n]
        if s == "lo":
            rect(TOP, "Metal2", x - w / 2, r.y2, x + w / 2, t2)
            vias(TOP, 2, 3, x - w / 2, t1, x + w / 2, t2)
        else:
            vias(TOP, 2, 4, x - w / 2, y_hi - PAD, x + w / 2, y_hi - 0.1)
            rect(TOP, "Metal2", x - w / 2, y_hi - PAD, x + w / 2, y_hi)
            rect(TOP, "Metal4", x - w / 2, t1, x + w / 2, y_hi - 0.1)
            vias(TOP, 3, 4, x - w / 2, t1, x + w / 2, t2)
    y = y_hi
Y2 = y

# guard ring round the input rows (p+ substrate ties), Metal2 on its sides and foot
G1 = ROWS[0].y1 - 1.5 - RING
G2 = ROWS[1].y2 + 1.0 + RING
for x1, y1, x2, y2, m2 in [(RX1, G1, RX2, G1 + RING, True), (RX1, G2 - RING, RX2, G2, False),
                           (RX1, G1, RX1 + RING, G2, True), (RX2 - RING, G1, RX2, G2, True)]:
    rect(TOP, "Activ", x1, y1, x2, y2)
    rect(TOP, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect(TOP, "Metal1", x1, y1, x2, y2)
for x1, y1, x2, y2 in [(RX1, G1, RX2, G1 + RING), (RX1, G2 - RING, RX2, G2)]:
    cuts(TOP, "Cont", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.16, 0.26)
for x1, y1, x2, y2 in [(RX1, G1 + RING + 0.4, RX1 + RING, G2 - RING - 0.4), (RX2 - RING, G1 + RING + 0.4, RX2, G2 - RING - 0.4)]:
    cuts(TOP, "Cont", x1 + 0.1, y1, x2 - 0.1, y2, 0.16, 0.26)
# the input sinks' sources straight down into the ring's foot
for n, x, w in ROWS[0].bot:
    if n == "vss":
        rect(TOP, "Metal2", x - w / 2, G1 + 0.1, x + w / 2, ROWS[0].y1)
# the ring's foot reaches both vss trunks
vias(TOP, 1, 2, RX1, G1, RX2, G1 + RING)
for tx in TRUNK["vss"]:
    a, b = min(tx - tw("vss") / 2, RX1), max(tx + tw("vss") / 2, RX2)
    rect(TOP, "Metal2", a, G1, b, G1 + RING)
    vias(TOP, 2, 4, tx - tw("vss") / 2, G1, tx + tw("vss") / 2, G1 + RING)
for x1, x2 in [(RX1, RX1 + RING), (RX2 - RING, RX2)]:
    vias(TOP, 1, 2, x1, G1 + RING + 0.4, x2, G2 - RING - 0.4)

# n-well ring (vdd) outside the p+ ring: minority carriers from the substrate
N1, N2 = RX1 - 1.0 - NRING, RX2 + 1.0 + NRING
M1_, M2_ = G1 - 1.0 - NRING, G2 + 1.0 + NRING
for x1, y1, x2, y2 in [(N1, M1_, N2, M1_ + NRING), (N1, M2_ - NRING, N2, M2_),
                       (N1, M1_, N1 + NRING, M2_), (N2 - NRING, M1_, N2, M2_)]:
    rect(TOP, "NWell", x1, y1, x2, y2)
    rect(TOP, "Activ", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
    rect(TOP, "Metal1", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
for x1, y1, x2, y2 in [(N1, M1_, N2, M1_ + NRING), (N1, M2_ - NRING, N2, M2_)]:
    cuts(TOP, "Cont", x1 + 0.6, y1 + 0.6, x2 - 0.6, y2 - 0.6, 0.16, 0.26)
for x1, x2 in [(N1, N1 + NRING), (N2 - NRING, N2)]:
    cuts(TOP, "Cont", x1 + 0.6, M1_ + NRING + 0.4, x2 - 0.6, M2_ - NRING - 0.4, 0.16, 0.26)
    for t1, t2, a, b in TRACKS["vdd"]:
        if M1_ + NRING < t1 and t2 < M2_ - NRING and a <= x1 and x2 <= b:
            vias(TOP, 1, 3, x1 + 0.5, t1, x2 - 0.5, t2)

# input route: pad port -> RS on Metal3, vss lines beside it and Metal2 under it
YB = G1 - 6.0
for n, x, w in ROWS[0].bot:
    if n in ("padp", "padn"):
        vias(TOP, 2, 3, x - w / 2, ROWS[0].y1 - 0.8, x + w / 2, ROWS[0].y1)
        rect(TOP, "Metal2", x - w / 2, ROWS[0].y1 - 0.8, x + w / 2, ROWS[0].y1)
        rect(TOP, "Metal3", x - w / 2, YB, x + w / 2, ROWS[0].y1)
        label(TOP, "Metal3", n, x - w / 2, YB, x + w / 2, YB + w)
        for sx in (x - w / 2 - SHIELD - SHIELD, x + w / 2 + SHIELD):
            rect(TOP, "Metal3", sx, YB, sx + SHIELD, G1 + RING)
            vias(TOP, 2, 3, sx, G1, sx + SHIELD, G1 + RING)
        rect(TOP, "Metal2", x - w / 2 - 2 * SHIELD, YB, x + w / 2 + 2 * SHIELD, G1 + RING)
    elif n != "vss":
        raise SystemExit(f"row 0 has a bottom pin of {n}: it has no channel below")

# trunks, and the ports on them
for n, xs in TRUNK.items():
    ys = [t for t in TRACKS.get(n, [])]
    for tx in xs:
        y1 = min([t[0] for t in ys] + ([G1] if n == "vss" else []))
        y2 = max(t[1] for t in ys)
        rect(TOP, "Metal4", tx - tw(n) / 2, y1, tx + tw(n) / 2, y2)
        for t1, t2, a, b in ys:
            if a <= tx <= b:
                vias(TOP, 3, 4, tx - tw(n) / 2, t1, tx + tw(n) / 2, t2)
for n in ("vdd", "vss", "ib", "outp", "outn"):
    if n in TRUNK:
        tx = TRUNK[n][0]
        y2 = max(t[1] for t in TRACKS[n])
        label(TOP, "Metal4", n, tx - tw(n) / 2, y2 - tw(n), tx + tw(n) / 2, y2)
    else:
        t1, t2, a, b = TRACKS[n][0]
        label(TOP, "Metal3", n, a, t1, a + (t2 - t1), t2)

(bx1, by1), (bx2, by2) = TOP.bounding_box()
rect(TOP, "prBoundary", bx1 - 1.0, by1, bx2 + 1.0, by2 + 1.0)
lib = gdstk.Library("rx_fe", unit=1e-6, precision=1e-9)
lib.add(TOP, *TOP.dependencies(True))
lib.write_gds(OUT)
print(f"{OUT}: {bx2 - bx1:.1f} x {by2 - by1:.1f} um, {len(TRUNK)} trunks")
