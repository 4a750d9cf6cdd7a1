#!/usr/bin/env python3
"""The fujara-rx datasheet, doc/datasheet.md, written from the last sign-off run of both configurations.

Pins and registers are parsed from spice/rx_lane.spice, rtl/rx_logic.sv and rtl/regs.sv, and held
against doc/interfaces.md and the logic benches' register map; every figure comes from the run
folders (report.json, spec/values.csv, each bench's logs). Anything missing or unparsed stops it
before the file is written.
"""
import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = {"fujara_rx": "signoff/fujara_rx.toml", "rx_fe": "signoff/rx_fe.toml"}
FE_CELL = "rx_fe"

# one line a leaf cell of signoff/fujara_rx.toml ([library] cells); checked against that list
BLOCKS = {
    "rx_fe": "regulated-cascode front end: series rppd termination, RGC input with a level-shifted "
             "booster, gain stage with an active-inductor load, source follower (drawn: layout/rx_fe.py)",
    "ctle": "two-stage source-degenerated CTLE, on-chip AC coupling in, 3-bit boost code b[2:0], "
            "cal mute, output common mode 0.85 V by CMFB",
    "preamp": "preamplifier in front of each slicer: pseudo-differential pair on rppd tails, gain about "
              "1.3, output common mode by CMFB, a trim pair of a third of its width whose gates the "
              "slicer's trim holds; a fourth carries the ladder's levels to the error slicer",
    "slicer": "StrongARM data slicer with a NAND SR latch and a 5-bit binary switched-capacitor offset trim "
              "(a charge-redistribution DAC of MIM units refreshed on ckw, holding its preamp's trim "
              "gates; one slicer for the even phase on ck0, one for the odd on ck180)",
    "slicer_err": "error slicer on the even phase: the same core with a second input pair for its threshold",
    "ref_ladder": "rppd reference ladder: the error slicer's threshold, code x 6 mV (dLev, 6 bits)",
    "demux4": "1:4 demultiplexer: shift register on a delayed clock tap, word register on ckw falling",
    "div4": "self-starting divide-by-4 of ck180: ckw, the 250 MHz word clock",
    "clkbuf": "clock buffers: ck0 and ck180 for the slicers, delayed taps for the demultiplexers",
    "bias": "mirrors the bench's 100 uA reference into the front end, the CTLE and the preamps",
}
LOGIC = {
    "rx_gear": "gearbox: two ckw of nibbles into one 16-bit word at 125 MHz",
    "prbs7_chk": "PRBS7 checker (x^7 + x^6 + 1), on the word and on each data slicer's bits alone",
    "offset_cal": "foreground offset calibration of one data slicer (SAR on the trim code)",
    "sslms": "sign-sign LMS of the CTLE boost code and the error-slicer level",
    "seq": "bring-up sequencer with time-outs: reset, cal, adapt, cal2, check, run, or fault",
    "regs": "APB-lite register block",
    "rx_logic": "the logic's top",
}

# rx_lane ports: direction by name; a port no pattern or two patterns take stops the generator
# rx_lane's ports (the netlist's subckt line gives them, in order): direction and what each carries
LANE_PINS = [
    (r"pad[pn]", "in", "pads (the bench adds the 200 fF pad and ESD capacitance)"),
    (r"ck[pn]", "in", "complementary 1 GHz clocks from the bench"),
    (r"iref", "in (current)", "100 uA reference current from the bench"),
    (r"cal|b[0-2]", "in", "CTLE mute and boost code"),
    (r"t[eo][0-4]", "in", "trim codes of data slicers E and O"),
    (r"l[0-5]", "in", "error-slicer threshold code (dLev)"),
    (r"(de|do|ee)[0-3]|ckw", "out", "nibbles to the logic and its 250 MHz word clock"),
    (r"vdd_\w+", "supply", "the supply of one block (its energy is measured on it)"),
    (r"vss", "ground", "ground, common to every block"),
]

# the lane bench's power figures (benches/lane.py, SUPPLIES) and the blocks on each supply
POWER = [("p_fe_mw", "rx_fe"), ("p_ctle_mw", "ctle"), ("p_slc_mw", "slicers, error slicer, ladder"),
         ("p_dmx_mw", "demultiplexers, div4"), ("p_clk_mw", "clock buffers"),
         ("p_bias_mw", "bias (with the bench's 100 uA reference)"), ("power_mw", "total"),
         ("energy_pj", "energy per bit (pJ), total / 2 Gb/s")]

# words after a locked row's own description, where the datasheet says more of how it is taken
ABOUT_MORE = {
    "ami_eye_error": "the model on the transistor chain's own pad response (the pads loaded by rx_fe "
                     "itself), not through the `.ibs`'s C_comp and clamp tables",
}

# benches whose every figure the datasheet lists, once the configuration has them
EXTRA_BENCHES = [
    ("flow", "The logic's layout",
     "The logic is placed and routed by its OpenROAD flow on ihp-sg13g2 (`make flow`)."),
    ("ibis", "IBIS",
     "`ibis/fujara_rx.ibs` models the receiver's input; its C_comp and clamp tables come from transistor "
     "sweeps at tt, ss and ff (`make ibis`)."),
]

# the model's figures against the lane (bench lane) and its margins (bench model): label, figure, digits
FIGURE_ROWS = {
    "lane": [("lane eye at its instant (mV)", "eye_height_mv", 1),
             ("lane's instant, latency (ps)", "latency_ps", 1),
             ("the same on the model's pulse, aligned (ps)", "model_instant_aligned_ps", 1),
             ("model eye there (mV)", "model_eye_aligned_mv", 1),
             ("ami_eye_error (%)", "ami_eye_error_pct", 2),
             ("model's instant by the lane's rule (ps)", "model_instant_rule_ps", 1),
             ("model eye there (mV), unjudged", "model_eye_rule_mv", 1),
             ("error there (%), unjudged", "ami_eye_error_rule_pct", 2),
             ("model eye at its best phase (mV), unjudged", "model_eye_best_phase_mv", 1),
             ("error at the model's best phase (%), unjudged", "ami_eye_error_best_phase_pct", 2)],
    "model": [("vertical margin at 1e-12 (mV)", "vmargin_1e12_mv", 1),
              ("the same before the residual offset (mV)", "vhalf_1e12_mv", 1),
              ("trained threshold, slicer E (mV)", "threshold_e_model_mv", 2),
              ("trained threshold, slicer O (mV)", "threshold_o_model_mv", 2),
              ("residual offset subtracted (mV)", "residual_offset_mv", None),
              ("timing margin at 1e-12 (UI)", "hmargin_1e12_ui", 3),
              ("sampling instant, latency (ps)", "model_instant_ps", 1),
              ("noise assumed, rms at the slicer input (mV)", "noise_mv", 3),
              ("jitter assumed, rms (ps)", "jitter_ps", None),
              ("whole 1e-12 opening, best phase, free threshold (mV), unjudged", "vopen_best_phase_1e12_mv", 1),
              ("whole 1e-12 width at 0 mV (UI), unjudged", "hwidth_1e12_ui", 3)],
}

