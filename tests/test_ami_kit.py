"""The IBIS-AMI kit as board and package teams receive it: ibis/fujara_rx.ibs, ibis/fujara_rx.ami and
model/build/libfujara_rx.so copied alone into an empty folder, loaded from another folder through
pyibis-ami at each lane corner."""
import ctypes
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

KIT = ("ibis/fujara_rx.ibs", "ibis/fujara_rx.ami", "model/build/libfujara_rx.so")
CORNERS = ("tt", "ss", "ss_cold", "ff")
UI = 500e-12
NSPUI = 32
DT = UI / NSPUI


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """the three files alone in one folder; the tests run from another"""
    r = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    folder = tmp_path_factory.mktemp("kit")
    for f in KIT:
        assert os.path.isfile(os.path.join(ROOT, f)), f"{f} is missing"
        shutil.copy(os.path.join(ROOT, f), folder)
    assert sorted(os.listdir(folder)) == sorted(os.path.basename(f) for f in KIT)
    elsewhere = tmp_path_factory.mktemp("elsewhere")
    here = os.getcwd()
    os.chdir(elsewhere)
    from pyibisami.ibis.file import IBISModel
    ibis = IBISModel(str(folder / "fujara_rx.ibs"))
    yield ibis
    os.chdir(here)


def configurator(ibis):
    from pyibisami.ami.configurator import AMIParamConfigurator
    assert ibis.mod == "rx_in"
    assert ibis.dll_path.is_file() and ibis.ami_path.is_file(), (ibis.dll_path, ibis.ami_path)
    return AMIParamConfigurator(ibis.ami_path.read_text())


def channel(n=1024, tau=60e-12):
    """a first-order channel, its impulse in V/s at DT"""
    t = np.arange(n) * DT
    return np.exp(-t / tau) / tau * (1 - np.exp(-DT / tau)) / (DT / tau)


def init(ibis, h=None, **change):
    """AMI_Init through pyibis-ami with the .ami's values, some changed or added"""
    from pyibisami.ami.model import AMIModel
    cfg = configurator(ibis)
    params = dict(cfg.input_ami_params, **change)
    model = AMIModel(str(ibis.dll_path))
    model.initialize(cfg.get_init(UI, DT, channel() if h is None else h, ami_params=params))
    return model, (model.msg or b"").decode(), params


def init_return(ibis, params):
    """AMI_Init's return value and handle. pyibis-ami's AMIModel.initialize calls AMI_Init and drops
    what it returns, so this step alone calls it by ctypes, with pyibis-ami's own parameter string."""
    from pyibisami.ami.model import ami_params_string
    lib = ctypes.CDLL(str(ibis.dll_path))
    f = lib.AMI_Init
    f.restype = ctypes.c_long
    f.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                  ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                  ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    h = channel()
    buf = (ctypes.c_double * len(h))(*h)
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    rc = f(buf, len(h), 0, DT, UI, ami_params_string(params).encode(), ctypes.byref(out),
           ctypes.byref(handle), ctypes.byref(msg))
    if handle.value:
        lib.AMI_Close.argtypes = [ctypes.c_void_p]
        lib.AMI_Close(handle)
    return rc, handle.value, msg.value.decode()


def prbs7(n):
    s, out = 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return np.array(out)


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_runs_from_an_empty_folder(kit, corner):
    model, msg, _ = init(kit, corner=corner)
    assert msg.startswith("fujara_rx: rx_fe") and f"of {corner} " in msg and "shipped table" in msg, msg
    h = np.array(model.initOut) * DT
    assert np.all(np.isfinite(h))
    assert 0.05 < np.abs(h).max() < 10 and abs(h.sum()) < 0.9 * np.abs(h).max() * 10
    x = np.repeat(0.2 * (2.0 * prbs7(400) - 1), NSPUI)
    unit = np.zeros(len(x))
    unit[0] = 1 / DT
    model, msg, _ = init(kit, h=unit, corner=corner)
    g = np.array(model.initOut) * DT                                # the receiver's filters alone
    y, clocks, _ = model.getWave(x.copy(), bits_per_call=100)
    assert np.all(np.isfinite(y)) and 0.01 < np.abs(y).max() < 10
    n = 2 * len(x)
    want = np.fft.irfft(np.fft.rfft(x, n) * np.fft.rfft(g, n), n)[:len(x)]
    assert np.abs(y - want).max() < 1e-9                            # GetWave is the Init impulse
    assert np.all(np.diff(clocks[clocks > 0]) == pytest.approx(UI))


