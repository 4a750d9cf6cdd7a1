"""Training of rx_logic on the lane model, one ckw a step, noise on, fixed seed."""
# train_state: 0 run, else the fault's cause (1 no_lock, 2 adapt_timeout, 3 errors), 4 unfinished
import argparse
import csv
import json
import os
import sys

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
from lane_tb import (FAULT, PRBS7, ROOT, RTL, RUN, STATE_NAMES, Lane, go,  # noqa: E402
                     model_class, start, state)

LIMIT = 2048 + 65536 + 2048 + 4096 + 2048 + 64   # every state's time-out, end to end

try:
    import cocotb
except ImportError:          # the runner side needs only cocotb_tools
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def train(dut):
        out = os.environ["TRAIN_OUT"]
        Model = model_class()
        m = Model(os.environ["TRAIN_PARAMS"], int(os.environ["TRAIN_SEED"]))
        m.pattern(PRBS7)
        await start(dut)
        await go(dut)
        lane = Lane(dut, m, trace=True)
        ended = await lane.run_until(lambda: state(dut) in (RUN, FAULT), LIMIT)
        s = state(dut)
        cause = int(dut.cause_o.value)
        boost, dlev = int(dut.boost_o.value), int(dut.dlev_o.value)
        eyes = [m.eye_mv(b) for b in range(8)]
        res = {
            "params": os.path.abspath(os.environ["TRAIN_PARAMS"]),
            "seed": int(os.environ["TRAIN_SEED"]),
            "trained_boost": boost,
            "trained_dlev": dlev,
            "trained_trim_e": int(dut.trim_e_o.value),
            "trained_trim_o": int(dut.trim_o_o.value),
            "train_state": 0 if s == RUN else (cause if s == FAULT and ended else 4),
            "end_state": STATE_NAMES[s],
            "train_cycles": lane.cycle,
            "oor_e": int(dut.oor_e_o.value),
            "oor_o": int(dut.oor_o_o.value),
            "boost_pin": int(dut.u_lms.boost_pin_o.value),
            "dlev_pin": int(dut.u_lms.dlev_pin_o.value),
            "model_eye_mv": eyes,
            "model_h0_mv": m.h0_mv(boost),
            "adapt_loss_pct": 100.0 * (1.0 - eyes[boost] / max(eyes)),
        }
        m.close()
        with open(os.path.join(out, "train.json"), "w") as f:
            json.dump(res, f, indent=1)
        with open(os.path.join(out, "train_trace.csv"), "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["cycle", "state", "boost", "dlev", "trim_e", "trim_o"])
            last = None
            for row in lane.trace:          # rows where a value changes, and the last
                if row[1:] != last or row is lane.trace[-1]:
                    w.writerow(row)
                    last = row[1:]


def plot(out, png, title):
    """The code trace of a training as a small figure."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = list(csv.DictReader(open(os.path.join(out, "train_trace.csv"))))
    t = [int(r["cycle"]) for r in rows]
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for key, lab in (("dlev", "dLev"), ("trim_e", "trim E"), ("trim_o", "trim O")):
        ax[0].step(t, [int(r[key]) for r in rows], where="post", label=lab)
    ax[0].set_ylabel("code")
    ax[0].legend(fontsize=8, loc="upper left")
    ax[1].step(t, [int(r["boost"]) for r in rows], where="post", label="boost")
    ax[1].step(t, [int(r["state"]) for r in rows], where="post", label="state (1 cal, 2 adapt, 3 cal2, 4 check, 5 run)")
    # the end rule: boost's last load during adapt, then dLev alone until adapt ends
    adapt = [r for r in rows if r["state"] == "2"]
    if adapt:
        fb = max((int(adapt[k]["cycle"]) for k in range(1, len(adapt)) if adapt[k]["boost"] != adapt[k - 1]["boost"]),
                 default=int(adapt[0]["cycle"]))
        end = next((int(r["cycle"]) for r in rows if int(r["cycle"]) > fb and r["state"] != "2"), t[-1])
        for a in ax:
            a.axvspan(fb, end, color="0.9", zorder=0)
        ax[0].text(fb, ax[0].get_ylim()[1] * 0.92, " boost frozen, dLev alone", fontsize=7, va="top")
    ax[1].set_ylabel("code")
    ax[1].set_xlabel("ckw cycle (4 ns)")
    ax[1].legend(fontsize=8, loc="upper left")
    ax[0].set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--plot", help="write the code trace to this PNG")
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    for f in ("train.json", "train_trace.csv"):
        if os.path.exists(os.path.join(out, f)):
            os.remove(os.path.join(out, f))
    from cocotb_tools.runner import get_runner
    build = os.path.join(out, "sim_build")
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel="rx_logic", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=os.path.join(out, "train_build.log"))
        runner.test(test_module="train", hdl_toplevel="rx_logic", build_dir=build, test_dir=out,
                    results_xml=os.path.join(out, "train_results.xml"),
                    log_file=os.path.join(out, "train_sim.log"),
                    extra_env={"PYTHONPATH": TB + os.pathsep + os.environ.get("PYTHONPATH", ""),
                               "TRAIN_PARAMS": os.path.abspath(a.params), "TRAIN_OUT": out,
                               "TRAIN_SEED": str(a.seed)})
    except Exception as e:
        print(f"train: Icarus or cocotb failed: {e}", file=sys.stderr)
        return 2
    path = os.path.join(out, "train.json")
    if not os.path.exists(path):
        print(f"train: the training did not run to its end; see {out}/train_sim.log", file=sys.stderr)
        return 2
    res = json.load(open(path))
    for k in ("trained_boost", "trained_dlev", "trained_trim_e", "trained_trim_o", "train_state",
              "train_cycles", "oor_e", "oor_o"):
        print(f"{k} = {res[k]}")
    if a.plot:
        plot(out, a.plot, f"python tb/train.py --params {a.params} --seed {a.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
