"""fe_ac's operating-point figures, read from ngspice's `show` tables and the run's netlist.

Each transistor of the netlist (the schematic's, or the extracted one's fingers) is matched to its
schematic device by its model, gate and source/drain nets, so the figures are the same on both.
"""
import os
import re
import sys

SCHEMATIC = "spice/rx_fe.spice"


def fail(msg):
    print(f"fe_op: {msg}", file=sys.stderr)
    sys.exit(1)


def subckt_devices(text):
    """name -> (model, nets) of every X line inside .subckt rx_fe (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    body, inside = {}, False
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            inside = w[1].lower() == "rx_fe"
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside and w[0][0] in "xX":
            pos = [t for t in w[1:] if "=" not in t]
            body[w[0].lower()] = (pos[-1].lower(), [n.lower().split("__")[0] for n in pos[:-1]])
    return body


def key(model, nets):
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        d, g, s = nets[:3]
        return (model, g, frozenset((d, s)))
    if model == "cap_cmim":
        return (model, frozenset(nets[:2]))
    return None


def show_table(path):
    """device -> {param: value} from `show : p1 p2 ... > file` (columns of devices)."""
    if not os.path.isfile(path):
        fail(f"{path} was not written")
    out, names = {}, []
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "device":
            names = w[1:]
            for n in names:
                out.setdefault(n.lower(), {})
            continue
        if not names or len(w) != len(names) + 1 or w[0] == "model":
            continue
        for n, v in zip(names, w[1:]):
            try:
                out[n.lower()][w[0]] = float(v)
            except ValueError:
                pass
    if not out:
        fail(f"{path} holds no device")
    return out


def instance(dev):
    """n.xdut.x12.nsg13_lv_nmos or c.xdut.x3.c1 -> x12 / x3 (devices of rx_fe only)."""
    p = dev.split(".")
    if len(p) >= 4 and p[1] == "xdut":
        return p[2]
    return None


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        fail("SIGNOFF_DIR is not set")
    cells = os.path.join(d, "cells.spice")
    if not os.path.isfile(cells):
        fail(f"{cells} is missing")
    run = subckt_devices(open(cells).read())
    sch = subckt_devices(open(SCHEMATIC).read())
    if not run:
        fail("the run's netlist holds no rx_fe")
    by_key = {}
    for name, (model, nets) in sch.items():
        k = key(model, nets)
        if k in by_key:
            fail(f"{by_key[k]} and {name} share their model and nets: the fingers cannot be told apart")
        if k is not None:
            by_key[k] = name
    # each device of the run -> its schematic device
    of = {}
    for name, (model, nets) in run.items():
        k = key(model, nets)
        if k is None:
            continue
        if k in by_key:
            of[name] = by_key[k]
        elif model != "cap_cmim" and len(set(nets[:3])) == 1:
            continue                                   # a shorted dummy
        else:
            fail(f"device {name} ({model} {' '.join(nets)}) has no schematic device")
    mos = {n for n, (m, _) in sch.items() if m.startswith("sg13_lv_")}
    found = {of[n] for n in of if run[n][0].startswith("sg13_lv_")}
    if mos - found:
        fail(f"no transistor of the run stands for {sorted(mos - found)}")

    op = show_table(os.path.join(d, "fe_op.txt"))
    vals = {}                                          # schematic device -> list of finger tables
    for dev, t in op.items():
        inst = instance(dev)
        if inst in of:
            vals.setdefault(of[inst], []).append(t)

    # headroom: every transistor is a saturated device, vsat = |vds| - vdss (PSP)
    worst, hmin = None, None
    for name in sorted(mos):
        v = [t["vsat"] for t in vals.get(name, []) if "vsat" in t]
        if not v:
            fail(f"no vsat for {name}")
        if hmin is None or min(v) < hmin:
            worst, hmin = name, min(v)
    print(f"worst headroom device: {worst}")
    print(f"headroom_mv = {hmin * 1e3:.4g}")

    def amps(table, name):
        v = [abs(t["ids"]) for t in table.get(name, []) if "ids" in t]
        if not v:
            fail(f"no ids for {name}")
        return sum(v)

    print(f"ibias_ma = {min(amps(vals, 'xmcsp'), amps(vals, 'xmcsn')) * 1e3:.4g}")

    # the active inductor (p half): Z = (1 + s Rg C)/(gm + s C), C = Cgs + CA
    log = open(os.path.join(d, "run.log")).read() if os.path.isfile(os.path.join(d, "run.log")) else ""
    m = re.search(r"^ai_vrg_v = (\S+)", log, re.M)
    if not m:
        fail("run.log holds no ai_vrg_v")
    rg = float(m.group(1)) / amps(vals, "xmlp")
    gm = sum(t["gm"] for t in vals["xmap"])
    cgs = sum(abs(t["cgs"]) for t in vals["xmap"])
    ca = []
    for dev, t in show_table(os.path.join(d, "fe_cap.txt")).items():
        if of.get(instance(dev)) == "xcap" and "capacitance" in t:
            ca.append(t["capacitance"])
    if not ca:
        fail("no capacitance for xcap")
    c = cgs + sum(ca)
    print(f"ai_rg_ohm = {rg:.4g}")
    print(f"ai_gm_ms = {gm * 1e3:.4g}")
    print(f"ai_c_ff = {c * 1e15:.4g}")
    print(f"ai_f_ind_ghz = {1 / (2 * 3.141592653589793 * rg * c) / 1e9:.4g}")
    print(f"ai_f_pole_ghz = {gm / (2 * 3.141592653589793 * c) / 1e9:.4g}")

    # the input node's impedance over 1/gm1 (M1P's fingers), at 10 MHz and 1 GHz
    gm1 = sum(t["gm"] for t in vals["xm1p"])
    print(f"gm1_ms = {gm1 * 1e3:.4g}")
    for f in ("10m", "1g"):
        m = re.search(rf"^zx_{f}_ohm\s*=\s*(\S+)", log, re.M)
        if not m:
            fail(f"run.log holds no zx_{f}_ohm")
        print(f"zx_gm1_{f} = {float(m.group(1)) * gm1:.4g}")

    # M1 at +-5 mA forced into the inputs: each carries least where its own input takes +5 mA
    low = None
    for f in ("fe_dcp.txt", "fe_dcn.txt"):
        t = {}
        for dev, p in show_table(os.path.join(d, f)).items():
            inst = instance(dev)
            if inst in of:
                t.setdefault(of[inst], []).append(p)
        i = min(amps(t, "xm1p"), amps(t, "xm1n"))
        low = i if low is None else min(low, i)
    print(f"m1_min_ma = {low * 1e3:.4g}")


if __name__ == "__main__":
    main()
