#!/usr/bin/env python3
"""cal_data: the RTL's offset calibration with PRBS7 through the channel, and with the TX idle.

Design review R5: calibration mutes the CTLE's input (cal = 1), so the trim codes it finds must not
depend on what the far end sends. Two transient runs of one deck, at the corner and mismatch sample
signoff gives (command bench, one ngspice process each: Icarus runs once a process under d_cosim,
docs/notes/trim-cosim-once.md):

  data  the bench transmitter sends PRBS7 (1.6 Vppd EMF, 60 ps edges, 2 GBd from T0 = 1 ns)
  idle  the same transmitter held at its common mode (0 V differential EMF); nothing else changes

The deck is benches/trim.sp downstream of the CTLE's input, element for element (the muted CTLE,
slicers E and O with their offset sources, slicer_err with the ladder's Thevenin references, the
clocks, the reset, the bridges and the d_cosim instance, N = 1 decision a step), with one change:
d_cosim runs benches/cal_data_cosim.sv, the trim sequencer's ports and offset_cal settings with
one calibration and no offset bisections (trim_cosim.sv's first calibration starts at 34.1 ns,
after its bisection: 54 ns runs, 590 to 612 CPU s for two samples; docs/notes/review-r5-cal-data.md).
In front of the CTLE, in place of trim.sp's ideal source behind 100 ohm, it has what the lane bench
has (benches/lane.py, lane_deck): TX 2 x 50 ohm, 200 fF TX pads, 100 nF, the board stripline,
200 fF RX pads, rx_fe (extracted where it is drawn) with 50 uA into its ib, 40 um of wire each side.

Schedule (ck0 rises at 0.1 + k ns): the first bit reaches rx_fe's output at 10.9 ns (tt); the
start pulse comes at 12.1 ns and both offset_cal instances (boost code 0, as in the product's
first calibration: the LMS is cleared in reset) read the slicers at 16.1, 19.1, 22.1, 25.1 and
28.1 ns (codes final) and 31.1 ns (range check, done); the run stops at 32 ns.

Figures (name = number):
  code_e_data, code_o_data   trim codes of slicers E and O at the end of calibration, data run
  code_e_idle, code_o_idle   the same, TX idle
  code_diff_lsb              max over E and O of |code(data) - code(idle)| (32 when a calibration
                             did not finish in one of the runs)
  cal_done_data, cal_done_idle  1 when both slicers' offset_cal finished
  oor_data, oor_idle         1 when either slicer's code ended out of range
  fe_swing_mv                largest |v(fep) - v(fen)| at rx_fe's output from 12 ns to the end,
                             data run: the data reaches the CTLE's (muted) input; below 100 mV
                             the run is void and the bench exits non-zero
  decisions_cal              decisions of slicers E and O as the sequencer reads them, both at each
                             ck0 edge from 13.1 to 31.1 ns (the calibration's, the settling
                             cycles' included)
  decisions_differ_cal       how many of them differ between the data run and the idle run
  decisions_differ_before_data  the same at the edges from 1.1 to 10.1 ns, before the first bit
                             reaches rx_fe's output (10.9 ns at tt): what the two runs' different
                             time steps alone do to a decision at the edge of the slicer's band
  q is read 5 ps before ck0's ramp starts (0.07 + k ns), as the sequencer's bridge sees it: E's
  decision of the edge before, O's of half a period before (q holds through the precharge).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402  (the lane bench's transmitter, channel, header and ngspice runner)

ROOT = lane.ROOT
TRIM = os.path.join(ROOT, "benches", "trim.sp")
# trim.sp's ideal front end (a source at rx_fe's output CM behind 100 ohm and 8 fF a side): replaced
TRIM_FE = ("vfe", "rfep", "rfen", "cfep", "cfen")
COSIM = "cal_data_cosim"
NBITS = 62                     # PRBS7 bits from T0 = 1 ns to the stop time
TSTOP = 32e-9
T_CODES = 31.6e-9              # codes final at 28.1 ns, done at 31.1 ns
FE_FROM = 12e-9                # the first bit is at rx_fe's output by about 11 ns
FE_MIN_MV = 100.0
VEC = ["v(fep)", "v(fen)", "v(qe)", "v(qo)"]
# decision windows: the ck0 edges (0.1 + k ns) at which the sequencer reads q of E and O
WINDOWS = (("before_data", 1.1e-9, 10.1e-9), ("cal", 13.1e-9, 31.1e-9))
T_Q = -30e-12                  # q read 5 ps before ck0's ramp starts


def fail(msg):
    print(f"cal_data: {msg}", file=sys.stderr)
    sys.exit(1)


def trim_body():
    """trim.sp's elements and models, without its title, its ideal front end and its control."""
    lines = open(TRIM).read().splitlines()
    start = 1
    while start < len(lines) and lines[start].startswith("*"):
        start += 1                     # trim.sp's own title comments
    body, dropped, cont = [], set(), False
    for ln in lines[start:]:
        if ln.strip().lower().startswith(".control"):
            break
        if ln.startswith("* ---- rx_fe's output impedance"):
            continue
        first = ln.split()[0].lower() if ln.split() else ""
        if first in TRIM_FE:
            dropped.add(first)
            cont = True
            continue
        if cont and first == "+":
            continue
        cont = False
        body.append(ln)
    if dropped != set(TRIM_FE):
        fail(f"benches/trim.sp no longer has its ideal front end {sorted(set(TRIM_FE) - dropped)}")
    text = "\n".join(body) + "\n"
    for need in ("Xctle fep fen outp outn cal", ".model seq d_cosim", 'sim_args=["trim_cosim.vvp"]'):
        if text.count(need) != 1:
            fail(f"benches/trim.sp has not one '{need}'")
    # the same ports under d_cosim, the short schedule inside
    return text.replace('sim_args=["trim_cosim.vvp"]', f'sim_args=["{COSIM}.vvp"]')