# every plot under doc/img/, with what it shows and the run that made it; another PNG stops the generator
PLOTS = [
    (r"channel_loss\.png", "the board stripline's differential insertion loss", "`make channel`"),
    (r"stateye_(\w+)\.png", "the model's statistical eye and bathtub at {0}, at the trained codes",
     "`make eye CORNER={0}`"),
    (r"train_(\w+)\.png", "the training trace at {0}: the codes of both loops against ckw",
     "`python tb/train.py --params tests/cases/params_{0}.txt --out build/train_{0} --plot doc/img/train_{0}.png`"),
    (r"eye_(\w+)\.png", "the eye at the data-slicer inputs at {0}, the lane on the extracted front end at "
     "the codes trained at that corner, and the eye height against the sampling offset",
     "`make lane CORNER={0}`, then `make eye-plot CORNER={0}`"),
    (r"rx_fe_layout\.png", "the drawn front end (layout/rx_fe.py)", "`make layout`"),
    (r"rx_logic_layout\.png", "the logic's routed layout", "`make flow`"),
]


class Stop(Exception):
    pass


def stop(msg):
    raise Stop(msg)


def read(path):
    full = os.path.join(ROOT, path) if not os.path.isabs(path) else path
    if not os.path.isfile(full):
        stop(f"{path} is missing")
    with open(full) as fh:
        return fh.read()


def md(text):
    return str(text).replace("|", "\\|")


# configurations

def load_config(path):
    """A configuration with its included files, [[spec]], [[corner]] and [[bench]] lists joined."""
    cfg = tomllib.loads(read(path))
    inc = cfg.pop("include", None)
    if inc:
        base = load_config(inc)
        for key in ("spec", "corner", "bench"):
            cfg[key] = base.get(key, []) + cfg.get(key, [])
        for key, val in base.items():
            cfg.setdefault(key, val)
    return cfg


def row_corners(row, corners):
    names = [c["name"] for c in corners]
    if row.get("samples"):
        return [row.get("corners", ["tt"])[0]] if row.get("corners") else ["tt"]
    return list(row.get("corners", names))


# pins

