#!/usr/bin/env python3
"""Lane bench: the model trained by the logic at the corner, then the whole transistor lane."""
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from eye_rule import eye_centre, linear_eye, prbs7  # noqa: E402,F401  (shared with the model)
from ngspice_env import write_spiceinit  # noqa: E402,F401
UI = 0.5e-9                    # 2 GBd
TCK = 1.0e-9                   # half-rate clock period
EDGE_TX = 60e-12 / 0.8         # 60 ps 10-90 % edges: a linear ramp of 75 ps
EDGE_CK = 50e-12 / 0.8         # 50 ps clock edges (10-90 %)
EMF_SIDE = 0.4                 # 1.6 Vppd EMF: +-0.4 V per side behind 50 ohm
T0 = 1.0e-9                    # first transmitted bit starts here (50 % point); 0 V diff before

SUPPLIES = ["fe", "ctle", "slc", "dmx", "clk", "bias"]


def tx_phase():
    """The PRBS7 bit the transmitter starts at: where the period's running disparity sits at its
    mean. The operating point leaves the AC couplings at the pattern's mean, and their time
    constants are far longer than the run, so from this bit on they hold the steady pattern's
    levels; from the generator's first bit (9.5 bits above that mean) the ones sat about 7 mV
    high over the 190 bits (doc/notes/fit-err-lane-drive.md)."""
    d = 2 * prbs7(127) - 1 - 1 / 127
    c = np.concatenate([[0.0], np.cumsum(d)[:-1]])
    return int(np.argmin(np.abs(c - c.mean())))


def tx_bits(n):
    """The transmitter's n bits, from tx_phase() on."""
    k = tx_phase()
    return prbs7(k + n)[k:]


def fail(msg):
    print(f"lane: {msg}", file=sys.stderr)
    sys.exit(1)


def need_env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set (run through signoff sim/run)")
    return v


def bits_code(value, nbits, vdd):
    return [vdd if (value >> k) & 1 else 0.0 for k in range(nbits)]


def run_ngspice(d, name, deck):
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(deck)
    log = os.path.join(d, name + ".log")
    r = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=d,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    bad = [m for m in ("aborted", "Error:", "error:", "Timestep too small") if m in text]
    # KLU finds PSP's noise node (#NOI, no DC path) singular at the first factorisation, and with the
    # slicers' latches the Newton search can meet a singular step elsewhere; ngspice then completes
    # the operating point by gmin stepping, source stepping or its transient op. A singular matrix
    # that no completed operating point follows fails the run (doc/notes/lane-op.md)
    done = ("gmin stepping completed", "Source stepping completed", "Transient op finished successfully")
    last = text.rfind("singular matrix")
    if last >= 0 and not any(text.find(m, last) >= 0 for m in done):
        bad.append("singular matrix")
    if r.returncode != 0 or bad:
        fail(f"ngspice run {name} failed (exit {r.returncode}, {bad}); see {log}")
    return text


def read_wrdata(path, ncols):
    """wrdata writes time,value pairs per vector; keep the first time column and the values."""
    if not os.path.exists(path):
        fail(f"no waveform file {path}")
    try:
        a = np.loadtxt(path)
    except ValueError as e:
        fail(f"unreadable waveform file {path}: {e}")
    if a.ndim != 2 or a.shape[1] != 2 * ncols:
        fail(f"waveform file {path} has {a.shape} columns, expected {2 * ncols}")
    t = a[:, 0]
    return t, a[:, 1::2]


CHANNEL = os.path.join(ROOT, "channel", "stripline.spice")


def header_lines(klu=False):
    header = need_env("SIGNOFF_HEADER")
    netlist = need_env("SIGNOFF_NETLIST")
    for p in (header, netlist):
        if not os.path.exists(p):
            fail(f"missing {p}")
    # KLU for the lane's transients: the extracted front end's 477 transistor fingers
    # (doc/notes/layout-rx_fe-solver.md)
    return (f"{'.options klu' if klu else ''}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT}/spice/rx_lane.spice\n.include {CHANNEL}\n")


def clock_sources(vdd, tphase):
    """The bench's clocks behind 50 ohm each: EMF 50 % rising crossings of ckp at tphase + k ns, ckn
    its complement from ckp's first rise on. Both start low, every slicer in precharge: a slicer
    evaluating in the operating point holds a latch to resolve, and with slicer O so at ss_cold,
    dLev 41, KLU's gmin and source stepping and the transient op all failed (doc/notes/lane-op.md)."""
    td = (tphase - EDGE_CK / 2) % TCK
    pw = TCK / 2 - EDGE_CK
    return (f"vckp ckpe 0 PULSE(0 {vdd} {td:.4e} {EDGE_CK:.4e} {EDGE_CK:.4e} {pw:.4e} {TCK:.4e})\n"
            f"vckn ckne 0 PULSE(0 {vdd} {td + TCK / 2:.4e} {EDGE_CK:.4e} {EDGE_CK:.4e} {pw:.4e} {TCK:.4e})\n"
            "rckp ckpe ckp 50\nrckn ckne ckn 50\n")


def tx_pwl(levels, t0):
    """Differential EMF per side: level list (+1, -1, 0) from t0, 0 V before, linear 75 ps edges."""
    pts = [(0.0, 0.0)]
    prev = 0.0
    for n, a in enumerate(levels):
        tb = t0 + n * UI
        if a != prev:
            pts.append((tb - EDGE_TX / 2, prev * EMF_SIDE))
            pts.append((tb + EDGE_TX / 2, a * EMF_SIDE))
        prev = a
    return pts