def deck(data):
    levels = [2 * b - 1 for b in lane.prbs7(NBITS)] if data else [0] * NBITS
    pts = lane.tx_pwl(levels, lane.T0)
    d = (f"* cal_data, {'PRBS7 through the channel' if data else 'TX idle'} "
         "(generated by benches/cal_data.py)\n")
    d += lane.header_lines(klu=True)
    d += "* ---- bench transmitter, channel and pads (benches/lane.py, lane_deck) ----\n"
    d += "vtxcm txcm 0 0.6\n"
    d += lane.pwl_text("vtxp", "txep", pts, +1)
    d += lane.pwl_text("vtxn", "txen", pts, -1)
    d += ("rtxp txep txp 50\nrtxn txen txn 50\n"
          "ctxpp txp 0 200f\nctxpn txn 0 200f\n"
          "cacp txp chp 100n\ncacn txn chn 100n\n"
          "xch chp chn padp padn 0 stripline\n"
          "cpadp padp 0 200f\ncpadn padn 0 200f\n")
    d += "* ---- rx_fe: 50 uA into ib as from the bias block; 40 um of wire to the CTLE ----\n"
    d += ("iibfe vdd ibfe 50u\n"
          "xfe padp padn fep fen ibfe vdd 0 rx_fe\n"
          "cw_fep fep 0 8f\ncw_fen fen 0 8f\n")
    d += "* ---- benches/trim.sp from the CTLE on ----\n" + trim_body()
    # channel nodes behind the 100 nF have no DC path but through rx_fe (docs/notes/lane-op.md)
    d += ".options rshunt=1e12\n"
    sv = os.path.join(ROOT, "benches", COSIM + ".sv")
    cal = os.path.join(ROOT, "rtl", "offset_cal.sv")
    bits = " ".join(f"v(te{k}) v(to{k})" for k in range(5))
    d += f""".control
set num_threads=1
save {' '.join(VEC)} v(vdd) {bits} v(done_e) v(done_o) v(oor_e) v(oor_o)
shell iverilog -g2012 -o {COSIM}.vvp {sv} {cal}
tran 50p {TSTOP:.4e}
let vh = v(vdd)[0]/2
"""
    for s in ("e", "o"):
        for k in range(5):
            d += f"meas tran c{s}{k} find v(t{s}{k}) at={T_CODES:.4e}\n"
        d += (f"let x = floor((16*c{s}4 + 8*c{s}3 + 4*c{s}2 + 2*c{s}1 + c{s}0)/(2*vh) + 0.5)\n"
              f"echo \"code_{s} = $&x\"\n")
    d += f"""meas tran de find v(done_e) at={T_CODES:.4e}
meas tran do find v(done_o) at={T_CODES:.4e}
meas tran oe find v(oor_e) at={T_CODES:.4e}
meas tran oo find v(oor_o) at={T_CODES:.4e}
let x = floor((de + do)/(4*vh) + 0.01)
echo "cal_done = $&x"
let x = floor((oe + oo)/(2*vh) + 0.5)
echo "oor = $&x"
wrdata {'data' if data else 'idle'}.dat {' '.join(VEC)}
quit
.endc
.end
"""
    return d