def lane_pins():
    text = read("spice/rx_lane.spice")
    m = re.search(r"^\.subckt\s+rx_lane\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not m:
        stop("spice/rx_lane.spice: no .subckt rx_lane line")
    ports = re.sub(r"\n\+", " ", m.group(1)).split()
    rows = []
    for p in ports:
        got = [(d, w) for pat, d, w in LANE_PINS if re.fullmatch(pat, p)]
        if len(got) != 1:
            stop(f"rx_lane port {p}: {len(got)} entries in LANE_PINS")
        rows.append((p, *got[0]))
    return rows


def group_pins(rows):
    """Consecutive ports with the same direction and meaning on one line (te0..te4)."""
    out = []
    for p, d, w in rows:
        if out and out[-1][1] == d and out[-1][2] == w:
            out[-1][0].append(p)
        else:
            out.append([[p], d, w])
    return [(", ".join(ps), d, w) for ps, d, w in out]


def sv_ports(text, module):
    m = re.search(rf"module\s+{module}\s*(?:#\(.*?\))?\s*\((.*?)\);", text, re.S)
    if not m:
        stop(f"no module {module} header")
    ports = []
    for line in m.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        r = re.fullmatch(r"(input|output)\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+(?:\s*,\s*\w+)*)", line)
        if not r:
            stop(f"{module}: port line not parsed: {line!r}")
        width = int(r.group(3)) - int(r.group(4)) + 1 if r.group(2) else 1
        for name in re.split(r"\s*,\s*", r.group(5)):
            ports.append((name, r.group(1), width))
    return ports


def interface_table(title):
    """The markdown table under the line of doc/interfaces.md that starts with title."""
    lines = read("doc/interfaces.md").splitlines()
    for i, line in enumerate(lines):
        if line.startswith(title):
            rows = []
            for t in lines[i + 1:]:
                if not t.startswith("|"):
                    break
                cells = [c.strip() for c in t.strip().strip("|").split("|")]
                if set("".join(cells)) <= set("-: "):
                    continue
                rows.append(cells)
            if len(rows) < 2:
                stop(f"doc/interfaces.md: table '{title}' is empty")
            return rows[0], rows[1:]
    stop(f"doc/interfaces.md: no table under '{title}'")


def logic_pins():
    ports = sv_ports(read("rtl/rx_logic.sv"), "rx_logic")
    head, rows = interface_table("Ports of `rx_logic`")
    if head[:4] != ["port", "dir", "width", "meaning"]:
        stop(f"doc/interfaces.md: rx_logic port table has columns {head}")
    rtl = {n: (d, w) for n, d, w in ports}
    seen, out = set(), []
    for names, d, widths, what in rows:
        ns = [n.strip() for n in names.split(",")]
        ws = [int(w) for w in widths.split(",")]
        if len(ws) == 1:
            ws = ws * len(ns)
        if len(ws) != len(ns):
            stop(f"doc/interfaces.md: rx_logic ports {names}: {len(ns)} names, {len(ws)} widths")
        for n, w in zip(ns, ws):
            if n not in rtl:
                stop(f"doc/interfaces.md names rx_logic port {n}, which rtl/rx_logic.sv lacks")
            rd, rw = rtl[n]
            if ("in" if rd == "input" else "out") != d:
                stop(f"rx_logic port {n}: {rd} in the RTL, '{d}' in doc/interfaces.md")
            if rw != w:
                stop(f"rx_logic port {n}: width {rw} in the RTL, {w} in doc/interfaces.md")
            seen.add(n)
        out.append((ns, what))
    lost = [n for n in rtl if n not in seen]
    if lost:
        stop(f"rtl/rx_logic.sv ports with no meaning in doc/interfaces.md: {lost}")
    order = [n for n, _, _ in ports]
    rows = []
    for ns, what in sorted(out, key=lambda r: order.index(r[0][0])):
        ds = sorted({"in" if rtl[n][0] == "input" else "out" for n in ns})
        rows.append((", ".join(ns), "/".join(ds), ", ".join(str(rtl[n][1]) for n in ns), what))
    return rows


# registers

def sv_int(lit):
    """A SystemVerilog literal (32'h0000_0001, 20'd2048, 1'b0) as (value, width or None)."""
    lit = lit.replace("_", "").strip()
    m = re.fullmatch(r"(\d+)?'([hdb])([0-9a-fA-F]+)", lit)
    if m:
        return int(m.group(3), {"h": 16, "d": 10, "b": 2}[m.group(2)]), (int(m.group(1)) if m.group(1) else None)
    if re.fullmatch(r"\d+", lit):
        return int(lit), None
    stop(f"rtl/regs.sv: literal {lit!r} not parsed")


def concat_fields(expr, widths):
    """{a, 3'd0, b} -> [(name, lo, width)] of the named parts, LSB first; constants are gaps."""
    parts = [p.strip() for p in expr.strip()[1:-1].split(",")]
    fields, pos = [], 0
    for p in reversed(parts):
        if "'" in p:
            _, w = sv_int(p)
            if w is None:
                stop(f"rtl/regs.sv: unsized constant {p!r} in {expr}")
            pos += w
        else:
            if p not in widths:
                stop(f"rtl/regs.sv: width of {p!r} unknown")
            fields.append((p, pos, widths[p]))
            pos += widths[p]
    if pos != 32:
        stop(f"rtl/regs.sv: {expr} is {pos} bits, not 32")
    return fields


def bits(lo, w):
    return f"[{lo}]" if w == 1 else f"[{lo + w - 1}:{lo}]"


def registers():
    text = read("rtl/regs.sv")
    body = re.sub(r"//.*", "", text)
    widths = {}
    for m in re.finditer(r"^\s*(?:input|output)?\s*logic\s*(\[(\d+):(\d+)\])?\s*([\w\s,]+?)\s*[;,]?\s*$",
                         body, re.M):
        w = int(m.group(2)) - int(m.group(3)) + 1 if m.group(1) else 1
        for n in m.group(4).split(","):
            n = n.strip()
            if re.fullmatch(r"\w+", n):
                widths.setdefault(n, w)
    addr = {m.group(1): sv_int(m.group(2))[0] for m in
            re.finditer(r"localparam\s+logic\s*\[7:0\]\s*(A\w+)\s*=\s*([^;]+);", body)}
    reset = {m.group(1): sv_int(m.group(2))[0] for m in
             re.finditer(r"localparam\s+logic\s*\[\d+:0\]\s*(R\w+)\s*=\s*([^;]+);", body)}
    if len(addr) < 2:
        stop("rtl/regs.sv: address localparams not parsed")
    # read mux by word index (case (widx), widx = paddr_i[5:2]): address -> expression; read-only
    # from the ronly decode
    if not re.search(r"assign\s+widx\s*=\s*paddr_i\[5:2\]\s*;", body):
        stop("rtl/regs.sv: the read index widx = paddr_i[5:2] not found")
    mux = re.search(r"case\s*\(widx\)(.*?)endcase", body, re.S)
    if not mux:
        stop("rtl/regs.sv: read case not found")
    by_addr = {v: k for k, v in addr.items()}
    read_expr = {}
    for m in re.finditer(r"4'h([0-9A-Fa-f])\s*:\s*rsel\s*=\s*([^;]+);", mux.group(1)):
        a = by_addr.get(4 * int(m.group(1), 16))
        if a is None:
            stop(f"rtl/regs.sv: read index {m.group(1)} has no address localparam")
        read_expr[a] = m.group(2).strip()
    if set(read_expr) != set(addr):
        stop(f"rtl/regs.sv: addresses {sorted(set(addr) ^ set(read_expr))} not in both the map and the read case")
    rom = re.search(r"assign\s+ronly\s*=\s*([^;]+);", body)
    if not rom:
        stop("rtl/regs.sv: the read-only decode not found")
    ro = {by_addr[4 * int(h, 16)] for h in re.findall(r"widx\s*==\s*4'h([0-9A-Fa-f])", rom.group(1))}
    # one bit of a replicated register read under its own name (assign ovr0 = ovr_q[0])
    alias = {m.group(1): m.group(2) for m in
             re.finditer(r"assign\s+(\w+)\s*=\s*(\w+)_q\[0\]\s*;", body)}
    # bit-built words (status) and concatenations (codes)
    built = {}
    for m in re.finditer(r"^\s*(\w+)\[(\d+)(?::(\d+))?\]\s*=\s*(\w+)\s*;", body, re.M):
        hi, lo = int(m.group(2)), int(m.group(3) or m.group(2))
        built.setdefault(m.group(1), []).append((m.group(4), lo, hi - lo + 1))
    for m in re.finditer(r"assign\s+(\w+)\s*=\s*(\{[^;]+\})\s*;", body):
        built[m.group(1)] = concat_fields(m.group(2), widths)
    # register -> fields through the outputs that carry them (assign x_o = reg[hi:lo])
    carried = {}
    for m in re.finditer(r"assign\s+(\w+)_o\s*=\s*(\w+)(?:\[(\d+)(?::(\d+))?\])?\s*;", body):
        name, reg = m.group(1), m.group(2)
        if m.group(3) is None:
            carried.setdefault(reg, []).append((name, 0, widths.get(reg, 1)))
        else:
            hi, lo = int(m.group(3)), int(m.group(4) or m.group(3))
            carried.setdefault(reg, []).append((name, lo, hi - lo + 1))
    # reset assignments: reg <= RName or RName[k]
    rblock = re.search(r"if\s*\(!rst_ni\)\s*begin(.*?)end\s*else", body, re.S)
    if not rblock:
        stop("rtl/regs.sv: reset branch not found")
    rst = {}
    for m in re.finditer(r"(\w+)\s*<=\s*(R\w+)(?:\[(\d+)\])?\s*;", rblock.group(1)):
        v = reset.get(m.group(2))
        if v is None:
            stop(f"rtl/regs.sv: reset value {m.group(2)} not parsed")
        rst[m.group(1)] = (v >> int(m.group(3))) & 1 if m.group(3) else v
    for m in re.finditer(r"(\w+)_q\s*<=\s*\{\d+\{(R\w+)\[(\d+)\]\}\}\s*;", rblock.group(1)):
        if reset.get(m.group(2)) is None:
            stop(f"rtl/regs.sv: reset value {m.group(2)} not parsed")
        bit = (reset[m.group(2)] >> int(m.group(3))) & 1
        for a_name, base in alias.items():
            if base == m.group(1):
                rst[a_name] = bit
    # write case: fields written that the read does not return (strobes)
    wcase = re.search(r"if\s*\(wr\)\s*begin\s*case\s*\((?:paddr_i|waddr_q)\)(.*?)endcase", body, re.S)
    if not wcase:
        stop("rtl/regs.sv: write case not found")
    strobes = {}
    for m in re.finditer(r"(A\w+)\s*:\s*begin(.*?)end", wcase.group(1), re.S):
        for s in re.finditer(r"(\w+)_q\s*<=\s*pwdata_i\[(\d+)\]\s*;", m.group(2)):
            strobes.setdefault(m.group(1), []).append((s.group(1), int(s.group(2))))
    written = set(re.findall(r"(A\w+)\s*:", wcase.group(1)))

    regs = []
    for a, expr in sorted(read_expr.items(), key=lambda kv: addr[kv[0]]):
        fields, rv = [], 0
        if expr.startswith("{"):
            for sig, lo, w in concat_fields(expr, widths):
                whole = [n for n, flo, fw in carried.get(sig, []) if (flo, fw) == (0, widths[sig])]
                fields.append((whole[0] if len(whole) == 1 else alias.get(sig, re.sub(r"_[qi]$", "", sig)), lo, w))
                if sig in rst:
                    rv |= rst[sig] << lo
                elif a not in ro:
                    stop(f"rtl/regs.sv: {sig} of {a} has no reset value")
            names = {f[0] for f in fields}
            for sig, bit in strobes.get(a, []):
                if sig not in names:
                    fields.append((f"{sig} (write 1, reads 0)", bit, 1))
        elif expr in built:
            fields = [(re.sub(r"_[qi]$", "", s), lo, w) for s, lo, w in built[expr]]
        elif expr in carried:
            fields = [(n, lo, w) for n, lo, w in carried[expr]]
            if expr not in rst:
                stop(f"rtl/regs.sv: {expr} has no reset value")
            rv = rst[expr]
        elif expr in widths:
            fields = [(re.sub(r"_[qi]$", "", expr), 0, widths[expr])]
        else:
            stop(f"rtl/regs.sv: read data of {a} ({expr}) not parsed")
        access = "RO" if a in ro else ("RW" if a in written else None)
        if access is None:
            stop(f"rtl/regs.sv: {a} is neither read-only nor written")
        fields.sort(key=lambda f: f[1])
        regs.append(dict(const=a, addr=addr[a], access=access, reset=None if a in ro else rv,
                         fields=[f"{bits(lo, w)} {n}" for n, lo, w in fields]))
    check_registers(regs)
    return regs


def check_registers(regs):
    """Names and addresses against tb/lane_tb.py, reset values against tb/test_logic.py,
    access against doc/interfaces.md; the field texts of doc/interfaces.md join the table."""
    tb = read("tb/lane_tb.py")
    names = {}
    for m in re.finditer(r"^([A-Z_, ]+?)\s*=\s*(0x[0-9A-Fa-f, x]+)$", tb, re.M):
        ns = [n.strip() for n in m.group(1).split(",")]
        vs = [int(v, 16) for v in m.group(2).split(",")]
        if len(ns) != len(vs):
            stop("tb/lane_tb.py: register map line not parsed")
        names.update({v: n for n, v in zip(ns, vs)})
    if sorted(names) != sorted(r["addr"] for r in regs):
        stop(f"register addresses: rtl/regs.sv {sorted(r['addr'] for r in regs)}, "
             f"tb/lane_tb.py {sorted(names)}")
    m = re.search(r"RESET_VALUES\s*=\s*\{(.*?)\}", read("tb/test_logic.py"), re.S)
    if not m:
        stop("tb/test_logic.py: RESET_VALUES not found")
    tbreset = {}
    for k, v in re.findall(r"(\w+)\s*:\s*([0-9a-fA-Fx_]+)", m.group(1)):
        tbreset[k] = int(v.replace("_", ""), 0)
    head, rows = interface_table("Registers (")
    if head[:4] != ["addr", "name", "access", "fields (reset)"]:
        stop(f"doc/interfaces.md: register table has columns {head}")
    doc = {int(r[0], 16): r for r in rows}
    for r in regs:
        r["name"] = names[r["addr"]]
        if r["name"] in tbreset and tbreset[r["name"]] != r["reset"]:
            stop(f"{r['name']}: reset {r['reset']:#x} in rtl/regs.sv, {tbreset[r['name']]:#x} in tb/test_logic.py")
        if r["access"] == "RW" and r["name"] not in tbreset:
            stop(f"{r['name']}: a read-write register that tb/test_logic.py's RESET_VALUES lacks")
        d = doc.get(r["addr"])
        if d is None:
            stop(f"doc/interfaces.md: no register at {r['addr']:#04x}")
        if d[1] != r["name"] or d[2] != r["access"]:
            stop(f"register {r['addr']:#04x}: {r['name']} {r['access']} in the RTL, {d[1]} {d[2]} in doc/interfaces.md")
        r["doc"] = d[3]
    if len(doc) != len(regs):
        stop("doc/interfaces.md lists registers that rtl/regs.sv lacks")


# the run

def load_report(run, name, partial):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        stop(f"{path} is missing: run `signoff run {CONFIGS[name]}` first")
    try:
        rep = json.load(open(path))
    except json.JSONDecodeError as e:
        stop(f"{path}: {e}")
    for key in ("version", "name", "verdict", "not_run", "checks", "inputs"):
        if key not in rep:
            stop(f"{path}: no '{key}'")
    if rep["name"] != name:
        stop(f"{path} is a run of {rep['name']}, not {name}")
    if rep["verdict"] == "PARTIAL" and not partial:
        stop(f"{path}: the run is partial (not run: {', '.join(rep['not_run'])}); "
             f"the datasheet is made from a whole run")
    if rep["verdict"] not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        stop(f"{path}: verdict {rep['verdict']!r}")
    if "spec" not in rep["checks"] and not (partial and "spec" in rep["not_run"]):
        stop(f"{path}: no spec check")
    rep["folder"] = run
    rep["date"] = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    stale = []
    for f, digest in sorted(rep["inputs"].items()):
        full = os.path.join(ROOT, f)
        now = hashlib.sha256(open(full, "rb").read()).hexdigest() if os.path.isfile(full) else "missing"
        if now != digest:
            stale.append(f)
    if stale and not partial:
        stop(f"{path}: these inputs changed since the run: {', '.join(stale)}")
    rep["stale"] = stale
    return rep


def verdict_line(rep):
    checks = rep["checks"]
    by = {}
    for c, v in checks.items():
        by.setdefault(v.get("status", "?"), []).append(c)
    parts = [f"{len(by.get('pass', []))} passed"]
    for st in sorted(by):
        if st != "pass":
            parts.append(f"{st}: {', '.join(sorted(by[st]))}")
    if rep["not_run"]:
        parts.append(f"not run: {', '.join(rep['not_run'])}")
    return f"SIGNOFF {rep['verdict']} {rep['name']}: " + "; ".join(parts)


def load_values(run, partial):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        if partial:
            return {}
        stop(f"{path} is missing")
    with open(path, newline="") as fh:
        lines = list(csv.reader(fh))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        stop(f"{path}: header {lines[:1]} is not row,where,value,unit,netlist")
    vals = {}
    for cells in lines[1:]:
        ln = ",".join(cells)
        if not cells:
            continue
        if len(cells) != 5:
            stop(f"{path}: line not parsed: {ln!r}")
        row, where, value, unit, netlist = cells
        try:
            v = float(value)
        except ValueError:
            stop(f"{path}: value not a number: {ln!r}")
        vals.setdefault(row, []).append(dict(where=where, value=v, unit=unit, netlist=netlist))
    return vals


def log_figures(path):
    """name = number lines of a bench log (comments and other lines left)."""
    out = {}
    for line in open(path).read().splitlines():
        m = re.match(r"^([A-Za-z_][\w\[\]]*)\s+=\s+(\S+)", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                stop(f"{path}: figure not parsed: {line!r}")
    return out


def bench_log(run, bench, corner, partial, need):
    """Figures of one bench run (command.log, or run.log and post.log); None if not run (partial)."""
    d = os.path.join(run, "spec", bench, corner)
    logs = [os.path.join(d, f) for f in ("command.log", "run.log", "post.log") if os.path.isfile(os.path.join(d, f))]
    if not logs:
        if partial:
            return None
        stop(f"{d}: no command.log or run.log")
    fig = {}
    for p in logs:
        fig.update(log_figures(p))
    lost = [k for k in need if k not in fig]
    if lost:
        stop(f"{d}: no {', '.join(lost)}")
    return fig


def pending_rows():
    rows = []
    for line in read("signoff/pending").splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.match(r"^(\S+)\s+(.+)$", line)
        if not m:
            stop(f"signoff/pending: line not parsed: {line!r}")
        rows.append((m.group(1), m.group(2)))
    return rows


def pending_for(pend, config, row):
    for key, why in pend:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and re.fullmatch(
                parts[0].replace("*", ".*"), config) and re.fullmatch(parts[2].replace("*", ".*"), row):
            return why
    return None


# writing

def fmt(v):
    if v != v or v in (float("inf"), float("-inf")):
        return str(v)
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))
    return f"{v:.4g}" if abs(v) >= 0.01 else f"{v:.3g}"


