"""cocotb tests of rx_logic on the lane model."""
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from lane_tb import (ADAPT, ADAPT_TO, BITS, CAL, CAL2, CASES, CAUSE_NAMES, CHECK, CHK_MAX,
                     CHK_TO, CHK_WIN, CODES, CTRL, ERRS, FAULT, IDLE, IDLE_STATE, LMSCFG, LMSWIN, OVR, PRBS7,
                     RUN, Feeder, STATE_NAMES, STATUS, CALCFG, CAL_TO, ZEROS, Lane, apb_read,
                     apb_write, go, model_class, nibbles, params, prbs7, start, state)

SEED = 7
OUTPUTS = ("word_o", "word_valid_o", "err_word_o", "cal_o", "boost_o", "trim_e_o", "trim_o_o",
           "dlev_o", "prdata_o", "pready_o", "pslverr_o", "state_o", "fault_o", "cause_o",
           "oor_e_o", "oor_o_o", "lock_o")
RESET_VALUES = {CTRL: 0x0, OVR: 0x0010_1000, CALCFG: 0x43F, LMSCFG: 0x0200_0820, CAL_TO: 2048,
                ADAPT_TO: 65536, CHK_TO: 4096, CHK_WIN: 2048, CHK_MAX: 0, LMSWIN: 512}
SEQ_LIMIT = 2048 + 65536 + 2048 + 4096 + 2048 + 64      # every state's time-out, end to end
CONFIG = (CALCFG, LMSCFG, CAL_TO, ADAPT_TO, CHK_TO, CHK_WIN, CHK_MAX, LMSWIN)
# values that change any loop they reach: one decision a SAR step, T = R = H = W = 1, every time-out 1
HOSTILE = {CALCFG: 0x001, LMSCFG: 0x0001_0101, CAL_TO: 1, ADAPT_TO: 1, CHK_TO: 1, CHK_WIN: 1,
           CHK_MAX: 0xFFFF, LMSWIN: 1}
SHADOWS = {"nvote_sh": 1, "settle_sh": 0, "vote_sh": 1, "turns_sh": 1, "hold_sh": 1,
           "cal_to_sh": 1, "adapt_to_sh": 1, "chk_to_sh": 1, "chk_win_sh": 1, "chk_max_sh": 0xFFFF,
           "win_sh": 1}


def best_trim(m, slicer):
    return min(range(32), key=lambda t: abs(m.threshold_mv(slicer, t)))


def end_code(m, slicer):
    """The code a SAR must end at when no code brings the threshold through zero."""
    return 0 if m.threshold_mv(slicer, 0) > 0 and m.threshold_mv(slicer, 31) > 0 else 31


async def reset(dut):
    """Synchronous reset of a running bench: the sequencer idle."""
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 0
    for s in (dut.de_i, dut.do_i, dut.ee_i):
        s.value = 0
    for _ in range(2):
        await RisingEdge(dut.clk_i)
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1


async def restart(dut):
    """Reset, then the start bit."""
    await reset(dut)
    await go(dut)


async def status(dut):
    v, _ = await apb_read(dut, STATUS)
    return {"state": v & 7, "fault": (v >> 3) & 1, "cause": (v >> 4) & 3, "oor_e": (v >> 6) & 1,
            "oor_o": (v >> 7) & 1, "lock": (v >> 8) & 1, "boost_pin": (v >> 9) & 1,
            "dlev_pin": (v >> 10) & 1, "settled": (v >> 11) & 1, "fstate": (v >> 12) & 7}


async def sequence(dut, m, limit=SEQ_LIMIT, watch=None, lane=None):
    """The whole bring-up on the model; returns the lane and the states passed through."""
    lane = lane or Lane(dut, m)
    seen = []

    def done():
        s = state(dut)
        if not seen or seen[-1] != s:
            seen.append(s)
        if watch:
            watch(lane, seen)
        return s in (RUN, FAULT)
    ok = await lane.run_until(done, limit)
    assert ok, f"sequence did not end in {limit} ckw (states {[STATE_NAMES[s] for s in seen]})"
    return lane, seen


def check_words(words):
    """PRBS7 check in Python on 16-bit words: errors after the first clean 16 bits."""
    bits = [(w >> i) & 1 for w in words for i in range(16)]
    for k in range(7, len(bits) - 16):
        if all(bits[j] == bits[j - 7] ^ bits[j - 6] for j in range(k, k + 16)):
            errs = sum(bits[j] != bits[j - 7] ^ bits[j - 6] for j in range(k + 16, len(bits)))
            return len(bits) - k - 16, errs
    return 0, None