def test_shipped_tables_carry_the_preamp(kit):
    """every corner's compiled-in table has the preamp in front of the slicers (V2): a table made
    before it ends at the CTLE, and AMI_Init says so; `make tables` writes the preamp in"""
    without = [c for c in CORNERS if "and preamp" not in init(kit, corner=c)[1]]
    assert not without, f"shipped tables without the preamp: {without}"


def test_each_corner_is_its_committed_table(kit, tmp_path):
    """the compiled-in table of a corner gives what the committed file gives, read in its place"""
    got = {}
    for corner in CORNERS:
        shipped, msg, _ = init(kit, corner=corner, boost=3)
        path = os.path.join(ROOT, "model", "tables", f"{corner}.params")
        read, msg2, _ = init(kit, corner=corner, boost=3, table=path)
        assert "shipped table" in msg and path in msg2, (msg, msg2)
        assert np.array(shipped.initOut) == pytest.approx(np.array(read.initOut), rel=0, abs=0)
        got[corner] = np.array(shipped.initOut)
    for a in CORNERS:
        for b in CORNERS:
            if a < b:
                assert np.abs(got[a] - got[b]).max() > 1e-3 * np.abs(got[a]).max(), (a, b)


@pytest.mark.parametrize("change, names", [
    ({"boost": 9}, ("boost", "'9'", "0 .. 7")),
    ({"boost": -1}, ("boost", "'-1'", "0 .. 7")),
    ({"boost": "abc"}, ("boost", "'abc'", "Integer")),
    ({"bost": 5}, ("unknown parameter", "'bost'", "'5'")),
    ({"dlev": 64}, ("dlev", "'64'", "0 .. 63")),
    ({"adapt": "maybe"}, ("adapt", "'maybe'", "Boolean")),
    ({"corner": "typ"}, ("corner", "'typ'", "tt ss ss_cold ff")),
    ({"table": "/nonexistent/fujara_rx.params"}, ("table", "/nonexistent/fujara_rx.params", "cannot open")),
])
def test_bad_parameter_fails_naming_it(kit, change, names):
    model, msg, params = init(kit, **change)
    assert msg.startswith("fujara_rx: AMI_Init failed: "), msg
    for n in names:
        assert n in msg, (n, msg)
    rc, handle, msg2 = init_return(kit, params)
    assert (rc, handle, msg2) == (0, None, msg)


def test_unreadable_table_fails_naming_it(kit, tmp_path):
    bad = tmp_path / "garbled.params"
    bad.write_text("corner = tt\nfe_k 1\n")
    _, msg, params = init(kit, table=str(bad))
    assert msg.startswith("fujara_rx: AMI_Init failed: table = ") and str(bad) in msg and "no '='" in msg, msg
    assert init_return(kit, params)[0] == 0
    _, msg, _ = init(kit, table=os.path.join(ROOT, "model", "tables", "ss.params"))   # corner tt, ss table
    assert "for corner ss, not corner = 'tt'" in msg, msg


def test_declared_ranges_are_the_checked_ones(kit):
    """the .ami's Model_Specific against model/tables/ami_params.txt (compiled in), each Range's ends
    accepted by AMI_Init and one past each refused"""
    from ami import declarations
    decl = declarations()
    cfg = configurator(kit)
    ms = cfg.ami_param_defs["Model_Specific"]
    assert sorted(ms) == sorted(decl)
    for name, d in decl.items():
        p = ms[name]
        assert (p.ptype, p.pusage) == (d["type"], "In"), name
        if d["type"] == "Integer":
            lo, hi = (int(v) for v in d["values"])
            assert (p.pmin, p.pmax) == (lo, hi), name
            for v, ok in ((lo, True), (hi, True), (lo - 1, False), (hi + 1, False)):
                _, msg, _ = init(kit, **{name: v})
                assert msg.startswith("fujara_rx: rx_fe") == ok, (name, v, msg)
        elif d["format"] == "List":
            assert d["type"] == "Boolean" or p.pvalue == d["values"], name   # a Boolean List reads as a Value
            for v in d["values"]:
                _, msg, _ = init(kit, **{name: v})
                assert msg.startswith("fujara_rx: rx_fe"), (name, v, msg)


def test_shipped_ami_names_the_corners(kit):
    text = kit.ami_path.read_text()
    assert "typ, min, max are the corners tt, ss, ff; ss_cold has no IBIS column" in text
    cfg = configurator(kit)
    params = cfg.input_ami_params
    assert (params["corner"], params["table"]) == ("tt", "")


