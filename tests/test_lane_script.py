"""Tests of the lane bench's script (benches/lane.py) on the behavioural stand-ins (behav/).

The stand-ins only exercise the script: its run control, alignment search, lock rule and the
fail-closed handling of a short or broken run (design review R6). No figure of the specification
comes from them.
"""
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LANE = os.path.join(ROOT, "benches", "lane.py")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("lane_tt")
    hdr = d / "header.spice"
    hdr.write_text(f"* tt\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerRES.lib res_typ\n"
                   f".lib {MODELS}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(hdr),
               SIGNOFF_NETLIST=os.path.join(ROOT, "behav", "standins.spice"),
               SIGNOFF_DIR=str(d), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt", PDK_ROOT=PDK)
    r = subprocess.run([sys.executable, LANE, "--codes", "5,21,16,16"], env=env, capture_output=True,
                       text=True, timeout=600)
    assert r.returncode == 0, r.stderr
    return d, figures(r.stdout)


def analyse(d):
    return subprocess.run([sys.executable, LANE, "--analyse", str(d)], capture_output=True,
                          text=True, timeout=120)


def test_standin_lane_locks_and_counts(standin_run):
    d, f = standin_run
    assert f["bits_compared"] >= 127
    assert f["errors"] == 0
    assert f["bits_sent"] == 190


def test_cut_short_run_exits_nonzero(standin_run, tmp_path):
    d, _ = standin_run
    for name in ("lane.json", "lane.dat"):
        shutil.copy(d / name, tmp_path / name)
    lines = (tmp_path / "lane.dat").read_text().splitlines()
    (tmp_path / "lane.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    r = analyse(tmp_path)
    assert r.returncode != 0
    assert "before its stop time" in r.stderr


def test_missing_waveform_exits_nonzero(standin_run, tmp_path):
    d, _ = standin_run
    shutil.copy(d / "lane.json", tmp_path / "lane.json")
    r = analyse(tmp_path)
    assert r.returncode != 0


def test_dead_lane_does_not_lock(standin_run, tmp_path):
    """All nibbles stuck at 0 (a stalled divider or stuck slicers): no lock, every bit an error."""
    d, _ = standin_run
    shutil.copy(d / "lane.json", tmp_path / "lane.json")
    a = np.loadtxt(d / "lane.dat")
    a[:, 7:31:2] = 0.0                      # value columns of de0..ee3 (after time, slp, sln, ckw)
    np.savetxt(tmp_path / "lane.dat", a)
    r = analyse(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    meta = json.load(open(d / "lane.json"))
    assert f["bits_compared"] == 0
    assert f["errors"] == meta["bits_sent"]


def test_make_lane_rejects_unknown_corner():
    r = subprocess.run(["make", "-s", "lane", "CORNER=hot"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert "tt ss ss_cold ff" in r.stderr