@cocotb.test()
async def test_reset_known(dut):
    """(f) X on every input through one reset edge: each output known after it, and after, with
    registers at their reset values and the sequencer idle."""
    from cocotb.clock import Clock
    from cocotb.types import LogicArray
    Clock(dut.clk_i, 4, unit="ns").start()
    inputs = (dut.de_i, dut.do_i, dut.ee_i, dut.psel_i, dut.penable_i, dut.pwrite_i,
              dut.paddr_i, dut.pwdata_i)
    for s in inputs:
        s.value = LogicArray("X" * len(s))
    dut.rst_ni.value = 0
    await RisingEdge(dut.clk_i)
    await FallingEdge(dut.clk_i)
    bad = [f"{n} = {getattr(dut, n).value}" for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
    assert not bad, f"X or Z after one reset edge with X on every input: {', '.join(bad)}"
    for s in inputs:
        s.value = 0
    dut.rst_ni.value = 1
    rng = random.Random(SEED)
    for cyc in range(600):
        await FallingEdge(dut.clk_i)
        dut.de_i.value, dut.do_i.value, dut.ee_i.value = (rng.randrange(16) for _ in range(3))
        bad = [f"{n} = {getattr(dut, n).value}" for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
        assert not bad, f"X or Z at cycle {cyc} after reset: {', '.join(bad)}"
        assert state(dut) == IDLE_STATE, f"left idle without the start bit (cycle {cyc})"
    await reset(dut)
    wrong = []
    for addr, want in RESET_VALUES.items():
        got, err = await apb_read(dut, addr)
        if got != want or err:
            wrong.append((hex(addr), hex(got), err))
    _, err = await apb_read(dut, 0xFC)
    if not err:
        wrong.append(("0xfc", "no pslverr"))
    assert not wrong, f"registers after reset: {wrong}"


@cocotb.test()
async def test_regs(dut):
    """Registers: write and read back, N and T stored as at least 1, pslverr on read-only and
    unmapped, override of the codes, start and restart."""
    await start(dut)
    wrong = []
    rw = {OVR: 0x2A15_0B51, CALCFG: 0x0000_0A21, LMSCFG: 0x0100_0410, CAL_TO: 0xABCDE,
          ADAPT_TO: 0x12345, CHK_TO: 0x54321, CHK_WIN: 0x0F0F0, CHK_MAX: 0xBEEF, LMSWIN: 0x0F00D}
    for addr, v in rw.items():
        err = await apb_write(dut, addr, v)
        got, rerr = await apb_read(dut, addr)
        if err or rerr or got != v:
            wrong.append(f"{addr:#04x}: wrote {v:#x}, read {got:#x}, pslverr {err}/{rerr}")
    for addr, v, want in ((CALCFG, 0x0000_0300, 0x0000_0301), (LMSCFG, 0x0200_0800, 0x0200_0801)):
        await apb_write(dut, addr, v)
        got, _ = await apb_read(dut, addr)
        if got != want:
            wrong.append(f"{addr:#04x}: wrote {v:#x} (0 in [7:0]), read {got:#x}, not {want:#x}")
    for addr in (STATUS, CODES, BITS, ERRS, 0x38, 0xFC):
        if not await apb_write(dut, addr, 0xFFFF_FFFF):
            wrong.append(f"{addr:#04x}: write without pslverr")
    for _ in range(4):
        await FallingEdge(dut.clk_i)
    if state(dut) != IDLE_STATE:
        wrong.append(f"without the start bit: state {STATE_NAMES[state(dut)]}")
    await apb_write(dut, CTRL, 0x4)            # override, still idle
    await FallingEdge(dut.clk_i)
    want = (1, 5, 11, 21, 42)                  # cal, boost, trims, dlev of 0x2A15_0B51
    got = (int(dut.cal_o.value), int(dut.boost_o.value), int(dut.trim_e_o.value),
           int(dut.trim_o_o.value), int(dut.dlev_o.value))
    if got != want:
        wrong.append(f"override drives {got}, not {want}")
    codes_reg, _ = await apb_read(dut, CODES)
    if codes_reg != 0x2A15_0B51:
        wrong.append(f"CODES reads {codes_reg:#x} under override")
    await apb_write(dut, CTRL, 0x1)            # start, override off
    await FallingEdge(dut.clk_i)               # idle, then cal
    if state(dut) != CAL or int(dut.cal_o.value) != 1:
        wrong.append(f"after start: state {STATE_NAMES[state(dut)]}, cal {int(dut.cal_o.value)}")
    for _ in range(20):
        await FallingEdge(dut.clk_i)
    await apb_write(dut, CTRL, 0x3)            # restart, start held
    for _ in range(2):                         # restart pulse, then idle, then cal
        await FallingEdge(dut.clk_i)
    if state(dut) != CAL or int(dut.cal_o.value) != 1:
        wrong.append(f"after restart: state {STATE_NAMES[state(dut)]}, cal {int(dut.cal_o.value)}")
    await apb_write(dut, CTRL, 0x2)            # restart, start off: idle stays
    for _ in range(4):
        await FallingEdge(dut.clk_i)
    if state(dut) != IDLE_STATE:
        wrong.append(f"after restart without start: state {STATE_NAMES[state(dut)]}")
    assert not wrong, "; ".join(wrong)


@cocotb.test()
async def test_checker(dut):
    """(d) lock on PRBS7, never on all zeros, all ones or 1010; planted errors counted exactly."""
    await start(dut)                           # the sequencer idle
    bits = prbs7(8 * 800, seed=0x35)
    rng = random.Random(SEED)
    # single bits, then four close together (one or two words), clear of the counts' reads
    planted = sorted(rng.sample(range(8 * 100, 8 * 600, 61), 24)) + [8 * 650 + d for d in (0, 3, 7, 8)]
    for k in planted:
        bits[k] ^= 1
    feed = Feeder(dut, nibbles(bits))
    await feed.wait(60)
    e0, _ = await apb_read(dut, ERRS)
    b0, _ = await apb_read(dut, BITS)
    await feed.wait(760)
    e1, _ = await apb_read(dut, ERRS)
    b1, _ = await apb_read(dut, BITS)
    await feed.task
    locks = [s[0] for s in feed.seen[40:790]]
    dut._log.info(f"PRBS7: lock after {feed.seen.index(next(s for s in feed.seen if s[0]))} ckw, "
                  f"{e1 - e0} errors counted of {len(planted)} planted in {b1 - b0} bits")
    assert all(locks), f"lock lost on sparse errors at ckw {40 + locks.index(0)}"
    assert e0 == 0, f"{e0} errors on clean PRBS7"
    assert e1 - e0 == len(planted), f"counted {e1 - e0} errors, planted {len(planted)}"
    assert b1 - b0 >= 16 * 340, f"only {b1 - b0} bits counted"

    dead = {"zeros": [0] * 4096, "ones": [1] * 4096, "1010": [1, 0] * 2048,
            "0011": [0, 0, 1, 1] * 1024}
    for name, stream in dead.items():
        # after lock, the lane dies
        await reset(dut)
        feed = Feeder(dut, nibbles(prbs7(8 * 40)) + nibbles(stream)[:64])
        await feed.task
        assert any(s[0] for s in feed.seen[:40]), f"no lock on PRBS7 before {name}"
        assert feed.seen[-1][0] == 0, f"lock held on {name} after PRBS7"
        # from reset, never
        await reset(dut)
        feed = Feeder(dut, nibbles(stream))
        await feed.task
        assert not any(s[0] for s in feed.seen), f"lock on {name}"


@cocotb.test()
async def test_lane_replay(dut):
    """(e) a transistor lane's recorded nibbles through the gearbox and the checker: no errors after lock."""
    path = os.path.join(CASES, "lane_nibbles_tt.txt")
    assert os.path.exists(path), f"{path} is missing"
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split()
            assert len(parts) == 3, f"line {n}: '{line}' is not three hex digits"
            rows.append(tuple(int(p, 16) for p in parts))
    assert rows, "no nibbles in the file"
    await start(dut)
    feed = Feeder(dut, rows)
    await feed.task
    lock, nbits, errs = feed.at_end()
    seen = feed.seen[:len(rows) + 3]
    first = next((k for k, s in enumerate(seen) if s[0]), None)
    dut._log.info(f"replay: {len(rows)} ckw, lock at ckw {first}, {nbits} bits checked, {errs} errors")
    assert first is not None, "no lock on the recorded lane"
    assert all(s[0] for s in seen[first:]), "lock lost on the recorded lane"
    assert nbits >= 64, f"only {nbits} bits checked after lock"
    assert errs == 0, f"{errs} errors in {nbits} bits after lock"


@cocotb.test()
async def test_offset_cal(dut):
    """(a) offset calibration ends within 1 LSB of the model's best trim, both slicers, tt and ss_cold."""
    Model = model_class()
    await start(dut)
    misses = []
    for corner in ("tt", "ss_cold"):
        for off_e, off_o in ((0, 0), (20, -25)):
            await restart(dut)
            m = Model(params(corner), SEED)
            m.set("slicer_e_offset_mv", off_e)
            m.set("slicer_o_offset_mv", off_o)
            m.pattern(PRBS7)
            lane = Lane(dut, m)
            ok = await lane.run_until(lambda: state(dut) not in (0, CAL), 4000)
            assert ok and state(dut) == ADAPT, f"{corner}: cal did not end ({STATE_NAMES[state(dut)]})"
            got = (int(dut.trim_e_o.value), int(dut.trim_o_o.value))
            best = (best_trim(m, 0), best_trim(m, 1))
            dut._log.info(f"{corner} offsets {off_e}/{off_o} mV: trims {got}, best {best}, "
                          f"after {lane.cycle} ckw; thresholds "
                          f"{m.threshold_mv(0, got[0]):.1f} {m.threshold_mv(1, got[1]):.1f} mV")
            for s in (0, 1):
                if abs(got[s] - best[s]) > 1:
                    misses.append(f"{corner} {off_e}/{off_o} slicer {'EO'[s]}: {got[s]} vs {best[s]}")
            m.close()
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_cal_out_of_range(dut):
    """(b) slicer E 60 mV off: flagged, end code kept, in run with no error; 200 mV: flagged, end
    code kept, fault with cause errors."""
    Model = model_class()
    await start(dut)
    for off in (60, 200):
        await restart(dut)
        m = Model(params("tt"), SEED)
        m.set("slicer_e_offset_mv", off)
        m.pattern(PRBS7)
        end = end_code(m, 0)
        trims = []

        def watch(lane, seen):
            s = state(dut)
            if s in (ADAPT, CHECK) and (not trims or trims[-1][0] != s):
                trims.append((s, int(dut.trim_e_o.value)))
        lane, seen = await sequence(dut, m, watch=watch)
        st = await status(dut)
        dut._log.info(f"{off} mV: states {[STATE_NAMES[s] for s in seen]}, cause "
                      f"{CAUSE_NAMES[st['cause']]}, trims after each cal {trims}, end code {end}")
        assert st["oor_e"] == 1, f"{off} mV: oor_e not flagged"
        assert st["oor_o"] == 0, f"{off} mV: oor_o flagged"
        assert [t for _, t in trims] == [end, end], f"{off} mV: end code {end} not kept: {trims}"
        if off == 200:
            assert RUN not in seen, "200 mV: the lane ran"
            assert st["state"] == FAULT and CAUSE_NAMES[st["cause"]] == "errors", \
                f"200 mV: ends in {STATE_NAMES[st['state']]}, cause {CAUSE_NAMES[st['cause']]}"
        else:
            errs_chk, _ = await apb_read(dut, ERRS)
            assert st["state"] == RUN, \
                f"60 mV: ends in {STATE_NAMES[st['state']]}, cause {CAUSE_NAMES[st['cause']]}, " \
                f"{errs_chk} errors in check"
            assert errs_chk == 0, f"60 mV: in run after {errs_chk} errors in check"
            words = []
            while len(words) < 400:
                await lane.step()
                if int(dut.word_valid_o.value):
                    words.append(int(dut.word_o.value))
            n, errs = check_words(words)
            dut._log.info(f"60 mV: in run, {n} bits checked in Python, {errs} errors")
            assert errs == 0 and n > 0, f"60 mV: ran with {errs} errors in {n} bits"
        m.close()


@cocotb.test()
async def test_sslms_trains(dut):
    """(c) from boost 0 and dLev 0 the loops reach a boost whose model eye is within 15 % of the best,
    and within one code of it."""
    Model = model_class()
    await start(dut)
    misses = []
    for corner in ("tt", "ss_cold"):
        await restart(dut)
        m = Model(params(corner), SEED)
        m.pattern(PRBS7)
        start_codes = []

        def watch(lane, seen):
            if state(dut) == ADAPT and not start_codes:
                start_codes.append((int(dut.boost_o.value), int(dut.dlev_o.value)))
        lane, seen = await sequence(dut, m, watch=watch)
        boost, dlev = int(dut.boost_o.value), int(dut.dlev_o.value)
        eyes = [m.eye_mv(b) for b in range(8)]
        loss = 1 - eyes[boost] / max(eyes)
        st = await status(dut)
        dut._log.info(f"{corner}: boost {boost} dlev {dlev} after {lane.cycle} ckw, eyes "
                      f"{[round(e, 1) for e in eyes]} mV, loss {100 * loss:.1f} %, h0 "
                      f"{m.h0_mv(boost):.1f} mV, states {[STATE_NAMES[s] for s in seen]}, "
                      f"pins {st['boost_pin']}/{st['dlev_pin']}")
        if start_codes != [(0, 0)]:
            misses.append(f"{corner}: adapt started at {start_codes}")
        if loss > 0.15:
            misses.append(f"{corner}: boost {boost} eye {eyes[boost]:.1f} mV, best {max(eyes):.1f} mV")
        # the loop's direction: a flat eye curve lets a loop pinned at its start pass the loss test
        best = max(range(8), key=lambda b: eyes[b])
        if abs(boost - best) > 1:
            misses.append(f"{corner}: boost {boost} is more than one code from the best eye's {best}")
        if st["state"] != RUN:
            misses.append(f"{corner}: ends in {STATE_NAMES[st['state']]} ({CAUSE_NAMES[st['cause']]})")
        m.close()
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_sslms_end_centred(dut):
    """(D1) at the end of training on the model at tt and ss_cold: boost frozen, then dLev alone; the
    share of even ones above the trained dLev within 35 to 65 %, counted on the model's own samples
    (noise on) over 4000 ckw in run; the trained dLev within one code of the median one's."""
    Model = model_class()
    await start(dut)
    misses = []
    for corner in ("tt", "ss_cold"):
        await restart(dut)
        m = Model(params(corner), SEED)
        m.pattern(PRBS7)
        lane, _ = await sequence(dut, m, lane=Lane(dut, m, trace=True))
        boost, dlev = int(dut.boost_o.value), int(dut.dlev_o.value)
        adapt = [r for r in lane.trace if r[1] == ADAPT]
        moves = [k for k in range(1, len(adapt)) if adapt[k][2:4] != adapt[k - 1][2:4]]
        last_boost = max((k for k in moves if adapt[k][2] != adapt[k - 1][2]), default=0)
        alone = [k for k in moves if k > last_boost]
        ones = above = 0
        if state(dut) == RUN:
            for _ in range(4000):
                de, _, ee = await lane.step()
                ones += bin(de).count("1")
                above += bin(de & ee).count("1")
        share = 100.0 * above / ones if ones else float("nan")
        med = (m.median_one_mv(boost) - m.get("err_offset_mv")) / m.get("ladder_step_mv")
        dut._log.info(f"{corner}: boost {boost} dlev {dlev}, {len(alone)} dLev steps after boost's last "
                      f"move, share above {share:.1f} % of {ones} ones (noiseless {m.share_above_pct(boost, dlev):.1f} %), "
                      f"median one at code {med:.2f}, ends in {STATE_NAMES[state(dut)]}")
        if state(dut) != RUN:
            misses.append(f"{corner}: ends in {STATE_NAMES[state(dut)]}")
        elif not 35.0 <= share <= 65.0:
            misses.append(f"{corner}: {share:.1f} % of the even ones above dLev {dlev}")
        if abs(dlev - med) > 1.0:
            misses.append(f"{corner}: dLev {dlev} is {dlev - med:+.2f} codes from the median one's")
        if not alone:
            misses.append(f"{corner}: dLev never moved alone after boost froze")
        m.close()
    assert not misses, "; ".join(misses)


class ShareLane(Lane):
    """An error slicer whose share of even ones above dLev is a table of the dLev code: every even
    bit a one, the odd bits random, each error decision drawn with the share (fixed seed)."""

    def __init__(self, dut, shares, seed):
        super().__init__(dut, None)
        self.shares, self.rng = shares, random.Random(seed)

    async def step(self):
        dut = self.dut
        await FallingEdge(dut.clk_i)
        p = self.shares(int(dut.dlev_o.value))
        ee = sum((self.rng.random() < p) << j for j in range(4))
        dut.de_i.value, dut.do_i.value, dut.ee_i.value = 0xF, self.rng.getrandbits(4), ee
        self.cycle += 1


@cocotb.test()
async def test_sslms_end_pairs(dut):
    """(D1, W3) dLev dithering over a pair at 66 / 40 % of the ones above it ends on the 40 % code,
    over a pair at 45 / 30 % on the 45 % code, at T = 1 and T = 255 (R 8, H 512, W 512); the codes
    below the pair hold every one above them, those above it none"""
    await start(dut)
    misses = []
    a = 30
    for hi, lo, want in ((0.66, 0.40, a + 1), (0.45, 0.30, a)):
        def shares(code, hi=hi, lo=lo):
            return 1.0 if code < a else hi if code == a else lo if code == a + 1 else 0.0
        for t in (1, 255):
            await reset(dut)
            await apb_write(dut, LMSCFG, (RESET_VALUES[LMSCFG] & ~0xFF) | t)
            await go(dut)
            lane = ShareLane(dut, shares, SEED + t)
            seen = []

            def done():
                s = state(dut)
                if not seen or seen[-1] != s:
                    seen.append(s)
                return ADAPT in seen and s != ADAPT
            ok = await lane.run_until(done, SEQ_LIMIT)
            dlev = int(dut.dlev_o.value)
            dut._log.info(f"{round(100 * hi)} / {round(100 * lo)} % at codes {a} / {a + 1}, T = {t}: dLev "
                          f"{dlev} after {lane.cycle} ckw, states {[STATE_NAMES[x] for x in seen]}")
            if not ok or seen[-1] != CAL2:
                misses.append(f"{round(100 * hi)}/{round(100 * lo)}, T = {t}: adapt ended in "
                              f"{[STATE_NAMES[x] for x in seen]}")
            elif dlev != want:
                misses.append(f"{round(100 * hi)}/{round(100 * lo)}, T = {t}: dLev {dlev}, not {want}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_boost_never_turns(dut):
    """(D1) a boost whose votes always balance (H = 0, no turn on a hold) never has its R turns: adapt
    ends in fault with adapt_timeout, as before the end rule"""
    await start(dut)
    await apb_write(dut, LMSCFG, 0x0000_0820)          # T 32, R 8, H 0
    await apb_write(dut, ADAPT_TO, 4096)
    await go(dut)
    # two even ones a ckw, the bits before them 0 and 1, every error decision 0: dLev pins at 0
    # (turns), boost's two votes cancel
    rows = [(0x3, 0x1, 0x0)] * (2048 + 4096 + 256)
    feeder = Feeder(dut, rows)
    seen = []
    while feeder.i < len(rows) and state(dut) != FAULT:
        await FallingEdge(dut.clk_i)
        if not seen or seen[-1] != state(dut):
            seen.append(state(dut))
    feeder.task.cancel()
    st = await status(dut)
    dut._log.info(f"states {[STATE_NAMES[x] for x in seen]}, boost {int(dut.boost_o.value)}, cause "
                  f"{CAUSE_NAMES[st['cause']]} from {STATE_NAMES[st['fstate']]}")
    assert st["state"] == FAULT and st["fstate"] == ADAPT and CAUSE_NAMES[st["cause"]] == "adapt_timeout", \
        f"ends in {STATE_NAMES[st['state']]} from {STATE_NAMES[st['fstate']]}, cause {CAUSE_NAMES[st['cause']]}"
    assert int(dut.boost_o.value) == 0 and st["dlev_pin"] == 1


@cocotb.test()
async def test_sslms_pinned(dut):
    """(c) a ladder too short for the eye: dLev pins at its top and is flagged."""
    Model = model_class()
    await start(dut)
    m = Model(params("tt"), SEED)
    m.set("ladder_step_mv", 1.0)               # 63 mV of ladder under a 100 mV main cursor
    m.pattern(PRBS7)
    await go(dut)
    lane = Lane(dut, m)
    ok = await lane.run_until(lambda: int(dut.dlev_o.value) == 63, 4096)
    await lane.run_until(lambda: False, 1024)   # pushing against the top
    st = await status(dut)
    dlev = int(dut.dlev_o.value)
    dut._log.info(f"pinned: dlev {dlev} after {lane.cycle} ckw, h0 {m.h0_mv(int(dut.boost_o.value)):.1f} mV, "
                  f"state {STATE_NAMES[st['state']]}, flags boost {st['boost_pin']} dlev {st['dlev_pin']}")
    m.close()
    assert ok, "dLev never reached 63"
    assert dlev == 63 and st["dlev_pin"] == 1, f"dLev {dlev}, pin flag {st['dlev_pin']}"


@cocotb.test()
async def test_no_data(dut):
    """(g) no data (TX idle, then constant zeros): the sequencer times out into fault, never run."""
    Model = model_class()
    await start(dut)
    misses = []
    for kind, name in ((IDLE, "idle"), (ZEROS, "zeros")):
        await restart(dut)
        m = Model(params("tt"), SEED)
        m.pattern(kind)
        lane, seen = await sequence(dut, m)
        st = await status(dut)
        dut._log.info(f"{name}: states {[STATE_NAMES[s] for s in seen]}, cause "
                      f"{CAUSE_NAMES[st['cause']]} after {lane.cycle} ckw")
        if RUN in seen or st["state"] != FAULT:
            misses.append(f"{name}: states {[STATE_NAMES[s] for s in seen]}")
        elif CAUSE_NAMES[st["cause"]] not in ("no_lock", "adapt_timeout"):
            misses.append(f"{name}: cause {CAUSE_NAMES[st['cause']]}")
        m.close()
    assert not misses, "; ".join(misses)


class DeadLane(Lane):
    """The lane model, with every slicer stuck low once dead is set."""
    dead = False

    async def step(self):
        out = await super().step()
        if self.dead:
            self.dut.de_i.value, self.dut.do_i.value, self.dut.ee_i.value = 0, 0, 0
            return 0, 0, 0
        return out


@cocotb.test()
async def test_dead_after_cal(dut):
    """(B2) slicers stuck low once a calibration ends (the first, or the one before check): fault
    with cause no_lock."""
    Model = model_class()
    await start(dut)
    misses = []
    for cal_state in (CAL, CAL2):
        await restart(dut)
        m = Model(params("tt"), SEED)
        m.pattern(PRBS7)

        def kill(lane, seen):
            if cal_state in seen and seen[-1] != cal_state:
                lane.dead = True
        lane, seen = await sequence(dut, m, watch=kill, lane=DeadLane(dut, m))
        st = await status(dut)
        name = STATE_NAMES[cal_state]
        dut._log.info(f"dead after {name}: states {[STATE_NAMES[s] for s in seen]}, cause "
                      f"{CAUSE_NAMES[st['cause']]}, fault from {STATE_NAMES[st['fstate']]}, "
                      f"after {lane.cycle} ckw")
        m.close()
        if not (st["state"] == FAULT and CAUSE_NAMES[st["cause"]] == "no_lock"):
            misses.append(f"dead after {name}: ends in {STATE_NAMES[st['state']]}, cause "
                          f"{CAUSE_NAMES[st['cause']]}")
    assert not misses, "; ".join(misses)


async def write_config(dut, values):
    for addr in CONFIG:
        await apb_write(dut, addr, values[addr])


async def traced(dut, m, write_in=None, limit=SEQ_LIMIT, tail=64):
    """A whole sequence on the model from the start bit, with the hostile configuration written
    when the sequencer enters write_in (None: never), the lane stepping on meanwhile; the trace
    of states and codes each ckw to the end and tail ckw past it."""
    lane = Lane(dut, m, trace=True)
    await go(dut)
    written = []

    async def writer():
        while state(dut) != write_in:
            await FallingEdge(dut.clk_i)
        written.append(lane.cycle)
        await write_config(dut, HOSTILE)
    w = cocotb.start_soon(writer()) if write_in is not None else None
    ok = await lane.run_until(lambda: state(dut) in (RUN, FAULT), limit)
    await lane.run_until(lambda: False, tail)
    if w is not None and not written:
        w.cancel()
    elif w is not None:
        await w
    return ok, lane.trace, written


@cocotb.test()
async def test_config_every_state(dut):
    """(V5) every configuration register written in every state of seq: the loops and the
    sequence as without the writes until the next start, which takes the new values."""
    Model = model_class()
    await start(dut)
    misses = []
    refs = {}
    for pattern in (PRBS7, ZEROS):
        await reset(dut)
        m = Model(params("tt"), SEED)
        m.pattern(pattern)
        ok, refs[pattern], _ = await traced(dut, m)
        m.close()
        if not ok:
            misses.append(f"reference on pattern {pattern} did not end")
    states = [(s, PRBS7) for s in (CAL, ADAPT, CAL2, CHECK, RUN)] + [(FAULT, ZEROS)]
    for s, pattern in states:
        await reset(dut)
        m = Model(params("tt"), SEED)
        m.pattern(pattern)
        ok, trace, written = await traced(dut, m, write_in=s)
        m.close()
        ref = refs[pattern]
        first = next((k for k, (a, b) in enumerate(zip(trace, ref)) if a != b), None)
        dut._log.info(f"written in {STATE_NAMES[s]} at ckw {written}: {len(trace)} ckw traced, "
                      f"ends in {STATE_NAMES[trace[-1][1]]}, first difference "
                      f"{None if first is None else (trace[first], ref[first])}")
        if not written:
            misses.append(f"{STATE_NAMES[s]}: never entered")
        elif first is not None or len(trace) != len(ref):
            misses.append(f"{STATE_NAMES[s]}: the trace differs at ckw "
                          f"{first if first is not None else min(len(trace), len(ref))}")
        # the next start takes the values: one ckw allowed in cal, so cal times out
        await apb_write(dut, CTRL, 0x3)
        lane = Lane(dut, Model(params("tt"), SEED))
        await lane.run_until(lambda: state(dut) in (RUN, FAULT), 64)
        lane.m.close()
        sh = {n: int(getattr(dut, n).value) for n in SHADOWS}
        st = await status(dut)
        if sh != SHADOWS:
            misses.append(f"{STATE_NAMES[s]}: after restart the loops read {sh}")
        if not (st["state"] == FAULT and st["fstate"] == CAL and CAUSE_NAMES[st["cause"]] == "adapt_timeout"):
            misses.append(f"{STATE_NAMES[s]}: after restart {STATE_NAMES[st['state']]} from "
                          f"{STATE_NAMES[st['fstate']]}, cause {CAUSE_NAMES[st['cause']]}")
    # written while idle: taken at the start
    await reset(dut)
    await write_config(dut, HOSTILE)
    m = Model(params("tt"), SEED)
    m.pattern(PRBS7)
    ok, trace, _ = await traced(dut, m)
    m.close()
    st = await status(dut)
    if not (st["state"] == FAULT and st["fstate"] == CAL):
        misses.append(f"idle: after the start {STATE_NAMES[st['state']]} from {STATE_NAMES[st['fstate']]}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def test_train_vote(dut):
    """(V5) training with T = 0 (stored as 1), 1 and 255: each ends in run with no error in check;
    T = 0 trains exactly as T = 1."""
    Model = model_class()
    await start(dut)
    misses = []
    traces = {}
    for t in (0, 1, 255):
        await reset(dut)
        await apb_write(dut, LMSCFG, (RESET_VALUES[LMSCFG] & ~0xFF) | t)
        m = Model(params("tt"), SEED)
        m.pattern(PRBS7)
        ok, traces[t], _ = await traced(dut, m)
        st = await status(dut)
        errs, _ = await apb_read(dut, ERRS)
        boost = int(dut.boost_o.value)
        eyes = [m.eye_mv(b) for b in range(8)]
        dut._log.info(f"T = {t}: {STATE_NAMES[st['state']]} (cause {CAUSE_NAMES[st['cause']]}) after "
                      f"{len(traces[t])} ckw, boost {boost} dlev {int(dut.dlev_o.value)}, {errs} "
                      f"errors in check, eye loss {100 * (1 - eyes[boost] / max(eyes)):.1f} %")
        m.close()
        if not ok or st["state"] != RUN or errs != 0:
            misses.append(f"T = {t}: ends in {STATE_NAMES[st['state']]}, cause "
                          f"{CAUSE_NAMES[st['cause']]}, {errs} errors")
    if traces[0] != traces[1]:
        misses.append("T = 0 trains otherwise than T = 1")
    assert not misses, "; ".join(misses)
