#!/usr/bin/env python3
"""rx_logic through the kit's stock OpenROAD flow (flow/config.mk), timed alone at the slow and the
fast Liberty, checked by the kit's KLayout DRC deck (doc/notes/flow-rx_logic.md).
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log, **kw):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, **kw)
    if r.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{' '.join(map(str, cmd[:3]))} ... exited {r.returncode} (log {log})")
    return Path(log).read_text(errors="replace")


def one(pattern, text, what):
    m = re.findall(pattern, text, re.M)
    if not m:
        fail(f"{what}: not found")
    return float(m[-1])


def main():
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    for v in ("FLOW_HOME", "PDK_ROOT", "PYTHON_EXE"):
        if not env.get(v):
            fail(f"${v} is not set")
    flow_home = Path(env["FLOW_HOME"])
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # the stock flow, synthesis to the final report (never `make lvs`: it fails as installed)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", "finish"],
        WORK / "flow.log", env=env)
    res = WORK / "results" / "ihp-sg13g2" / "rx_logic" / "base"
    logs = WORK / "logs" / "ihp-sg13g2" / "rx_logic" / "base"
    odb, spef, gds = res / "6_final.odb", res / "6_final.spef", res / "6_final.gds"
    for f in (odb, spef, gds):
        if not f.is_file():
            fail(f"{f} missing")

    fig = {}
    # timing: each corner's Liberty alone
    lib = flow_home / "platforms" / "ihp-sg13g2" / "lib"
    libs = {"slow": lib / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    for c, lf in libs.items():
        e = dict(env, ODB=str(odb), SPEF=str(spef), LIB=str(lf), CORNER=c,
                 SDC=str(ROOT / "flow" / "constraint.sdc"))
        out = run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "sta.tcl")],
                  WORK / f"sta_{c}.log", env=e)
        for k in ("setup", "hold"):
            fig[f"{k}_slack_{c}_ns"] = one(rf"^{k}_slack_{c}_ns = {NUM}$", out, f"{k} slack at {c}")
        if c == "slow":
            for k in ("cells", "cell_area_um2", "die_area_um2"):
                fig[k] = one(rf"^{k} = {NUM}$", out, k)
    for k in ("setup", "hold"):
        v = [fig[f"{k}_slack_{c}_ns"] for c in libs]
        if any(abs(x) > 1e3 for x in v):
            fail(f"{k} slack {v}: no constrained path")
        fig[f"{k}_slack_ns"] = min(v)

    # the detailed router's own count, its last iteration
    fig["route_violations"] = one(rf"Number of violations = {NUM}", (logs / "5_2_route.log").read_text(),
                                  "route violations in 5_2_route.log")

    # the kit's KLayout DRC deck (its own runner) on the final GDS
    deck = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    drc_dir = WORK / "drc"
    # (the runner exits 1 when it finds violations, and merges its tables' reports into one).
    # Its density tables are left out: they judge each layer's share of the whole layout's box
    # (AFil.g, M1.j-M5.j, TM1.c, TM2.c), which only the chip's fill can meet; the kit's main deck
    # and its full rule set run as they stand.
    # Flat: the routing is all in the top cell, and the extra rules take half the time of deep mode.
    # Three workers: the extra rules (one KLayout process, the longest) on one, the tables on two,
    # which end before it; on a two-core machine the three only share the time.
    with open(WORK / "drc.log", "w") as f:
        rc = subprocess.run([env["PYTHON_EXE"], str(deck / "run_drc.py"), f"--path={gds}",
                             "--topcell=rx_logic", f"--run_dir={drc_dir}", "--mp=3", "--run_mode=flat",
                             "--no_density"],
                            stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    dbs = sorted(drc_dir.glob("*.lyrdb"))
    if not dbs:
        fail(f"no DRC report in {drc_dir} (runner exit {rc}, log {WORK / 'drc.log'})")
    items = sum(len(ET.parse(db).getroot().findall("./items/item")) for db in dbs)
    if (rc, items > 0) not in ((0, False), (1, True)):
        fail(f"DRC runner exit {rc} with {items} items in {len(dbs)} reports: not a finished run")
    fig["drc_errors"] = items

    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig["flow_cpu_min"] = (ru.ru_utime + ru.ru_stime) / 60

    for k in ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
              "hold_slack_slow_ns", "hold_slack_fast_ns", "drc_errors", "route_violations",
              "cells", "cell_area_um2", "die_area_um2", "flow_cpu_min"):
        v = fig[k]
        print(f"{k} = {int(v) if k in ('drc_errors', 'route_violations', 'cells') else round(v, 4)}")


if __name__ == "__main__":
    main()
