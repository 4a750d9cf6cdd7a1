"""fujara-rx lane model from Python: ctypes over model/build/libfujara_rx.so (`make -C model`)."""
import ctypes
import math
import os

LIB_PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "build", "libfujara_rx.so")

PATTERNS = {"prbs7": 0, "zeros": 1, "ones": 2, "alt": 3, "idle": 4}

_lib = None


def library():
    """The model library, loaded once; a clear error when it has not been built."""
    global _lib
    if _lib is None:
        if not os.path.exists(LIB_PATH):
            raise FileNotFoundError(f"{LIB_PATH} is missing: build it with `make -C model`")
        lib = ctypes.CDLL(LIB_PATH)
        vp, cp, d, i, u32 = ctypes.c_void_p, ctypes.c_char_p, ctypes.c_double, ctypes.c_int, ctypes.c_uint32
        for name, res, args in (
                ("fujara_model_open", vp, [cp, u32]),
                ("fujara_model_close", None, [vp]),
                ("fujara_model_error", cp, []),
                ("fujara_model_set", i, [vp, cp, d]),
                ("fujara_model_get", d, [vp, cp]),
                ("fujara_model_codes", None, [vp, i, i, i, i, i]),
                ("fujara_model_pattern", None, [vp, i]),
                ("fujara_model_step", u32, [vp]),
                ("fujara_model_eye_mv", d, [vp, i]),
                ("fujara_model_h0_mv", d, [vp, i]),
                ("fujara_model_max_one_mv", d, [vp, i]),
                ("fujara_model_median_one_mv", d, [vp, i]),
                ("fujara_model_err_threshold_mv", d, [vp, i]),
                ("fujara_model_share_above_pct", d, [vp, i, i]),
                ("fujara_model_threshold_mv", d, [vp, i, i])):
            f = getattr(lib, name)
            f.restype, f.argtypes = res, args
        _lib = lib
    return _lib


class Model:
    """One lane: Model(param_path, seed); codes(), pattern(), step() -> (de, do, ee), one ckw a step."""

    def __init__(self, param_path, seed=1):
        self._h = None
        self._lib = library()
        self._h = self._lib.fujara_model_open(os.fsencode(param_path), seed)
        if not self._h:
            raise ValueError(f"fujara model: {self._lib.fujara_model_error().decode()}")

    def close(self):
        if self._h:
            self._lib.fujara_model_close(self._h)
            self._h = None

    def __del__(self):
        self.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _handle(self):
        if not self._h:
            raise ValueError("fujara model: closed")
        return self._h

    def codes(self, cal, boost, trim_e, trim_o, dlev):
        self._lib.fujara_model_codes(self._handle(), int(cal), int(boost), int(trim_e), int(trim_o), int(dlev))

    def pattern(self, kind):
        """'prbs7', 'zeros', 'ones', 'alt', 'idle' (or the header's number), from the next step on."""
        k = PATTERNS[kind] if isinstance(kind, str) else int(kind)
        self._lib.fujara_model_pattern(self._handle(), k)

    def step(self):
        """One ckw: (de, do, ee), 4 bits each, bit 0 earliest."""
        w = self._lib.fujara_model_step(self._handle())
        return w & 0xF, (w >> 4) & 0xF, (w >> 8) & 0xF

    def set(self, key, value):
        """Override a table entry ('noise_mv' sets all eight codes, 'noise_mv[3]' one)."""
        if self._lib.fujara_model_set(self._handle(), key.encode(), float(value)) != 0:
            raise ValueError(f"fujara model: {self._lib.fujara_model_error().decode()}")

    def get(self, key):
        v = self._lib.fujara_model_get(self._handle(), key.encode())
        if math.isnan(v):
            raise KeyError(f"fujara model: no scalar parameter '{key}'")
        return v

    def eye_mv(self, boost):
        return self._lib.fujara_model_eye_mv(self._handle(), int(boost))

    def h0_mv(self, boost):
        return self._lib.fujara_model_h0_mv(self._handle(), int(boost))

    def max_one_mv(self, boost):
        return self._lib.fujara_model_max_one_mv(self._handle(), int(boost))

    def median_one_mv(self, boost):
        return self._lib.fujara_model_median_one_mv(self._handle(), int(boost))

    def err_threshold_mv(self, dlev):
        return self._lib.fujara_model_err_threshold_mv(self._handle(), int(dlev))

    def share_above_pct(self, boost, dlev):
        """Share of the PRBS7's ones above the error slicer's threshold at dlev, noiseless, at boost's eye centre."""
        return self._lib.fujara_model_share_above_pct(self._handle(), int(boost), int(dlev))

    def threshold_mv(self, slicer, trim):
        """Data slicer threshold at a trim code (mV, input-referred); slicer 0 or 'e' = E, 1 or 'o' = O."""
        s = {"e": 0, "o": 1}.get(slicer, slicer)
        return self._lib.fujara_model_threshold_mv(self._handle(), int(s), int(trim))
