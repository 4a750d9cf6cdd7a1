"""Each target the README names, from a fresh clone: its prerequisites resolve, and every target
that simulates the front end (the lane, the model, the IBIS sweeps, either sign-off run) draws it
first (review B19). A dry run (make -n) stands for the long targets."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# benches whose decks hold rx_fe, drawn and extracted: they need build/gds/rx_fe.gds
FE_BENCHES = ("lane", "model", "ibis", "fe_ac", "cal_data")
DRAW = "layout/rx_fe.py"


def readme_targets():
    text = open(os.path.join(ROOT, "README.md")).read()
    found = []
    for cell in re.findall(r"^\| (`make [^|]+)\|", text, re.M):
        for cmd in re.findall(r"`make ([^`]+)`", cell):
            words = cmd.split()
            target = words[0]
            args = [w.replace("=c", "=tt") for w in words[1:]]
            found.append((target, args))
    return found


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    """The tracked files alone, as a fresh clone of this tree has them."""
    if shutil.which("git") is None or shutil.which("make") is None:
        pytest.fail("git and make are needed")
    d = tmp_path_factory.mktemp("fresh") / "fujara-rx"
    r = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout, r.stderr
    for f in r.stdout.split("\0"):
        if f and os.path.isfile(os.path.join(ROOT, f)):
            os.makedirs(os.path.dirname(d / f), exist_ok=True)
            shutil.copy2(os.path.join(ROOT, f), d / f)
    return d


def test_readme_names_targets():
    names = [t for t, _ in readme_targets()]
    for t in ("lane", "eye", "ami", "ibis", "layout", "test", "trim", "logic", "flow", "gds"):
        assert t in names, f"README's target table has no make {t}"


@pytest.mark.parametrize("target,args", readme_targets(), ids=lambda v: v if isinstance(v, str) else "")
def test_target_prerequisites(clone, target, args):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.setdefault("PYTHON_EXE", "/usr/bin/python3")
    r = subprocess.run(["make", "-n", target] + args, cwd=clone, capture_output=True, text=True, env=env)
    assert r.returncode == 0, f"make -n {target} in a fresh clone: {r.stderr[-800:]}"
    lines = r.stdout.splitlines()
    fe = re.compile(r"signoff (run |sim \S+ (%s)\b)" % "|".join(FE_BENCHES))
    sims = [i for i, ln in enumerate(lines) if fe.search(ln)]
    if not sims:
        return
    draws = [i for i, ln in enumerate(lines) if DRAW in ln]
    assert draws and draws[0] < sims[0], \
        f"make {target} simulates the front end before drawing it (no {DRAW} first in its dry run)"
