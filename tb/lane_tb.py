"""Shared pieces of the logic benches: clock, reset, APB-lite, the PRBS7 stream and the lane model."""
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", f) for f in
       ("rx_gear.sv", "prbs7_chk.sv", "offset_cal.sv", "sslms.sv", "seq.sv", "regs.sv", "rx_logic.sv")]
CASES = os.path.join(ROOT, "tests", "cases")

CKW_NS = 4

# register map
CTRL, STATUS, CODES, OVR, CALCFG, LMSCFG = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
CAL_TO, ADAPT_TO, CHK_TO, CHK_WIN, CHK_MAX, BITS, ERRS = 0x18, 0x1C, 0x20, 0x24, 0x28, 0x2C, 0x30
LMSWIN = 0x34

# seq states and causes
IDLE_STATE, CAL, ADAPT, CAL2, CHECK, RUN, FAULT = range(7)
STATE_NAMES = ["idle", "cal", "adapt", "cal2", "check", "run", "fault"]
CAUSE_NAMES = ["none", "no_lock", "adapt_timeout", "errors"]

# model patterns
PRBS7, ZEROS, ONES, ALT, IDLE = range(5)


def model_class():
    """Model from model/fujara_model.py (needs `make -C model`)."""
    path = os.path.join(ROOT, "model")
    if path not in sys.path:
        sys.path.insert(0, path)
    from fujara_model import Model
    return Model


def params(corner):
    p = os.path.join(CASES, f"params_{corner}.txt")
    if not os.path.exists(p):
        raise FileNotFoundError(f"{p} is missing")
    return p


def prbs7(n, seed=0x7F):
    """x^7 + x^6 + 1, b[k] = b[k-7] ^ b[k-6]; the first seven bits are the seed."""
    s = [(seed >> i) & 1 for i in range(7)]
    while len(s) < n:
        s.append(s[-7] ^ s[-6])
    return s[:n]


def nibbles(bits):
    """Serial bits (even first) -> list of (de, do) per ckw, bit 0 earliest."""
    out = []
    for k in range(0, len(bits) - 7, 8):
        de = sum(bits[k + 2 * j] << j for j in range(4))
        do = sum(bits[k + 2 * j + 1] << j for j in range(4))
        out.append((de, do))
    return out


async def start(dut):
    """Clock, all inputs known, synchronous reset for two cycles; the sequencer left idle."""
    Clock(dut.clk_i, CKW_NS, unit="ns").start()
    dut.rst_ni.value = 0
    for s in (dut.de_i, dut.do_i, dut.ee_i, dut.psel_i, dut.penable_i, dut.pwrite_i,
              dut.paddr_i, dut.pwdata_i):
        s.value = 0
    for _ in range(2):
        await RisingEdge(dut.clk_i)
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1


async def go(dut):
    """CTRL.start: the sequencer leaves idle."""
    await apb_write(dut, CTRL, 0x1)


async def apb_write(dut, addr, data):
    await FallingEdge(dut.clk_i)
    dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 1, 0, 1
    dut.paddr_i.value, dut.pwdata_i.value = addr, data
    await FallingEdge(dut.clk_i)
    dut.penable_i.value = 1
    err = None
    await RisingEdge(dut.clk_i)
    err = int(dut.pslverr_o.value)
    await FallingEdge(dut.clk_i)
    dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 0, 0, 0
    return err


async def apb_read(dut, addr):
    await FallingEdge(dut.clk_i)
    dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 1, 0, 0
    dut.paddr_i.value = addr
    await FallingEdge(dut.clk_i)
    dut.penable_i.value = 1
    await RisingEdge(dut.clk_i)
    data, err = int(dut.prdata_o.value), int(dut.pslverr_o.value)
    await FallingEdge(dut.clk_i)
    dut.psel_i.value, dut.penable_i.value = 0, 0
    return data, err


class Feeder:
    """Nibbles into de/do/ee one a ckw (then zeros), in the background; records the checker's
    lock, bits and errors seen at each falling edge, before that edge's nibbles."""

    def __init__(self, dut, rows, tail=8):
        self.dut, self.rows, self.tail = dut, rows, tail
        self.i = 0
        self.seen = []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        for k in range(len(self.rows) + self.tail):
            await FallingEdge(dut.clk_i)
            self.seen.append((int(dut.lock_o.value), int(dut.u_chk.bits_o.value),
                              int(dut.u_chk.errs_o.value)))
            r = self.rows[k] if k < len(self.rows) else (0, 0, 0)
            dut.de_i.value, dut.do_i.value = r[0], r[1]
            dut.ee_i.value = r[2] if len(r) > 2 else 0
            self.i = k + 1

    def at_end(self):
        """The checker's figures once the last full word of the rows is counted, none after:
        a word is in the gearbox two ckw after its second nibble, judged and counted in two more."""
        return self.seen[len(self.rows) + 4]

    async def wait(self, n):
        while self.i < n:
            await FallingEdge(self.dut.clk_i)


def codes(dut):
    return (int(dut.cal_o.value), int(dut.boost_o.value), int(dut.trim_e_o.value),
            int(dut.trim_o_o.value), int(dut.dlev_o.value))


class Lane:
    """The model closed around the RTL, one ckw a step: the codes out, the nibbles in."""

    def __init__(self, dut, model, trace=False):
        self.dut, self.m = dut, model
        self.cycle = 0
        self.trace = [] if trace else None
        self._last = None

    async def step(self):
        dut = self.dut
        await FallingEdge(dut.clk_i)
        c = codes(dut)
        if c != self._last:
            self.m.codes(*c)
            self._last = c
        de, do, ee = self.m.step()
        dut.de_i.value, dut.do_i.value, dut.ee_i.value = de, do, ee
        self.cycle += 1
        if self.trace is not None:
            self.trace.append((self.cycle, int(dut.state_o.value), c[1], c[4], c[2], c[3]))
        return de, do, ee

    async def run_until(self, done, limit):
        """Steps until done() or limit ckw; True when done."""
        for _ in range(limit):
            await self.step()
            if done():
                return True
        return False


def state(dut):
    return int(dut.state_o.value)


def settled(dut):
    return state(dut) in (RUN, FAULT)