def fixed(rows):
    """(label, figure, digits) rows for corner tables; digits None prints as fmt does"""
    return [((label,), key, fmt if d is None else (lambda v, d=d: f"{v:.{d}f}")) for label, key, d in rows]


def hz(f):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        s = f"{fmt(lo)} to {fmt(hi)}"
    elif lo is not None:
        s = f">= {fmt(lo)}"
    elif hi is not None:
        s = f"<= {fmt(hi)}"
    else:
        s = "reported"
    if row.get("samples"):
        s += f", {row['samples']} samples" + (f" ({row['statistic']})" if row.get("statistic") else ", worst")
    return s


def deck_cells(bench):
    """Library cells a deck instantiates (X lines whose last node-free word names the cell)."""
    if not bench.get("deck"):
        return set()
    text = re.sub(r"\n\+", " ", read(bench["deck"]))
    cells = set()
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "xX":
            cells.add([t for t in w if "=" not in t][-1])
    return cells


def source_text(bench, netlists, drawn):
    """Where a row's value comes from: values.csv's netlist column, and whether the front end,
    when it is drawn, was its extracted layout in the bench."""
    kinds = sorted(set(netlists))
    if kinds == ["layout"]:
        return "extracted layout"
    cells = set(bench.get("cell") or []) if bench.get("command") else deck_cells(bench)
    if FE_CELL in drawn and FE_CELL in cells:
        rest = "the other blocks' schematics" if len(cells) > 1 else ""
        return "extracted front end" + (f", {rest}" if rest else "") + f" (values.csv: {', '.join(kinds)})"
    if kinds == ["configured"]:
        return "no library cell (values.csv: configured)"
    return ", ".join(kinds)