def pwl_text(name, node, pts, sign, extra=""):
    body = " ".join(f"{t:.5e} {sign * v:.5f}" for t, v in pts)
    # one point pair per continuation line keeps ngspice's line reader happy
    words = body.split()
    lines = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
    return f"{name} {node} txcm PWL(" + "\n+ ".join(lines) + f") {extra}\n"


def lane_deck(vdd, tphase, levels, codes, tstop, outfile, ac=False, clocks=True):
    """The whole lane: TX (2 x 50 ohm), 200 fF TX pads, 100 nF, stripline, 200 fF RX pads, rx_lane.
    With clocks=False the clocks stand still, both low (every slicer in precharge): the pulse
    response then carries no slicer kickback and the channel's 10 ns of flight time costs little."""
    pts = tx_pwl(levels, T0)
    acp = "AC 0.5" if ac else ""
    acn = "AC 0.5 180" if ac else ""
    d = "* fujara-rx lane bench (generated by benches/lane.py)\n" + header_lines(klu=not ac)
    d += "vtxcm txcm 0 0.6\n"
    d += pwl_text("vtxp", "txep", pts, +1, acp)
    d += pwl_text("vtxn", "txen", pts, -1, acn)
    d += ("rtxp txep txp 50\nrtxn txen txn 50\n"
          "ctxpp txp 0 200f\nctxpn txn 0 200f\n"
          "cacp txp chp 100n\ncacn txn chn 100n\n"
          "xch chp chn padp padn 0 stripline\n"
          "cpadp padp 0 200f\ncpadn padn 0 200f\n")
    for s in SUPPLIES:
        d += f"vdd_{s} vdd_{s} 0 {vdd}\n"
    # the bench's reference current is drawn from the bias block's own supply, so it is counted
    d += "iref vdd_bias iref 100u\n"
    d += (clock_sources(vdd, tphase) if clocks else
          "vckp ckpe 0 0\nvckn ckne 0 0\nrckp ckpe ckp 50\nrckn ckne ckn 50\n")
    b = bits_code(codes["boost"], 3, vdd)
    te = bits_code(codes["trim_e"], 5, vdd)
    to = bits_code(codes["trim_o"], 5, vdd)
    dl = bits_code(codes["dlev"], 6, vdd)
    ctl = [("cal", 0.0)] + [(f"b{k}", b[k]) for k in range(3)] \
        + [(f"te{k}", te[k]) for k in range(5)] + [(f"to{k}", to[k]) for k in range(5)] \
        + [(f"l{k}", dl[k]) for k in range(6)]
    for n, v in ctl:
        d += f"v_{n} {n} 0 {v}\n"
    outs = " ".join([f"de{k}" for k in range(4)] + [f"do{k}" for k in range(4)]
                    + [f"ee{k}" for k in range(4)])
    d += ("xlane padp padn ckp ckn iref cal b0 b1 b2 te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 "
          f"l0 l1 l2 l3 l4 l5 {outs} ckw "
          + " ".join(f"vdd_{s}" for s in SUPPLIES) + " 0 rx_lane\n")
    for k in ("de", "do", "ee"):
        for i in range(4):
            d += f"c{k}{i} {k}{i} 0 10f\n"
    d += "cckw ckw 0 10f\n"
    # rshunt: 1 Gohm from every node to ground (1 nA/V) gives the channel's nodes behind the 100 nF
    # coupling capacitors and the trim DACs' floating plates a DC path, so the operating point
    # converges; at 100 Gohm the .ac deck's failed at tt (doc/notes/lane-op.md,
    # doc/notes/rshunt-rgc-bias.md)
    d += ".options rshunt=1e9\n"
    # the ladder's levels at the dLev code as the operating point's first guess: with the fourth
    # preamp on refp and refn, gmin stepping under KLU failed and the transient op left rx_fe in a
    # state 4.5 mA from its own (doc/notes/lane-op.md)
    lv = vdd * (283 + codes["dlev"]) / 400, vdd * (283 - codes["dlev"]) / 400
    d += f".nodeset v(xlane.refp)={lv[0]:.5f} v(xlane.refn)={lv[1]:.5f}\n.control\n"
    if ac:
        d += ("ac dec 20 10meg 5g\n"
              "let gps = mag(v(xlane.slp) - v(xlane.sln)) / mag(v(padp) - v(padn))\n"
              "meas ac g1g find gps at=1e9\n"
              "let g1g_db = 20*log10(g1g)\n"
              "echo \"acgain_db = $&g1g_db\"\n")
    if ac:                                   # an .ac deck runs alone: a tran after it in the same
        d += "quit\n.endc\n.end\n"           # run started from a disturbed state
        return d, []
    vecs = (["v(xlane.slp)", "v(xlane.sln)", "v(ckw)"] + [f"v({k}{i})" for k in ("de", "do", "ee")
                                                          for i in range(4)]
            + [f"i(vdd_{s})" for s in SUPPLIES])
    # trapezoidal, 20 ps largest step: within 2 mV of gear at 10 ps on the pulse, at 64 % of the time
    d += f"tran 5p {tstop:.4e} 0 20p\n"
    d += f"wrdata {outfile} " + " ".join(vecs) + "\n"
    d += "quit\n.endc\n.end\n"
    return d, vecs