def adapt_run(kit, corner, nbits, **change):
    """GetWave with adapt True on PRBS7 through the corner table's own channel: the codes each 500 bits"""
    from stateye import read_table, resample
    t = read_table(os.path.join(ROOT, "model", "tables", f"{corner}.params"))
    cdt = float(t["chan_dt_ps"][0]) * 1e-12
    hc = np.array([float(v) for v in t["chan_impulse"]])
    g = resample(hc, cdt, DT, int(len(hc) * cdt / DT) + 2)        # V per V of EMF, each step DT
    a = 0.8 * (2.0 * prbs7(127) - 1)
    period = np.zeros(127 * NSPUI)
    np.add.at(period, np.arange(len(g)) % len(period), g)
    emf = np.repeat(a, NSPUI)
    pad = np.fft.irfft(np.fft.rfft(emf) * np.fft.rfft(period), len(period))
    x = np.tile(pad, nbits // 127 + 1)[:nbits * NSPUI]
    model, msg, _ = init(kit, h=g / DT, corner=corner, adapt=True, boost=0, dlev=0, **change)
    assert msg.startswith("fujara_rx: rx_fe"), msg
    y, _, out = model.getWave(x, bits_per_call=500)
    codes = [(int(o.split("(boost ")[1].split(")")[0]), int(o.split("(dlev ")[1].split(")")[0])) for o in out]
    return y, np.array(codes)


def settled_bits(codes):
    """bits after which boost and dlev no longer change (the end rule froze them), and the end codes"""
    moved = (codes != codes[-1]).any(axis=1)
    return 500 * (int(np.nonzero(moved)[0].max()) + 1 if moved.any() else 0), codes[-1]


def test_ignore_bits_covers_the_training(kit):
    from ami import IGNORE_BITS, IGNORE_CORNER, IGNORE_SETTLED
    assert f"(Ignore_Bits (Usage Info) (Type Integer) (Format Value {IGNORE_BITS})" in kit.ami_path.read_text()
    settled = {}
    for corner in CORNERS:
        _, codes = adapt_run(kit, corner, IGNORE_BITS * 5 // 4)
        settled[corner], end = settled_bits(codes)
        assert end[0] > 0 and end[1] > 0, (corner, end)
        assert settled[corner] < IGNORE_BITS * 5 // 4, (corner, "still adapting at the run's end")
    print("settled bits:", settled)
    slowest = max(settled, key=settled.get)
    assert max(settled.values()) <= IGNORE_BITS, settled
    assert slowest == IGNORE_CORNER and settled[slowest] == IGNORE_SETTLED, settled


def test_trims_move_the_decisions(kit):
    """a small eye: at trim 16 the ones reach the data slicers and dlev climbs to them; at trim 31
    (about +44 mV) every decision is 0, no sample votes and dlev stays at 0. AMI_Init is linear: the
    trims leave its impulse as it was."""
    x = np.repeat(0.02 * (2.0 * prbs7(6000) - 1), NSPUI)
    dlev, impulse = {}, {}
    for trim in (16, 31):
        model, msg, _ = init(kit, adapt=True, boost=0, dlev=0, trim_e=trim, trim_o=trim, vote=4)
        impulse[trim] = np.array(model.initOut)
        _, _, out = model.getWave(x.copy(), bits_per_call=500)
        dlev[trim] = int(out[-1].split("(dlev ")[1].split(")")[0])
    assert np.array_equal(impulse[16], impulse[31])
    assert dlev[31] == 0 and dlev[16] > 2, dlev


def test_ibis_ccomp_by_value(tmp_path):
    """C_comp's min and max columns hold the smallest and largest values; the ibis bench reads the
    order and the corner of each column from the file, and fails on a column missing"""
    sys.path.insert(0, os.path.join(ROOT, "ibis"))
    import ibis_check as chk
    text = open(os.path.join(ROOT, "ibis", "fujara_rx.ibs")).read()
    row = next(ln for ln in text.splitlines() if ln.startswith("C_comp "))
    typ, lo, hi = row.split()[1:]
    named = next(ln for ln in text.splitlines() if ln.startswith("| C_comp by value: "))
    c_typ, c_lo, c_hi = (w.rstrip(",") for w in named.split()[5::2])
    swapped = text.replace(row, f"C_comp          {typ}  {hi}  {lo}").replace(
        named, f"| C_comp by value: typ {c_typ}, min {c_hi}, max {c_lo}")
    na = text.replace(row, f"C_comp          {typ}  NA  {hi}")
    got = {}
    for name, t in (("file", text), ("swapped", swapped), ("na", na)):
        p = tmp_path / f"{name}.ibs"
        p.write_text(t)
        try:
            got[name] = chk.ccomp_columns(str(p), chk.read_ibs(str(p))[1])
        except SystemExit as e:
            got[name] = e.code
    landed, vals, ok = got["file"]
    assert ok and vals[1] <= vals[0] <= vals[2] and landed["tt"] == 0 and sorted(landed) == ["ff", "ss", "tt"]
    assert got["swapped"][2] is False
    assert got["na"] == 1


LMS_BENCH = """`timescale 1ns/1ps
module lms_bench;
  logic clk = 0, rst_n = 0, clear = 0, settled;
  logic [3:0] de = 0, dod = 0, ee = 0;
  logic [7:0] vote, turns;
  logic [15:0] hold, win;
  logic [2:0] boost;
  logic [5:0] dlev;
  integer i, f, seed, lean;
  sslms dut(.clk_i(clk), .rst_ni(rst_n), .clear_i(clear), .en_i(1'b1), .de_i(de), .do_i(dod), .ee_i(ee),
            .vote_i(vote), .turns_i(turns), .hold_i(hold), .win_i(win), .boost_o(boost), .dlev_o(dlev),
            .boost_pin_o(), .dlev_pin_o(), .settled_o(settled));
  always #2 clk = ~clk;
  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("vote=%d", vote));
    void'($value$plusargs("turns=%d", turns));
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("win=%d", win));
    f = $fopen("rtl.txt", "w");
    repeat (3) @(posedge clk);
    #1 rst_n = 1;
    for (i = 0; i < 20000; i = i + 1) begin
      lean = (i / 1500) % 4;   // stretches where the error slicer leans up, down, or neither
      de = $random(seed);
      dod = $random(seed);
      ee = lean == 0 ? $random(seed) | $random(seed) : lean == 1 ? $random(seed) & $random(seed) : $random(seed);
      clear = (i % 2500) == 2499;   // training again from codes 0
      @(posedge clk);
      #1 $fwrite(f, "%0d %0d %0d %0d %0d %0d %0d\\n", de, dod, ee, clear, dlev, boost, settled);
    end
    $fclose(f);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("seed, vote, turns, hold, win", [(1, 3, 8, 7, 40), (12345, 1, 2, 0, 1), (99, 5, 4, 40, 300),
                                                          (7, 2, 0, 16, 0)])
def test_lms_copy_follows_the_rtl(kit, tmp_path, seed, vote, turns, hold, win):
    """GetWave's SS-LMS against rtl/sslms.sv under Icarus, ckw by ckw, on random nibbles, trained
    again from codes 0 every 2500 ckw: the codes and the end of each training"""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    (tmp_path / "lms_bench.sv").write_text(LMS_BENCH)
    r = subprocess.run(["iverilog", "-g2012", "-o", "lms", "-s", "lms_bench", "lms_bench.sv",
                        os.path.join(ROOT, "rtl", "sslms.sv")], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", "lms", f"+seed={seed}", f"+vote={vote}", f"+turns={turns}", f"+hold={hold}",
                        f"+win={win}"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    rows = np.loadtxt(tmp_path / "rtl.txt", dtype=int)
    assert rows.shape == (20000, 7)
    lib = ctypes.CDLL(str(kit.dll_path))
    lib.fujara_sslms_open.restype = ctypes.c_void_p
    lib.fujara_sslms_open.argtypes = [ctypes.c_int] * 4
    lib.fujara_sslms_ckw.restype = ctypes.c_uint32
    lib.fujara_sslms_ckw.argtypes = [ctypes.c_void_p, ctypes.c_uint32]
    lib.fujara_sslms_close.argtypes = [ctypes.c_void_p]
    h = lib.fujara_sslms_open(vote, turns, hold, max(win, 1))
    got = np.array([lib.fujara_sslms_ckw(h, int(de | do << 4 | ee << 8 | clr << 12))
                    for de, do, ee, clr, _, _, _ in rows])
    lib.fujara_sslms_close(h)
    copy = np.stack([got & 0xFF, (got >> 8) & 0xFF, got >> 16], axis=1)
    bad = [int(k) for k in np.nonzero((copy != rows[:, 4:]).any(axis=1))[0]]
    first = f"first at ckw {bad[0]}: rtl {rows[bad[0], 4:]}, copy {copy[bad[0]]}" if bad else ""
    assert not first, f"{len(bad)} of 20000 ckw differ, {first} (dlev, boost, settled)"
    ends = int((np.diff(rows[:, 6]) == 1).sum())
    print(f"codes changed in {(np.diff(rows[:, 4:6], axis=0) != 0).any(axis=1).sum()} ckw, {ends} trainings ended")
    assert ends >= 4                                               # the end rule runs to its end