def spec_table(name, cfg, rep, vals, pend, partial):
    corners = [c["name"] for c in cfg["corner"]]
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    drawn = {c["name"] for c in cfg.get("cell", []) if c.get("layout")}
    if cfg.get("library", {}).get("layout"):
        drawn |= set(cfg["library"].get("cells", []))
    items = {}
    spec = rep["checks"].get("spec")
    if spec:
        for it in spec.get("items", []):
            items[it["name"]] = it
    lines = ["| row | what | limit | unit | " + " | ".join(corners) + " | other points | status | from |",
             "|---" * (7 + len(corners)) + "|"]
    for row in cfg["spec"]:
        rn = row["name"]
        bench = row["figure"].split(".")[0]
        b = benches.get(bench)
        got = vals.get(rn, [])
        want = row_corners(row, cfg["corner"])
        per, other = {}, []
        for v in got:
            where = v["where"]
            if where in corners and not row.get("at"):
                per.setdefault(where, []).append(v)
            else:
                other.append(v)
        cells = []
        for c in corners:
            if c in per:
                vs = [v["value"] for v in per[c]]
                cells.append(fmt(vs[0]) if len(vs) == 1 else f"{fmt(min(vs))} to {fmt(max(vs))} ({len(vs)} values)")
            elif any(v["where"].startswith(f"{c} sample ") for v in other):
                cells.append("samples")
            elif c in want and not row.get("at"):
                cells.append("not run")
            else:
                cells.append("")
        if len(other) > 4:
            vs = [v["value"] for v in other]
            oth = f"{len(vs)} values ({md(other[0]['where'])} ...): least {fmt(min(vs))}, greatest {fmt(max(vs))}"
        else:
            oth = "; ".join(f"{md(v['where'])}: {fmt(v['value'])}" for v in other)
        if row.get("at") and not other:
            oth = f"{', '.join(want)} at {md(json.dumps(row['at']))}: not run"
        it = items.get(rn)
        why = pending_for(pend, name, rn)
        note = None
        if it is None and spec is not None and row.get("stretch"):
            # a stretch row is a note of the spec check, not an item: "stretch row NAME, met on ..."
            note = next((n for n in spec.get("notes", []) if n.startswith(f"stretch row {rn}, ")), None)
        if note is not None:
            word = note[len(f"stretch row {rn}, "):].split(" ", 1)[0].rstrip(":,")
            status = {"met": "met (stretch)", "missed": "stretch: unmet", "measured": "reported (stretch)"}.get(word)
            if status is None:
                stop(f"{rep['folder']}/report.json: stretch row {rn}: note not parsed: {note}")
        elif it is None:
            if spec is None:
                status = "not run (spec check not run)"
            elif row.get("min") is None and row.get("max") is None:
                status = "reported"
            else:
                stop(f"{rep['folder']}/report.json: spec item {rn} missing")
        else:
            st = it.get("status")
            status = {"pass": "met", "fail": "unmet", "open": "unmet, pending"}.get(st, st)
            if row.get("stretch"):
                status = f"{status} (stretch)" if st == "pass" else f"stretch: {status}"
        if why and "met" == status:
            status = "met (still listed pending)"
        if why and not status.startswith("met"):
            status += f": {why}"
        if it and not got and it.get("status") == "pass" and not partial:
            stop(f"{rn}: met in report.json, but values.csv holds no value for it")
        if not got and it and it.get("status") != "pass":
            status += f" ({it.get('text', '')})" if it.get("text") else ""
        src = source_text(b or {}, [v["netlist"] for v in got], drawn) if got else ""
        frm = (f"{name} `spec/{bench}/`" + (f", {src}" if src else "") if b
               else f"{name}: no bench `{bench}` in the configuration")
        about = "; ".join(w for w in (row.get("about", ""), ABOUT_MORE.get(rn, "")) if w)
        lines.append(f"| {rn} | {md(about)} | {limit_text(row)} | {md(row.get('unit', ''))} | "
                     + " | ".join(cells) + f" | {oth} | {md(status)} | {frm} |")
    return lines


def per_corner(run, bench, corners, partial, need):
    return {c: bench_log(run, bench, c, partial, need) for c in corners}


