# ==================================================================================================
# sw/bringup.py: ctypes binding of the C++ bring-up code
# ==================================================================================================
import ctypes
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "build", "sw", "libboodle_bringup.so")

READ_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint,
                           ctypes.POINTER(ctypes.c_uint))
WRITE_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint)
WAIT_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint)
SET_FREQ_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_ulong)


class CBus(ctypes.Structure):
    _fields_ = [("read", READ_FN), ("write", WRITE_FN), ("wait", WAIT_FN),
                ("set_freq", SET_FREQ_FN), ("ctx", ctypes.c_void_p)]


class CStatus(ctypes.Structure):
    _fields_ = [(n, ctypes.c_uint) for n in ("status", "lock", "acq", "range_err", "kinds",
                                             "lol_count", "track", "band", "code", "freq")]


ARITHMETIC = re.compile(r"[0-9a-fA-Fx()+\-*|&~<> ]+")


def header_constants(path=os.path.join(ROOT, "sw", "boodle_bringup.h")):
    """The integer #defines of the C interface and the register header, resolved."""
    text = open(path).read() + open(os.path.join(os.path.dirname(path), "boodle_regs.h")).read()
    raw = dict(re.findall(r"^#define (BOODLE_\w+)\s+(.+?)\s*(?:/\*.*)?$", text, re.M))
    out = {}

    def value(name, depth=0):
        if name in out:
            return out[name]
        expr = raw[name].replace("\\\n", " ")
        expr = re.sub(r"(?<=[0-9A-Fa-fx])u?l?\b", "", expr)
        expr = re.sub(r"\bBOODLE_\w+", lambda m: str(value(m.group(0), depth + 1)), expr)
        if not ARITHMETIC.fullmatch(expr):
            raise SyntaxError(expr)
        out[name] = int(eval(expr, {"__builtins__": {}}))
        return out[name]

    for name in raw:
        if "(X)" in name or raw[name].endswith("\\"):
            continue
        try:
            value(name)
        except (SyntaxError, NameError, KeyError):
            pass
    return out


C = header_constants()


class BringupError(RuntimeError):
    """A callback raised: the C call returned early with a bus error."""


class Bringup:
    """The C interface over Python callbacks read, write, wait and set_freq.
    A callback that raises fails the C call with a bus error and is re-raised after it."""

    def __init__(self, read=None, write=None, wait=None, set_freq=None, library=LIBRARY):
        self.lib = ctypes.CDLL(library)
        self._declare()
        self.error = None
        self.message = "ok"
        self.calls = []            # (callback, args) in order
        self._py = dict(read=read, write=write, wait=wait, set_freq=set_freq)
        self.bus = CBus(
            READ_FN(self._read) if read else READ_FN(),
            WRITE_FN(self._write) if write else WRITE_FN(),
            WAIT_FN(self._wait) if wait else WAIT_FN(),
            SET_FREQ_FN(self._set_freq) if set_freq else SET_FREQ_FN(),
            None)

    def _declare(self):
        L = self.lib
        bus_p, u, up = ctypes.POINTER(CBus), ctypes.c_uint, ctypes.POINTER(ctypes.c_uint)
        for name, args in (("boodle_init", [bus_p, u, u]),
                           ("boodle_wait_lock", [bus_p, u, u, up]),
                           ("boodle_retune", [bus_p, ctypes.c_ulong, u, u, up]),
                           ("boodle_set_manual", [bus_p, u, u]),
                           ("boodle_read_status", [bus_p, ctypes.POINTER(CStatus)]),
                           ("boodle_read_reg", [bus_p, u, up]),
                           ("boodle_write_reg", [bus_p, u, u])):
            getattr(L, name).argtypes = args
            getattr(L, name).restype = ctypes.c_int
        L.boodle_freq_khz.argtypes = [u, ctypes.c_ulong]
        L.boodle_freq_khz.restype = ctypes.c_ulong
        L.boodle_result_name.argtypes = [ctypes.c_int]
        L.boodle_result_name.restype = ctypes.c_char_p
        L.boodle_last_error.argtypes = []
        L.boodle_last_error.restype = ctypes.c_char_p

    # ---------------------------------------------------------------- callbacks
    def _guard(self, name, fn, *args):
        self.calls.append((name, args))
        if self.error is not None:
            return -1
        try:
            return fn(*args)
        except BaseException as e:  # noqa: BLE001  (nothing may cross the C frames)
            self.error = e
            return -1

    def _read(self, ctx, addr, value):
        def go(addr):
            v, ok = self._py["read"](addr)
            value[0] = v
            return 0 if ok else 1
        return self._guard("read", go, addr)

    def _write(self, ctx, addr, value):
        return self._guard("write", lambda a, v: 0 if self._py["write"](a, v) else 1, addr, value)

    def _wait(self, ctx, n):
        return self._guard("wait", lambda n: (self._py["wait"](n), 0)[1], n)

    def _set_freq(self, ctx, f_khz):
        return self._guard("set_freq", lambda f: 0 if self._py["set_freq"](f) else 1, f_khz)

    # ---------------------------------------------------------------- calls
    def _call(self, name, *args, bus=True):
        self.error = None
        fn = getattr(self.lib, name)
        rc = fn(ctypes.byref(self.bus), *args) if bus else fn(*args)
        self.message = self.lib.boodle_last_error().decode()
        if self.error is not None:
            e, self.error = self.error, None
            raise BringupError(f"{name}: a callback raised {type(e).__name__}: {e}") from e
        return rc

    def init(self, mode=0, n=2):
        return self._call("boodle_init", mode, n)

    @staticmethod
    def _polls(max_polls, poll_pclk):
        return (C["BOODLE_MAX_POLLS"] if max_polls is None else max_polls,
                C["BOODLE_POLL_PCLK"] if poll_pclk is None else poll_pclk)

    def wait_lock(self, max_polls=None, poll_pclk=None):
        polls = ctypes.c_uint(0)
        rc = self._call("boodle_wait_lock", *self._polls(max_polls, poll_pclk), ctypes.byref(polls))
        return rc, polls.value

    def retune(self, f_khz, max_polls=None, poll_pclk=None):
        polls = ctypes.c_uint(0)
        rc = self._call("boodle_retune", f_khz, *self._polls(max_polls, poll_pclk),
                        ctypes.byref(polls))
        return rc, polls.value

    def set_manual(self, band, code):
        return self._call("boodle_set_manual", band, code)

    def read_status(self):
        st = CStatus()
        rc = self._call("boodle_read_status", ctypes.byref(st))
        return rc, {n: getattr(st, n) for n, _ in CStatus._fields_}

    def read_reg(self, addr):
        v = ctypes.c_uint(0)
        rc = self._call("boodle_read_reg", addr, ctypes.byref(v))
        return rc, v.value

    def write_reg(self, addr, value):
        return self._call("boodle_write_reg", addr, value)

    def result_name(self, rc):
        return self.lib.boodle_result_name(rc).decode()

    def last_error(self):
        """The message of this binding's last call (the C side keeps one a thread)."""
        return self.message

    def freq_khz(self, freq, pclk_khz=100000):
        return self.lib.boodle_freq_khz(freq, pclk_khz)

    def call_null_bus(self, name, *args):
        """NAME called with a NULL bus (a bad argument)."""
        return self._call(name, None, *args, bus=False)