def figures(text, name):
    out = {}
    for key in ("code_e", "code_o", "cal_done", "oor"):
        vals = [l.split("=", 1)[1] for l in text.splitlines() if l.startswith(key + " = ")]
        if len(vals) != 1:
            fail(f"run {name} printed {len(vals)} values of {key}")
        try:
            out[key] = float(vals[0])
        except ValueError:
            fail(f"run {name} printed {key} = {vals[0].strip()}")
    return out


def main():
    d = lane.need_env("SIGNOFF_DIR")
    vdd = lane.need_env("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal devices)"
    print(f"# cal_data at corner {corner}, vdd {vdd} V, mismatch seed {seed}")
    lane.write_spiceinit(d)
    fig, wave = {}, {}
    for name in ("data", "idle"):
        log = lane.run_ngspice(d, name, deck(name == "data"))
        fig[name] = figures(log, name)
        t, v = lane.read_wrdata(os.path.join(d, name + ".dat"), len(VEC))
        if t[-1] < TSTOP * 0.999:
            fail(f"run {name} ended at {t[-1]:.4e} s, before {TSTOP:.4e} s")
        wave[name] = (t, v)

    t, v = wave["data"]
    m = t >= FE_FROM
    fe_swing = 1e3 * np.abs(v[m, 0] - v[m, 1]).max()
    vh = float(vdd) / 2

    def decisions(lo, hi):
        """(decisions read in the window, how many differ between the runs), E and O together."""
        edges = np.arange(0.1e-9, TSTOP, 1e-9)
        ts = edges[(edges >= lo - 1e-12) & (edges <= hi + 1e-12)] + T_Q
        ndiff = 0
        for col in (2, 3):                      # q of E, q of O
            q = {r: np.interp(ts, wave[r][0], wave[r][1][:, col]) > vh for r in wave}
            ndiff += int(np.sum(q["data"] != q["idle"]))
        return 2 * len(ts), ndiff

    for name in ("data", "idle"):
        f = fig[name]
        for k in ("code_e", "code_o", "cal_done", "oor"):
            print(f"{k}_{name} = {int(f[k])}")
    print(f"fe_swing_mv = {fe_swing:.1f}")
    for name, lo, hi in WINDOWS:
        n, ndiff = decisions(lo, hi)
        if name == "cal":
            print(f"decisions_cal = {n}")
        print(f"decisions_differ_{name} = {ndiff}")
    diff = max(abs(fig["data"][k] - fig["idle"][k]) for k in ("code_e", "code_o"))
    if min(fig["data"]["cal_done"], fig["idle"]["cal_done"]) < 1:
        print("# a calibration did not finish: code_diff_lsb set to 32")
        diff = 32
    print(f"code_diff_lsb = {int(diff)}")
    if fe_swing < FE_MIN_MV:
        fail(f"the data run's rx_fe output swings {fe_swing:.1f} mV < {FE_MIN_MV} mV: no data reached "
             "the CTLE's input, the comparison is void")


if __name__ == "__main__":
    main()