def noise_jitter_source():
    fit = read("model/fit.py")
    j = re.search(r"^JITTER_PS\s*=\s*([\d.]+)\s*#\s*(.*)$", fit, re.M)
    n = re.search(r"^NOISE_BAND\s*=\s*\(([^)]*)\)", fit, re.M)
    if not j or not n:
        stop("model/fit.py: JITTER_PS or NOISE_BAND not found")
    band = [float(x) for x in n.group(1).split(",") if x.strip()]
    if len(band) != 2:
        stop("model/fit.py: NOISE_BAND not parsed")
    return float(j.group(1)), j.group(2).strip(), band


def residual_source(cfg):
    """the residual offset model/stateye.py subtracts, and the locked row whose bound it is"""
    m = re.search(r"^RESIDUAL_MV\s*=\s*([\d.]+)", read("model/stateye.py"), re.M)
    if not m:
        stop("model/stateye.py: RESIDUAL_MV not found")
    rows = [r for r in cfg["spec"] if r["name"] == "trim_offset_after"]
    if len(rows) != 1 or "max" not in rows[0]:
        stop("the configuration holds no row trim_offset_after with a max")
    if abs(float(m.group(1)) - rows[0]["max"]) > 1e-9:
        stop(f"model/stateye.py subtracts {m.group(1)} mV; row trim_offset_after's bound is {rows[0]['max']}")
    return float(m.group(1))


def plots():
    d = os.path.join(ROOT, "doc", "img")
    out = []
    for f in sorted(os.listdir(d)) if os.path.isdir(d) else []:
        if not f.endswith(".png"):
            continue
        for pat, what, how in PLOTS:
            m = re.fullmatch(pat, f)
            if m:
                r = subprocess.run(["git", "log", "-1", "--format=%h %ad", "--date=short", "--",
                                    f"doc/img/{f}"], cwd=ROOT, capture_output=True, text=True)
                if r.returncode != 0:
                    stop(f"git log of doc/img/{f} failed")
                out.append((f, what.format(*m.groups()), how.format(*m.groups()),
                            r.stdout.strip() or "not committed"))
                break
        else:
            stop(f"doc/img/{f}: no entry in PLOTS of doc/make_datasheet.py says what made it")
    for need in ("channel_loss.png", "rx_fe_layout.png"):
        if need not in [o[0] for o in out]:
            stop(f"doc/img/{need} is missing")
    for pre in ("stateye_", "train_", "eye_"):
        if not any(o[0].startswith(pre) for o in out):
            stop(f"doc/img/ holds no {pre}*.png")
    return out