RCTLE = 300                    # CTLE output impedance per side (RL2, rppd 1.2 sq at 260 ohm/sq)
CW_SL = "20f"                  # CTLE -> slicers wire, each side (rx_lane.spice)


def slicer_loads(vdd, codes):
    """The lane's loads on the CTLE output and on ck0 and ck180: three preamps with slicers E, O and
    slicer_err behind them, the fourth preamp carrying the ladder's levels at the dLev code, div4 on
    ck180 and the lane's wires. The demultiplexers hang on the delayed taps, behind clkbuf's RC delay
    from ck0 and ck180: their clock pins stand as 4 fF each."""
    te = bits_code(codes["trim_e"], 5, vdd)
    to = bits_code(codes["trim_o"], 5, vdd)
    dl = bits_code(codes["dlev"], 6, vdd)
    deck = "".join(f"vte{k} te{k} 0 {te[k]}\nvto{k} to{k} 0 {to[k]}\n" for k in range(5))
    deck += "".join(f"vl{k} l{k} 0 {dl[k]}\n" for k in range(6))
    deck += ("xckb ckp ckn ck0 ck180 ck0d ck180d vdd 0 clkbuf\n"
             "cw0 ck0 0 24f\ncw1 ck180 0 32f\ncw2 ck0d 0 30f\ncw3 ck180d 0 30f\n"
             f"cwp inp 0 {CW_SL}\ncwn inn 0 {CW_SL}\n"
             "iibpa vdd ibpa 80u\n"
             "xpae inp inn pep pen tpe tne ibpa vdd 0 preamp\n"
             "xpao inp inn pop pon tpo tno ibpa vdd 0 preamp\n"
             "xpar inp inn prp prn inp inn ibpa vdd 0 preamp\n"
             "xpal refp refn plp pln refp refn ibpa vdd 0 preamp\n"
             + "".join(f"cw{n} {n} 0 2f\n" for n in ("pep", "pen", "pop", "pon", "prp", "prn", "plp", "pln"))
             + "xsle pep pen ck0 ckw te0 te1 te2 te3 te4 tpe tne qe qeb vdd 0 slicer\n"
             "xslo pop pon ck180 ckw to0 to1 to2 to3 to4 tpo tno qo qob vdd 0 slicer\n"
             "xsler prp prn plp pln ck0 qr qrb vdd 0 slicer_err\n"
             "xlad l0 l1 l2 l3 l4 l5 refp refn vdd 0 ref_ladder\n"
             "cwrp refp 0 6f\ncwrn refn 0 6f\ncwqe qe 0 12f\ncwqo qo 0 12f\ncwqr qr 0 12f\n"
             "xdiv ck180 ckw vdd 0 div4\ncckw ckw 0 52f\n"
             "cdm0 ck0d 0 4f\ncdm180 ck180d 0 8f\n")
    return deck


def measure_td(d, vdd, codes):
    """Bench clock edge (ckp EMF at 50 %) to slicer E's effective sampling instant, by bisection.
    Clocks behind 50 ohm, the input step behind the CTLE's output impedance, every lane load on
    ck0 and ck180 (review L1, L2)."""
    cm = 0.85 * vdd / 1.2
    tedge = 3e-9                   # the judged edge; earlier edges settle the latch

    def decides_one(ts):
        deck = "* t_d: clkbuf + slicers with the lane's loads, input step across the clock edge\n"
        deck += header_lines() + f"vdd vdd 0 {vdd}\n" + clock_sources(vdd, 0.0)
        # +10 mV before ts, -10 mV after: a 1 means the slicer sampled before ts
        deck += (f"vip vip 0 PWL(0 {cm + 0.005} {ts:.5e} {cm + 0.005} {ts + 10e-12:.5e} {cm - 0.005})\n"
                 f"vin vin 0 PWL(0 {cm - 0.005} {ts:.5e} {cm - 0.005} {ts + 10e-12:.5e} {cm + 0.005})\n"
                 f"rip vip inp {RCTLE}\nrin vin inn {RCTLE}\n")
        deck += slicer_loads(vdd, codes)
        # 10 ps largest step: the decision is set by where the input step lies, not by the step size
        deck += (".control\n"
                 f"tran 5p {tedge + 0.9e-9:.4e} 0 10p\n"
                 f"meas tran qv find v(qe) at={tedge + 0.85e-9:.4e}\n"
                 "echo \"qv = $&qv\"\nquit\n.endc\n.end\n")
        log = run_ngspice(d, "td", deck)
        for line in log.splitlines():
            if line.startswith("qv = "):
                return float(line.split("=")[1]) > vdd / 2
        fail("t_d run printed no decision")

    lo, hi = tedge - 0.05e-9, tedge + 0.35e-9
    if decides_one(lo) or not decides_one(hi):
        fail("t_d search: the slicer did not follow the input step on either side")
    for _ in range(8):                      # 400 ps / 2^8: 1.6 ps
        mid = (lo + hi) / 2
        if decides_one(mid):                # sampled before the step at mid
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2 - tedge


