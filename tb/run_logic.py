"""Logic bench: the cocotb tests of tb/test_logic.py on Icarus, once."""
# a failed test is a figure (failures); Icarus or cocotb not running exits non-zero
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
from lane_tb import ROOT, RTL  # noqa: E402


def test_names():
    src = open(os.path.join(TB, "test_logic.py")).read()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", src)


def main():
    from cocotb_tools.runner import get_runner
    names = test_names()
    build = os.path.join(ROOT, "build", "logic")
    # the model: tests that need it fail when it does not build
    if os.path.exists(os.path.join(ROOT, "model", "Makefile")):
        r = subprocess.run(["make", "-C", os.path.join(ROOT, "model")], capture_output=True, text=True)
        if r.returncode:
            print(f"# make -C model failed:\n{r.stdout[-2000:]}{r.stderr[-2000:]}", file=sys.stderr)
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel="rx_logic", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=os.path.join(build, "build.log"))
        xml = runner.test(test_module="test_logic", hdl_toplevel="rx_logic", build_dir=build,
                          test_dir=TB, results_xml=os.path.join(build, "results.xml"),
                          log_file=os.path.join(build, "sim.log"),
                          extra_env={"PYTHONPATH": TB + os.pathsep + os.environ.get("PYTHONPATH", "")})
    except Exception as e:
        print(f"logic bench could not run: {e} (logs in {build})", file=sys.stderr)
        return 2
    if not os.path.exists(xml):
        print(f"logic bench: no results file {xml}", file=sys.stderr)
        return 2
    verdict = {}
    for case in ET.parse(xml).iter("testcase"):
        name = case.get("name")
        verdict[name] = not any(c.tag in ("failure", "error") for c in case)
    failures = 0
    for n in names:
        ok = verdict.get(n, False)          # a test that did not run is a failure
        failures += not ok
        print(f"# test {n}: {'pass' if ok else 'fail'}")
    print(f"failures = {failures}")
    print(f"tests = {len(names)}")
    print(f"# log: {os.path.relpath(os.path.join(build, 'sim.log'), ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