def git_head():
    r = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        stop("git rev-parse HEAD failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return r.stdout.strip(), bool(dirty)


def build(args):
    partial = args.partial
    reps, cfgs, vals = {}, {}, {}
    for name, run in (("fujara_rx", args.run), ("rx_fe", args.fe_run)):
        reps[name] = load_report(run, name, partial)
        cfgs[name] = load_config(CONFIGS[name])
        vals[name] = load_values(run, partial)
    cfg = cfgs["fujara_rx"]
    cells = cfg["library"]["cells"]
    if sorted(cells) != sorted(BLOCKS):
        stop(f"signoff/fujara_rx.toml cells {cells} and the generator's BLOCKS differ")
    for c in cells:
        read(f"spice/{c}.spice")
    mods = sorted(os.path.splitext(f)[0] for f in os.listdir(os.path.join(ROOT, "rtl")) if f.endswith(".sv"))
    if mods != sorted(LOGIC):
        stop(f"rtl/ holds {mods}; the generator's LOGIC lists {sorted(LOGIC)}")
    corners = cfg["corner"]
    cnames = [c["name"] for c in corners]
    fe_corners = [c["name"] for c in cfgs["rx_fe"]["corner"]]
    if fe_corners != cnames:
        stop(f"the two configurations' corners differ: {cnames}, {fe_corners}")
    pend = pending_rows()
    lane_pin = lane_pins()
    logic_pin = logic_pins()
    regs = registers()
    run = reps["fujara_rx"]["folder"]
    lane = per_corner(run, "lane", cnames, partial,
                      ["boost", "dlev", "trim_e", "trim_o"] + [k for k, _ in POWER])
    model = per_corner(run, "model", cnames, partial,
                       ["boost", "dlev", "trim_e", "trim_o", "model_eye_mv", "model_eye_best_phase_mv",
                        "model_best_eye_mv", "model_best_boost", "adapt_loss_pct", "train_state"]
                       + [r[1] for r in FIGURE_ROWS["model"]])
    ami = per_corner(run, "lane", cnames, partial, [r[1] for r in FIGURE_ROWS["lane"]])
    jit, jit_why, band = noise_jitter_source()
    resid = residual_source(cfg)
    for c, f in model.items():
        if f is not None and abs(f["jitter_ps"] - jit) > 1e-9:
            stop(f"model at {c}: jitter_ps {f['jitter_ps']} against model/fit.py's {jit}")
        if f is not None and abs(f["residual_offset_mv"] - resid) > 1e-9:
            stop(f"model at {c}: residual_offset_mv {f['residual_offset_mv']} against model/stateye.py's {resid}")
    pics = plots()
    head, dirty = git_head()

    o = []
    rp = reps["fujara_rx"]
    how = "doc/make_datasheet.py --partial from the PARTIAL" if partial else \
        "doc/make_datasheet.py (make datasheet) from the"
    o.append(f"<!-- generated by {how} sign-off runs in "
             f"{os.path.relpath(args.run, ROOT)}/ and {os.path.relpath(args.fe_run, ROOT)}/ "
             f"({rp['date']:%Y-%m-%d %H:%M} UTC) at commit {head[:7]}; do not edit -->")
    if partial:
        o.append("")
        o.append(f"**Made from a partial run (`doc/make_datasheet.py --partial`), for the generator's own "
                 f"development: the checks, rows and corners the run left out read \"not run\". It is not the "
                 f"datasheet of a signed-off lane.**")
    o += ["", "# fujara-rx datasheet", ""]
    o.append("## The run")
    o.append("")
    stale = [f for r in reps.values() for f in r["stale"]]
    o.append(f"Every figure below comes from the sign-off runs named here, read from their folders by "
             f"`doc/make_datasheet.py`; none is typed by hand. It was generated at commit `{head}`"
             + (" with uncommitted changes" if dirty else "")
             + (f"; these inputs of the runs have changed since: {', '.join(stale)}." if stale else
                ", whose files equal every input that the runs hashed (report.json, inputs)."))
    o.append("")
    o.append("| configuration | folder | date of the run (UTC) | signoff | inputs hashed | verdict |")
    o.append("|---|---|---|---|---|---|")
    for name in ("fujara_rx", "rx_fe"):
        r = reps[name]
        ins = len(r["inputs"])
        digest = hashlib.sha256(json.dumps(r["inputs"], sort_keys=True).encode()).hexdigest()[:12]
        note = f"{ins} (digest {digest})" if ins else "none"
        if r["stale"]:
            note += f"; changed since: {', '.join(r['stale'])}"
        o.append(f"| `{CONFIGS[name]}` | `{os.path.relpath(r['folder'], ROOT)}/` | {r['date']:%Y-%m-%d %H:%M} | "
                 f"{r['version']} | {md(note)} | {md(verdict_line(r))} |")
    o.append("")
    o.append("Only a run whose verdict is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything "
             "that failed stands in `signoff/pending` (section Open items).")
    o.append("")

    o.append("## What it is")
    o.append("")
    o.append("fujara-rx is a receiver slice for a processor's host link on IHP SG13G2 1.2 V CMOS. It takes a "
             "2 GBd NRZ lane from the pad to a 16-bit word at 125 MHz. A regulated-cascode front end "
             "terminates the line, a CTLE with a 3-bit boost code equalises the 14 dB board channel, and two "
             "half-rate StrongARM slicers with offset trim decide the bits beside an error slicer on a "
             "reference ladder. Transistor 1:4 demultiplexers hand nibbles at 250 MHz to synthesisable "
             "SystemVerilog logic, which finishes the demultiplexing, checks PRBS7, calibrates the slicers' "
             "offsets and adapts the boost code and the error-slicer level by sign-sign LMS. A C++ IBIS-AMI "
             "model, fitted to the transistor blocks at each corner, is what the logic trains on; the "
             "transistor lane then runs with the codes it found. Clocks and the bias current come from outside. "
             "No compliance with any standard is claimed.")
    o.append("")
    o.append("Transistor blocks (`spice/`, one subcircuit a file; `spice/rx_lane.spice` wires them):")
    o.append("")
    for c in cells:
        o.append(f"- `{c}`: {BLOCKS[c]}.")
    o.append("")
    o.append("Logic modules (`rtl/`, clock ckw at 250 MHz):")
    o.append("")
    for mname in LOGIC:
        o.append(f"- `{mname}`: {LOGIC[mname]}.")
    o.append("")

    o.append("## Pins")
    o.append("")
    o.append("The analog lane, `rx_lane` (from `spice/rx_lane.spice`):")
    o.append("")
    o.append("| pins | direction | meaning |")
    o.append("|---|---|---|")
    for p, d, w in group_pins(lane_pin):
        o.append(f"| {p} | {d} | {md(w)} |")
    o.append("")
    o.append("The logic, `rx_logic` (from `rtl/rx_logic.sv`; meanings from `doc/interfaces.md`); every port "
             "is on clk_i = ckw:")
    o.append("")
    o.append("| port | direction | width | meaning |")
    o.append("|---|---|---|---|")
    for n, d, w, what in logic_pin:
        o.append(f"| {n} | {d} | {w} | {md(what)} |")
    o.append("")

    o.append("## Registers")
    o.append("")
    o.append("`regs` is an APB-lite slave with 32-bit registers and no wait states (from `rtl/regs.sv`; "
             "names as in the logic benches, meanings from `doc/interfaces.md`). A write to a read-only "
             "register or an unmapped address answers with pslverr.")
    o.append("")
    o.append("| address | name | access | reset | bits | meaning |")
    o.append("|---|---|---|---|---|---|")
    for r in regs:
        rv = f"0x{r['reset']:08X}" if r["reset"] is not None else "(live)"
        o.append(f"| 0x{r['addr']:02X} | {r['name']} | {r['access']} | {rv} | {md(', '.join(r['fields']))} | "
                 f"{md(r['doc'])} |")
    o.append("")

    o.append("## Operating conditions")
    o.append("")
    o.append("The supply is 1.2 V plus or minus 5 % and the temperature range is -40 to 105 C. The corners "
             "are those of the locked limits (`signoff/fujara_rx.limits.toml`, the same in "
             "`signoff/rx_fe.limits.toml`); a row that names fewer corners says why in its configuration.")
    o.append("")
    o.append("| corner | process | supply (V) | temperature (C) | resistors | capacitors | bipolars |")
    o.append("|---|---|---|---|---|---|---|")
    for c in corners:
        o.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typical')} | "
                 f"{c.get('cap', 'typical')} | {c.get('hbt', 'typical')} |")
    o.append("")

    o.append("## Results")
    o.append("")
    o.append("Every row of both configurations, the specification's locked rows and the project's own, at "
             "each corner it is held at. The status is signoff's, from report.json; \"from\" names the "
             "configuration, the bench folder of the run (`spec/BENCH/CORNER/`) and the netlist the value "
             "came from, as values.csv states it. A blank cell is a corner the row is not held at.")
    o.append("")
    o.append("The lane, `signoff/fujara_rx.toml`:")
    o.append("")
    for rn in ABOUT_MORE:
        if not any(r["name"] == rn for r in cfg["spec"]):
            stop(f"ABOUT_MORE names {rn}, no row of signoff/fujara_rx.toml")
    o += spec_table("fujara_rx", cfg, reps["fujara_rx"], vals["fujara_rx"], pend, partial)
    o.append("")
    o.append("The drawn front end alone, `signoff/rx_fe.toml`:")
    o.append("")
    o += spec_table("rx_fe", cfgs["rx_fe"], reps["rx_fe"], vals["rx_fe"], pend, partial)
    o.append("")

    def corner_table(title_cols, rows, data):
        out = ["| " + " | ".join(title_cols) + " | " + " | ".join(cnames) + " |",
               "|---" * (len(title_cols) + len(cnames)) + "|"]
        for label, key, f in rows:
            cells = []
            for c in cnames:
                d = data[c]
                cells.append("not run" if d is None else f(d[key]) if key in d else "")
            out.append("| " + " | ".join(label) + " | " + " | ".join(cells) + " |")
        return out

    o.append("## Power and energy")
    o.append("")
    o.append("Mean supply power of each block's own supply over the compared PRBS7 bits of the transistor "
             "lane (bench `lane`, with the trained codes), the bench's 100 uA reference counted as drawn "
             "from the supply; energy per bit is the total over 2 Gb/s. The row energy_per_bit binds at tt "
             "alone.")
    o.append("")
    o += corner_table(["supply (mW)", "blocks"], [((k, b), k, lambda v: f"{v:.2f}") for k, b in POWER], lane)
    o.append("")

    o.append("## Training")
    o.append("")
    o.append("At each corner the `lane` bench fits the model to the transistor blocks, lets the RTL train "
             "on it (offset calibration, SS-LMS of boost and dLev, calibration again at the trained boost, "
             "PRBS7 check) and runs the transistor lane with the codes it ends with. The `model` bench does "
             "the same fit and training alone and judges the model's figures: the eye at the trained boost "
             "code against the best code's eye (adapt loss) and the statistical eye.")
    o.append("")
    o.append("Codes the logic trained, as the transistor lane ran them (`spec/lane/CORNER/command.log`):")
    o.append("")
    o += corner_table(["code"], [(("boost",), "boost", fmt), (("dLev",), "dlev", fmt),
                                 (("trim E",), "trim_e", fmt), (("trim O",), "trim_o", fmt)], lane)
    o.append("")
    o.append("The model bench (`spec/model/CORNER/command.log`):")
    o.append("")
    rows = [(("trained boost",), "boost", fmt), (("trained dLev",), "dlev", fmt),
            (("trained trim E",), "trim_e", fmt), (("trained trim O",), "trim_o", fmt),
            (("sequencer end state (0 run)",), "train_state", fmt),
            (("model eye at the trained code, at the sampling instant (mV)",), "model_eye_mv",
             lambda v: f"{v:.1f}"),
            (("model eye at the trained code, at its best phase (mV)",), "model_eye_best_phase_mv",
             lambda v: f"{v:.1f}"),
            (("best code",), "model_best_boost", fmt),
            (("model eye at the best code, at its best phase (mV)",), "model_best_eye_mv",
             lambda v: f"{v:.1f}"),
            (("adapt loss (%)",), "adapt_loss_pct", lambda v: f"{v:.2f}")]
    o += corner_table(["figure"], rows, model)
    o.append("")
    o.append("The adapt loss compares boost codes, each at its own best phase. The sampling instant is the "
             "lane's: the middle of the phases where the linear PRBS7 eye of the pulse response is at least "
             "half its largest (`eye_centre` in `benches/lane.py`), which the transistor lane's clocks are "
             "set to and which the model bench takes on the model's own pulse.")
    o.append("")
    o.append("The model against the transistor lane at the same codes (bench `lane`): the model's noiseless "
             "PRBS7 eye through AMI_Init's impulse against the lane's eye, both at the lane's instant. The "
             "latency is that instant after the transmitted bit's first 50 % point; it is carried onto the "
             "model's pulse by the shift that best matches the two pulses (\"aligned\"). The model "
             "bench, which runs no lane, takes the lane's rule on the model's pulse; its instant and eye "
             "are listed beside it.")
    o.append("")
    o += corner_table(["figure"], fixed(FIGURE_ROWS["lane"]), ami)
    o.append("")

    o.append("## Margins at 1e-12")
    o.append("")
    o.append("The model's statistical eye (`model/stateye.py`, through pyibis-ami on the impulse of "
             "AMI_Init at the trained codes, PRBS7 from the bench transmitter) gives both margins at a BER "
             "of 1e-12, at the model bench's sampling instant (the lane's rule on the model's pulse, above) "
             "and at the trained threshold: each data slicer's threshold at its trained trim code, from the "
             "fitted signed weights of its trim bits. A phase and threshold pass when neither a one nor a "
             "zero is misread with a probability above 1e-12.")
    o.append("")
    o.append(f"- Vertical margin: the smaller distance, over both data slicers, from the trained threshold to "
             f"the 1e-12 edge at the instant, less {resid:g} mV, the worst residual offset after trim that the "
             f"row trim_offset_after admits (the model's slicers carry no mismatch, and this bench shares no "
             f"result with the trim bench).")
    o.append("- Timing margin: the smaller half-opening about the instant, early or late, over both data "
             "slicers, at the trained threshold, with no residual offset subtracted.")
    o.append(f"- Noise: Gaussian, input-referred, the rms at the slicer input of rx_fe and the CTLE from a "
             f"transistor .noise analysis at the corner from {hz(band[0])} to {hz(band[1])} "
             f"(`model/decks/chain_noise.sp`, run by `model/fit.py`), one sample a bit.")
    o.append(f"- Jitter: Gaussian sampling-clock jitter of {jit:g} ps rms ({jit_why}).")
    o.append("- Left out: crosstalk; supply and substrate noise; the slicers' own noise, decision time, "
             "metastability and kickback; the preamplifiers, not yet in the lane; the clock buffers' own "
             "jitter, duty-cycle error and the skew between ck0 and ck180; mismatch beyond the residual "
             "offset (the trained thresholds are those of the nominal slicer); compression of rx_fe and the "
             "CTLE; patterns longer than PRBS7; the transmitter's own jitter and noise.")
    o.append("")
    o += corner_table(["figure"], fixed(FIGURE_ROWS["model"]), model)
    o.append("")

    for bench, title, what in EXTRA_BENCHES:
        o.append(f"## {title}")
        o.append("")
        b = {x["name"]: x for x in cfg.get("bench", [])}.get(bench)
        if b is None:
            o.append(f"{what} The configuration has no bench `{bench}` yet; its rows stand in `signoff/pending`.")
            o.append("")
            continue
        bc = []
        for row in cfg["spec"]:
            if row["figure"].split(".")[0] == bench:
                bc += [c for c in row_corners(row, corners) if c not in bc]
        figs = {c: bench_log(run, bench, c, partial, []) for c in bc}
        names = []
        for f in figs.values():
            names += [k for k in (f or {}) if k not in names]
        o.append(f"{what} Every figure that the bench printed (`spec/{bench}/CORNER/`):")
        o.append("")
        o.append("| figure | " + " | ".join(bc) + " |")
        o.append("|---" * (1 + len(bc)) + "|")
        for k in names:
            o.append(f"| {k} | " + " | ".join("not run" if figs[c] is None else
                                               fmt(figs[c][k]) if k in figs[c] else "" for c in bc) + " |")
        o.append("")

    o.append("## Open items")
    o.append("")
    o.append("What is not met or not built yet, as `signoff/pending` lists it. A key NAME:spec:ROW is a row "
             "that signoff still runs and prints (its figures are in Results); the others are the project's "
             "own open items.")
    o.append("")
    o.append("| key | reason |")
    o.append("|---|---|")
    for k, why in pend:
        o.append(f"| `{k}` | {md(why)} |")
    o.append("")

    o.append("## Plots")
    o.append("")
    o.append("Each plot is committed under `doc/img/` beside the command that made it; they are not "
             "redrawn by this generator.")
    o.append("")
    o.append("| plot | shows | made by | committed in |")
    o.append("|---|---|---|---|")
    for f, what, how, commit in pics:
        o.append(f"| [{f}](img/{f}) | {md(what)} | {md(how)} | {commit} |")
    o.append("")
    return "\n".join(o)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build/signoff/fujara_rx"),
                    help="the lane's run folder (default build/signoff/fujara_rx)")
    ap.add_argument("--fe-run", default=os.path.join(ROOT, "build/signoff/rx_fe"),
                    help="the front end's run folder (default build/signoff/rx_fe)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc/datasheet.md"))
    ap.add_argument("--partial", action="store_true",
                    help="accept a partial run (development): what it left out reads 'not run', "
                         "and the datasheet says so in its first lines")
    args = ap.parse_args()
    args.run, args.fe_run = os.path.abspath(args.run), os.path.abspath(args.fe_run)
    try:
        text = build(args)
    except Stop as e:
        print(f"make_datasheet: {e}", file=sys.stderr)
        return 1
    tmp = args.out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, args.out)
    print(f"wrote {os.path.relpath(args.out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