def slicer_threshold_mv(d, vdd, code, name):
    """Threshold of the transistor data slicer behind its preamp at trim code `code`, referred to the
    CTLE output (V2): a bounded single-decision bisection (8 steps over +-100 mV, 0.8 mV), after a
    forced 1 and after a forced 0, averaged; inputs behind the CTLE's output impedance at its output
    common mode (review T1)."""
    cm = 0.85 * vdd / 1.2
    t = bits_code(code, 5, vdd)
    deck = f"* threshold of the data slicer at trim code {code}\n" + header_lines()
    deck += f".param a0=0.15 a1=0\nvdd vdd 0 {vdd}\n"
    deck += f"vclk clke 0 PULSE(0 {vdd} 0.475n {EDGE_CK:.4e} {EDGE_CK:.4e} {TCK / 2 - EDGE_CK:.4e} {TCK:.4e})\n"
    deck += "rclk clke clk 50\n"
    # ckw: holds 0.1 to 1.8 ns and 3.8 to 5.8 ns, the lane's 2 ns reset between them; the input
    # under test meets the clock's sixth edge, 1.7 ns into the second hold (doc/notes/fit-trim-hold.md)
    deck += (f"vckw ckw 0 PWL(0 0 0.075n 0 0.125n {vdd} 1.775n {vdd} 1.825n 0 3.775n 0 3.825n {vdd} "
             f"5.775n {vdd} 5.825n 0)\n")
    deck += "vda da 0 PWL(0 {a0} 5.1n {a0} 5.11n {a1})\n"
    deck += (f"evp vip 0 vol='{cm} + v(da)/2'\nevn vin 0 vol='{cm} - v(da)/2'\n"
             f"rip vip inp {RCTLE}\nrin vin inn {RCTLE}\ncwp inp 0 {CW_SL}\ncwn inn 0 {CW_SL}\n")
    deck += "".join(f"vt{k} t{k} 0 {t[k]}\n" for k in range(5))
    deck += ("iib vdd ib 20u\nxp inp inn pp pn tp tn ib vdd 0 preamp\ncpp pp 0 2f\ncpn pn 0 2f\n"
             "xs pp pn clk ckw t0 t1 t2 t3 t4 tp tn q qb vdd 0 slicer\ncq q 0 12f\ncqb qb 0 5f\n")
    deck += f""".control
let vh = {vdd / 2}
let tsum = 0
let ip = 0
let lo = 0
let hi = 0
let mid = 0
let k = 0
let qv = 0
let vp = 0
save v(q)
while ip < 2
  let vp = 0.15 - 0.3*ip
  alterparam a0 = $&vp
  let lo = -0.1
  let hi = 0.1
  let k = 0
  while k < 8
    let mid = (lo + hi)/2
    alterparam a1 = $&mid
    reset
    tran 5p 6.3n
    let qv = v(q)[length(v(q)) - 1]
    destroy all
    if qv > vh
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let tsum = tsum + (lo + hi)/2
  let ip = ip + 1
end
let thr = 500*tsum
echo "thr_mv = $&thr"
quit
.endc
.end
"""
    log = run_ngspice(d, name, deck)
    for line in log.splitlines():
        if line.startswith("thr_mv = "):
            v = float(line.split("=")[1])
            if abs(v) > 99.0:
                fail(f"slicer threshold search at code {code} ran to its window's edge ({v:.1f} mV)")
            return v
    fail(f"slicer threshold run {name} printed no threshold")


def pulse_run(d, vdd, codes):
    levels = [1]                             # one +1 bit on a 0 V differential baseline
    tstop = T0 + 26e-9                       # channel delay ~10.3 ns plus 24 UI of tail
    deck, _ = lane_deck(vdd, 0.0, levels + [0] * 40, codes, tstop, "", ac=True)
    log = run_ngspice(d, "ac", deck)
    g = [float(l.split("=")[1]) for l in log.splitlines() if l.startswith("acgain_db = ")]
    if not g:
        fail("ac run printed no 1 GHz gain")
    deck, vecs = lane_deck(vdd, 0.0, levels + [0] * 40, codes, tstop, "pulse.dat", clocks=False)
    run_ngspice(d, "pulse", deck)
    t, v = read_wrdata(os.path.join(d, "pulse.dat"), len(vecs))
    if t[-1] < tstop * 0.999:
        fail(f"pulse run ended at {t[-1]:.3e} s, before {tstop:.3e} s")
    p = v[:, 0] - v[:, 1]
    base = np.interp(T0 - 0.2e-9, t, p)      # offset before the pulse
    p = p - base
    ipk = int(np.argmax(p))
    ph = eye_centre(t, p, t[ipk])
    if ph is None:
        fail("pulse response gives a closed linear eye at every phase")
    eye, m1, h0 = linear_eye(t, p, ph)
    return dict(gain_db=g[0], t_lat=ph - T0, eye=eye, mean_one=m1, h0=h0, t=t - T0, p=p)


def analyse(d, meta):
    """Judge the PRBS7 lane run from its waveform file; exits non-zero on a short or bad run."""
    vdd, tstop, tphase, td, tlat = (meta[k] for k in ("vdd", "tstop", "tphase", "td", "t_lat"))
    nsent = meta["bits_sent"]
    t, v = read_wrdata(os.path.join(d, "lane.dat"), meta["nvec"])
    if t[-1] < tstop * 0.999:
        fail(f"lane run ended at {t[-1]:.4e} s, before its stop time {tstop:.4e} s")
    vd = v[:, 0] - v[:, 1]
    ckw = v[:, 2]
    nib = v[:, 3:15] > vdd / 2
    cur = -v[:, 15:21]                        # supply currents drawn (ngspice: into + terminal)
    tx = tx_bits(meta["ntx"])

    # --- compared window: from 10 UI after the first bit reaches the slicers to the end ---
    t_cmp = T0 + tlat + 10 * UI
    # --- eye at the slicers' sampling instants: E at tphase + td + k ns, O half a period later ---
    inst = []
    k0 = int(np.ceil((t_cmp - tphase - td) / TCK))
    for k in range(k0, int((tstop - tphase - td) / TCK)):
        for half in (0.0, 0.5):
            inst.append(tphase + td + (k + half) * TCK)
    inst = np.array(inst)

    nbit = np.rint((inst - T0 - tlat) / UI).astype(int)    # the transmitted bit each instant judges
    keep = (nbit >= 0) & (nbit < len(tx)) & (inst + 0.3e-9 < t[-1])
    inst, nbit = inst[keep], nbit[keep]
    bit = tx[nbit]

    def eye_at(shift):
        y = np.interp(inst + shift, t, vd)
        return (y[bit == 1].min() - y[bit == 0].max()) * 1e3

    eye = eye_at(0.0)
    y0 = np.interp(inst, t, vd)
    # the CTLE output's common mode at the instants, against its mean over the compared window
    cm = 0.5 * (v[:, 0] + v[:, 1])
    mw = t >= t_cmp
    cm_mean = np.trapezoid(cm[mw], t[mw]) / (t[mw][-1] - t[mw][0])
    cm_dip = (cm_mean - np.interp(inst, t, cm)).max() * 1e3
    near = np.concatenate([inst + o * 1e-12 for o in range(-100, 101, 5)])
    cm_dip_near = (cm_mean - np.interp(near, t, cm)).max() * 1e3
    max_one = np.abs(y0).max() * 1e3
    offs = np.arange(-300, 301, 25)
    scan = [eye_at(o * 1e-12) for o in offs]
    peak = offs[int(np.argmax(scan))]
    wide = offs[np.array(scan) >= 0.5 * max(scan)]       # middle of the half-height opening
    centre = 0.5 * (wide[0] + wide[-1])

    # --- nibbles read on ckw rising, after the compared window opens ---
    up = np.where((ckw[:-1] < vdd / 2) & (ckw[1:] >= vdd / 2))[0]
    tw = t[up] + (vdd / 2 - ckw[up]) / (ckw[up + 1] - ckw[up]) * (t[up + 1] - t[up])
    rx, er, words, tword = [], [], [], []
    for ti in tw:
        if ti < t_cmp + 4 * TCK:            # the word register holds bits sampled up to 4 ns before
            continue
        i = int(np.searchsorted(t, ti))
        w = nib[min(i, len(t) - 1)]
        words.append(tuple(int(sum(int(w[4 * g + j]) << j for j in range(4))) for g in range(3)))
        tword.append(ti)
        for j in range(4):
            rx += [int(w[j]), int(w[4 + j])]     # e_j then o_j (even bit first)
            if w[j]:                             # error slicer on the even samples decided 1
                er.append(int(w[8 + j]))
    rx = np.array(rx, dtype=int)

    # --- one alignment search against the transmitter's own sequence ---
    locked = len(rx) >= 127 and rx[:127].sum() >= 64
    if locked:
        idx = np.arange(len(rx))
        errs = [int(np.sum(rx != tx[(s + idx) % 127])) for s in range(127)]
        shift = int(np.argmin(errs))
        nerr, ncmp = errs[shift], len(rx)
    else:
        nerr, ncmp, shift = nsent, 0, -1
    # the even samples behind the error slicer's share, on a lane that locked
    evs = even_samples(t, vd, tphase + td, words, tword) if locked else None

    # --- energy over the compared window ---
    m = t >= t_cmp
    tt_ = t[m]
    pw = {s: vdd * np.trapezoid(cur[m, i], tt_) / (tt_[-1] - tt_[0]) for i, s in enumerate(SUPPLIES)}
    ptot = sum(pw.values())

    with open(os.path.join(d, "nibbles.txt"), "w") as fh:
        fh.write(f"# nibbles read on ckw rising by benches/lane.py at corner {meta.get('corner', '?')}, "
                 f"codes {meta.get('codes', {})}\n# one ckw a line: de do ee in hex, bit 0 = q0 the earliest\n")
        for w in words:
            fh.write("%X %X %X\n" % w)
    fig = dict(bits_sent=nsent, bits_compared=ncmp, errors=nerr, eye_height_mv=eye,
               max_one_mv=max_one,
               centre_offset_ps=abs(float(centre)), eye_at_instant_pct=100.0 * eye / max(scan) if max(scan) > 0 else 0.0,
               peak_offset_ps=abs(int(peak)), eye_peak_at_ps=int(peak), eye_centre_at_ps=float(centre),
               energy_pj=ptot / 2e9 * 1e12, power_mw=ptot * 1e3,
               err_above_dlev_pct=100.0 * np.mean(er) if er else 0.0,
               cm_dip_mv=cm_dip, cm_dip_near_mv=cm_dip_near)
    for s in pw:
        fig[f"p_{s}_mw"] = pw[s] * 1e3
    with open(os.path.join(d, "eye_scan.json"), "w") as fh:
        json.dump(dict(offsets_ps=offs.tolist(), eye_mv=scan, align=shift), fh)
    if evs is not None:
        fig.update(err_levels(evs))
        with open(os.path.join(d, "even_samples.json"), "w") as fh:
            json.dump(dict(t_s=evs["t"].tolist(), v_mv=evs["v"].tolist(), d=evs["d"].tolist(),
                           e=evs["e"].tolist(), lag=evs["lag"]), fh)
    return fig


def even_samples(t, vd, t_e, words, tword):
    """The even samples behind the nibbles: the CTLE output at slicer E's instants (t_e + k ns) with
    the data and error decisions that the words carry. A word holds the four even instants before
    its ckw edge less a lag of whole clock periods; the lag is the one whose data bits best follow
    the sign at the instants, and one that fits badly fails the run."""
    if not words:
        fail("no nibbles in the compared window")
    last = np.floor((np.array(tword) - t_e) / TCK).astype(int)    # last even instant before the edge
    dbit = np.array([[(w[0] >> j) & 1 for j in range(4)] for w in words])
    ebit = np.array([[(w[2] >> j) & 1 for j in range(4)] for w in words])
    best = None
    for lag in range(6):
        k = last[:, None] - lag - 3 + np.arange(4)[None, :]
        v = 1e3 * np.interp(t_e + k * TCK, t, vd)
        agree = float(np.mean((v > 0) == (dbit == 1)))
        if best is None or agree > best[0]:
            best = (agree, lag, v, t_e + k * TCK)
    agree, lag, v, ts = best
    if agree < 0.9:
        fail(f"even samples: the data bits follow the instants' signs at {100 * agree:.0f} % at best")
    return dict(t=ts.ravel(), v=v.ravel(), d=dbit.ravel(), e=ebit.ravel(), lag=lag, agree=agree)


def err_levels(evs):
    """The error slicer as the lane reads it: among the even samples decided 1, the largest CTLE
    output with e = 0 and the smallest with e = 1, and the median of those ones (mV)."""
    ones = evs["d"] == 1
    v, e = evs["v"][ones], evs["e"][ones]
    fig = dict(even_lag_ck=evs["lag"], even_sign_agree_pct=100.0 * evs["agree"],
               even_ones=int(ones.sum()), lane_median_one_mv=float(np.median(v)) if len(v) else 0.0)
    if (e == 0).any():
        fig["lane_err_below_max_mv"] = float(v[e == 0].max())
    if (e == 1).any():
        fig["lane_err_above_min_mv"] = float(v[e == 1].min())
    if (e == 0).any() and (e == 1).any():
        fig["lane_err_thr_mv"] = 0.5 * (fig["lane_err_below_max_mv"] + fig["lane_err_above_min_mv"])
    return fig


def model_err_share(d, codes, lane_fig):
    """The fitted table's model at the lane's codes: its error threshold, its median one and its share
    of ones above dLev at the trained dLev and either side, against the lane's (design review D2);
    unjudged beside them, the model's threshold on the lane's own ones."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    from fujara_model import Model
    params = os.path.join(d, "fujara_rx.params")
    if not os.path.exists(params):
        fail(f"no fitted table {params}")
    b, l = codes["boost"], codes["dlev"]
    with Model(params, 1) as m:
        fig = dict(model_err_above_dlev_pct=m.share_above_pct(b, l),
                   model_err_above_dlev_lo_pct=m.share_above_pct(b, max(l - 1, 0)),
                   model_err_above_dlev_hi_pct=m.share_above_pct(b, min(l + 1, 63)),
                   model_err_thr_mv=m.err_threshold_mv(l), model_median_one_mv=m.median_one_mv(b))
    if "lane_median_one_mv" not in lane_fig:       # no lock: no even samples, and no difference to judge
        return fig
    fig["err_share_diff_pct"] = abs(lane_fig["err_above_dlev_pct"] - fig["model_err_above_dlev_pct"])
    fig["median_one_diff_mv"] = lane_fig["lane_median_one_mv"] - fig["model_median_one_mv"]
    if "lane_err_thr_mv" in lane_fig:
        fig["err_thr_diff_mv"] = lane_fig["lane_err_thr_mv"] - fig["model_err_thr_mv"]
    ev = json.load(open(os.path.join(d, "even_samples.json")))
    v1 = np.array(ev["v_mv"])[np.array(ev["d"]) == 1]
    fig["lane_ones_above_model_thr_pct"] = 100.0 * float(np.mean(v1 > fig["model_err_thr_mv"]))
    return fig


def run_tool(d, name, argv):
    """One step of the model part, from the project root; its output kept in the run folder."""
    log = os.path.join(d, name + ".out")
    r = subprocess.run(argv, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as fh:
        fh.write(r.stdout)
    if r.returncode != 0:
        fail(f"{name} failed (exit {r.returncode}); see {log}")
    return parse_figures(r.stdout)


def parse_figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ", 1)
            try:
                out[k.strip()] = float(v)
            except ValueError:
                pass
    return out


def say(name, value, fmt="{:.6g}"):
    print(f"{name} = " + (fmt.format(value) if isinstance(value, float) else str(value)))


def model_part(d, corner):
    """Fit the model to the transistor blocks at this corner, train the RTL on it, judge the codes."""
    py = sys.executable
    params = os.path.join(d, "fujara_rx.params")
    fit = run_tool(d, "fit", [py, "model/fit.py", "--out", d])
    for k, v in fit.items():
        say(k, v)
    run_tool(d, "model_build", ["make", "-s", "-C", "model"])
    tr = run_tool(d, "train", [py, "tb/train.py", "--params", params, "--out", d, "--seed", "1"])
    need = ("trained_boost", "trained_dlev", "trained_trim_e", "trained_trim_o", "train_state")
    if any(k not in tr for k in need):
        fail(f"training printed no {[k for k in need if k not in tr]}; see {d}/train.out")
    for k, v in tr.items():
        say(k, v)
    codes = dict(boost=int(tr["trained_boost"]), dlev=int(tr["trained_dlev"]),
                 trim_e=int(tr["trained_trim_e"]), trim_o=int(tr["trained_trim_o"]))

    run_tool(d, "ami", [py, "model/ami.py", "--params", params, "--out", os.path.join(d, "fujara_rx.ami"),
                        "--boost", str(codes["boost"]), "--dlev", str(codes["dlev"]),
                        "--trim-e", str(codes["trim_e"]), "--trim-o", str(codes["trim_o"])])
    sys.path.insert(0, os.path.join(ROOT, "model"))
    from fujara_model import Model
    m = Model(params, 1)
    # each code's eye at its own best phase (lane.cpp): the adapt loss compares codes, not instants
    eyes = [m.eye_mv(b) for b in range(8)]
    best = int(np.argmax(eyes))
    say("model_eye_best_phase_mv", eyes[codes["boost"]])
    say("model_best_eye_mv", eyes[best])
    say("model_best_boost", best)
    say("adapt_loss_pct", 100.0 * (1.0 - eyes[codes["boost"]] / eyes[best]))
    say("model_h0_mv", m.h0_mv(codes["boost"]))
    say("model_max_one_mv", m.max_one_mv(codes["boost"]))
    for b in range(8):
        print(f"# model at boost {b}: eye {eyes[b]:.1f} mV, h0 {m.h0_mv(b):.1f} mV, "
              f"largest one {m.max_one_mv(b):.1f} mV")
    m.close()
    # the statistical eye through AMI_Init at the trained codes; its instant is the lane's rule
    # (eye_centre) on the model's own pulse, as this bench runs no transistor lane
    se = run_tool(d, "stateye", [py, "model/stateye.py", "--params", params,
                                 "--boost", str(codes["boost"]), "--dlev", str(codes["dlev"]),
                                 "--trim-e", str(codes["trim_e"]), "--trim-o", str(codes["trim_o"]),
                                 "--out", d])
    for k in STATEYE_FIGS:
        if k not in se:
            fail(f"statistical eye printed no {k}; see {d}/stateye.out")
        say(k, se[k])
    return codes, dict(instant=se["model_eye_mv"], best_phase=eyes[codes["boost"]])


# what model/stateye.py prints, in that order: the judged margins, what they assume, the old figures
STATEYE_FIGS = ("model_eye_mv", "model_instant_ps", "model_peak_ps", "vmargin_1e12_mv", "hmargin_1e12_ui",
                "noise_mv", "jitter_ps", "threshold_e_model_mv", "threshold_o_model_mv",
                "residual_offset_mv", "v1e12_hi_mv", "v1e12_lo_mv", "vhalf_1e12_mv",
                "hhalf_e_early_ui", "hhalf_e_late_ui", "hhalf_o_early_ui", "hhalf_o_late_ui",
                "ami_eye_mv", "vopen_best_phase_1e12_mv", "hwidth_1e12_ui")


def model_at_lane_instant(d, codes, pr):
    """The model's noiseless PRBS7 eye (AMI_Init's impulse through pyibis-ami, model/stateye.py) at
    the lane's instant. Both time axes run from the TX bit's first 50 % point. Four placements of the
    lane's instant on the model's axis are printed (doc/notes/margin-instant.md):
      aligned  the lane's latency plus the shift that best matches the model's pulse to the lane's
               (normalised cross-correlation over -1 to +3 UI about the lane's peak): the lane's own
               instant, where ami_eye_error takes the model's eye
      latency  the lane's latency itself (right when the model's delay is)
      rule     eye_centre on the model's pulse: the model bench's instant, which runs no lane
      peak     the lane's instant less its pulse peak, added to the model's pulse peak"""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import stateye as se
    pulse, dt, ui = se.ami_pulse(os.path.join(d, "fujara_rx.params"), codes, d)
    a = 2 * prbs7(127) - 1
    yf = se.periodic_wave(pulse, a)
    step = dt / se.FINE
    tm = np.arange(len(pulse)) * dt - se.TX_MID                  # model time from the TX bit
    pk_m = se.pulse_peak(pulse, dt) - se.TX_MID
    rule = eye_centre(tm, pulse, pk_m, ui)
    tl, pl = pr["t"], pr["p"]                                    # lane time from T0
    g = np.arange(tl[0], tl[-1], 1e-12)
    pg = np.interp(g, tl, pl)
    pk_l = se.pulse_peak(pg, 1e-12) + g[0]
    w = (g >= pk_l - ui) & (g <= pk_l + 3 * ui)
    shifts = np.arange(-150, 150.5, 0.5) * 1e-12
    cc = [np.dot(pg[w], q) / np.linalg.norm(q) for q in (np.interp(g[w] + s, tm, pulse) for s in shifts)]
    best = int(np.argmax(cc))
    if best in (0, len(shifts) - 1):
        fail(f"the model's pulse matches the lane's best at the search's edge ({shifts[best] * 1e12:+.0f} ps)")
    shift = shifts[best]
    lat = pr["t_lat"]
    at = dict(aligned=lat + shift, latency=lat, rule=rule, peak=pk_m + lat - pk_l)
    fig = dict(lane_peak_ps=pk_l * 1e12, model_align_ps=shift * 1e12)
    for k, t in at.items():
        fig[f"model_instant_{k}_ps"] = t * 1e12
        fig[f"model_eye_{k}_mv"] = 1e3 * se.eye_at(yf, a, int(round((t + se.TX_MID) / step)))
    return fig


def lane_part(d, vdd, corner, codes, nbits):
    """The corner's whole transistor deck with the trained codes. The t_d search runs beside the
    .ac, pulse and threshold decks, two ngspice runs at a time, each one thread; none uses another's
    result (doc/notes/layout-rx_fe-fingers.md)."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        td_run = pool.submit(measure_td, d, vdd, codes)
        pr = pulse_run(d, vdd, codes)
        thr = {}
        for s, key in (("e", "trim_e"), ("o", "trim_o")):
            if s == "o" and codes["trim_o"] == codes["trim_e"]:
                thr[s] = thr["e"]            # the two slicers are one cell: same code, same threshold
            else:
                thr[s] = slicer_threshold_mv(d, vdd, codes[key], f"thr_{s}")
        td = td_run.result()                 # a failed search exits here, as it did alone
    tphase = (T0 + pr["t_lat"] - td) % TCK
    say("td_ps", td * 1e12, "{:.1f}")
    say("tphase_ps", tphase * 1e12, "{:.1f}")
    say("latency_ps", pr["t_lat"] * 1e12, "{:.1f}")
    say("gain_1ghz_db", pr["gain_db"], "{:.2f}")
    say("h0_mv", pr["h0"] * 1e3, "{:.1f}")
    say("linear_eye_mv", pr["eye"] * 1e3, "{:.1f}")
    for s in ("e", "o"):
        say(f"threshold_{s}_mv", thr[s], "{:.2f}")
    say("trim_threshold_mv", max(abs(thr["e"]), abs(thr["o"])), "{:.2f}")

    tstop = T0 + nbits * UI
    levels = [2 * b - 1 for b in tx_bits(nbits)]
    deck, vecs = lane_deck(vdd, tphase, levels, codes, tstop, "lane.dat")
    meta = dict(vdd=vdd, tstop=tstop, tphase=tphase, td=td, t_lat=pr["t_lat"], bits_sent=nbits,
                ntx=nbits, nvec=len(vecs), corner=corner, codes=codes)
    with open(os.path.join(d, "lane.json"), "w") as fh:
        json.dump(meta, fh)
    run_ngspice(d, "lane", deck)
    fig = analyse(d, meta)
    for k, v in fig.items():
        say(k, v)
    return fig, pr


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", choices=("model", "lane"), default="lane",
                    help="model: fit, train and judge the model; lane: then the transistor lane")
    ap.add_argument("--analyse", metavar="DIR", help="judge an earlier run's waveform in DIR only")
    ap.add_argument("--codes", metavar="B,L,TE,TO",
                    help="skip the model and run the lane at these codes (the script's own tests)")
    ap.add_argument("--bits", type=int, default=190, help="bits the transmitter sends")
    ap.add_argument("--channel", default=CHANNEL, help="board channel netlist (subcircuit stripline)")
    args = ap.parse_args()
    globals()["CHANNEL"] = os.path.abspath(args.channel)

    if args.analyse:
        meta = json.load(open(os.path.join(args.analyse, "lane.json")))
        fig = analyse(args.analyse, meta)
        for k, v in fig.items():
            say(k, v)
        if os.path.exists(os.path.join(args.analyse, "fujara_rx.params")):
            for k, v in model_err_share(args.analyse, meta["codes"], fig).items():
                say(k, v, "{:.2f}")
        return

    d = need_env("SIGNOFF_DIR")
    vdd = float(need_env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    open(need_env("SIGNOFF_NETLIST")).read()
    write_spiceinit(d)
    if args.codes:
        b, l, te, to = (int(x) for x in args.codes.split(","))
        codes, model_eye = dict(boost=b, dlev=l, trim_e=te, trim_o=to), None
    else:
        codes, model_eye = model_part(d, corner)
    print(f"# {args.bench} at corner {corner}, vdd {vdd} V, codes {codes}")
    say("boost", codes["boost"])
    say("dlev", codes["dlev"])
    say("trim_e", codes["trim_e"])
    say("trim_o", codes["trim_o"])
    if args.bench == "model":
        return
    fig, pr = lane_part(d, vdd, corner, codes, args.bits)
    if model_eye is not None:
        mf = model_at_lane_instant(d, codes, pr)
        for k, v in mf.items():
            say(k, v, "{:.2f}")
        eye = fig["eye_height_mv"]
        err = lambda m: 100.0 * abs(m - eye) / eye if eye > 0 else 1e3  # noqa: E731
        say("ami_eye_error_pct", err(mf["model_eye_aligned_mv"]), "{:.2f}")
        # unjudged: the model at the model bench's instant, and the earlier comparison (the model at
        # its best phase against the lane at its instant)
        say("ami_eye_error_rule_pct", err(model_eye["instant"]), "{:.2f}")
        say("ami_eye_error_best_phase_pct", err(model_eye["best_phase"]), "{:.2f}")
        for k, v in model_err_share(d, codes, fig).items():
            say(k, v, "{:.2f}")


if __name__ == "__main__":
    main()
