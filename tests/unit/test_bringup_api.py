# ==================================================================================================
# tests/unit/test_bringup_api.py: the C interface on a scripted bus
# ==================================================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "sw"))
import bringup  # noqa: E402

C = bringup.C
CTRL, STATUS, CODE, FREQ = (C[f"BOODLE_REG_{n}"] for n in ("CTRL", "STATUS", "CODE", "FREQ"))
LOCK, RANGE = C["BOODLE_STATUS_LOCK_MASK"], C["BOODLE_STATUS_RANGE_ERR_MASK"]
E_ARG, E_BUS, E_TIMEOUT, E_SOC = (C[f"BOODLE_E_{n}"] for n in ("ARG", "BUS", "TIMEOUT", "SOC"))


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("sw")
    subprocess.run(["make", "-s", "sw", f"SWDIR={out}"], cwd=ROOT, check=True)
    return str(out / "libboodle_bringup.so")


class Soc:
    """The register block as the bus sees it: CTRL read back (RESTART reads 0, N = 0 reads 1),
    STATUS from a script (one value a read, the last repeated), the clock's frequency."""

    def __init__(self, statuses=(0,), ctrl=C["BOODLE_CTRL_RESET"]):
        self.ctrl = ctrl
        self.statuses = list(statuses)
        self.log = []
        self.pclk = 0
        self.f_khz = None

    def read(self, addr):
        self.log.append(("read", addr))
        if addr == CTRL:
            return self.ctrl, True
        if addr == STATUS:
            return (self.statuses.pop(0) if len(self.statuses) > 1 else self.statuses[0]), True
        if addr == CODE:
            return (2 << 5) | 17, True
        if addr == FREQ:
            return 1280, True
        return 0, False

    def write(self, addr, value):
        self.log.append(("write", addr, value))
        if addr == CTRL:
            n = (value >> 4) & 7
            self.ctrl = (value & ~1 & ~0x70) | ((n or 1) << 4)
        return addr in (CTRL, STATUS)

    def wait(self, n):
        self.log.append(("wait", n))
        self.pclk += n

    def set_freq(self, f_khz):
        self.log.append(("set_freq", f_khz))
        self.f_khz = f_khz
        return True


def device(library, soc, **missing):
    cb = dict(read=soc.read, write=soc.write, wait=soc.wait, set_freq=soc.set_freq)
    cb.update(missing)
    return bringup.Bringup(library=library, **cb)


def settle_polls(poll):
    return -(-C["BOODLE_SETTLE_PCLK"] // poll) + 1


# ---------------------------------------------------------------- normal use
def test_init_programs_ctrl_and_restarts(library):
    soc = Soc()
    dev = device(library, soc)
    assert dev.init(mode=1, n=0) == 0
    writes = [e for e in soc.log if e[0] == "write"]
    assert writes[0] == ("write", STATUS, 0)
    assert writes[1] == ("write", CTRL, (24 << 9) | (1 << 2) | 1)
    assert soc.ctrl == (24 << 9) | (1 << 4) | (1 << 2)


def test_set_manual_keeps_n_and_drops_retune(library):
    soc = Soc(ctrl=(24 << 9) | (5 << 4) | 2)
    dev = device(library, soc)
    assert dev.set_manual(3, 7) == 0
    word = (7 << 9) | (3 << 7) | (5 << 4) | (3 << 2)
    assert [e for e in soc.log if e[0] == "write"] == [("write", CTRL, word)]
    assert soc.ctrl == word


def test_wait_lock_holds_a_lock_through_the_settle_span(library):
    soc = Soc([0, 0, LOCK, 0] + [LOCK] * 100)
    dev = device(library, soc)
    rc, polls = dev.wait_lock(poll_pclk=16)
    assert rc == 0, dev.last_error()
    # the span from the fifth poll stands
    assert polls == 4 + settle_polls(16)
    assert soc.pclk == (polls - 1) * 16


@pytest.mark.parametrize("kinds, name", [
    (["TOO_SLOW"], "too slow"), (["TOO_FAST"], "too fast"), (["BAND_FAIL"], "band search failed"),
    (["VERIFY_FAIL"], "verify failed twice"), (["NO_CLOCK"], "no clock"),
    (["TOO_SLOW", "BAND_FAIL"], "too slow, band search failed")])
def test_wait_lock_reports_each_kind_by_name(library, kinds, name):
    bits = sum(C[f"BOODLE_STATUS_{k}_MASK"] for k in kinds)
    soc = Soc([LOCK] * 5 + [RANGE | bits])
    dev = device(library, soc)
    rc, polls = dev.wait_lock()
    assert rc == bits and dev.result_name(rc) == name
    assert polls == 5 + settle_polls(C["BOODLE_POLL_PCLK"])


def test_kinds_that_change_start_the_span_again(library):
    slow, band = C["BOODLE_STATUS_TOO_SLOW_MASK"], C["BOODLE_STATUS_BAND_FAIL_MASK"]
    soc = Soc([RANGE | band] * 5 + [RANGE | band | slow])
    dev = device(library, soc)
    rc, polls = dev.wait_lock(poll_pclk=64)
    assert rc == band | slow
    assert polls == 5 + settle_polls(64)


def test_wait_lock_times_out_by_count(library):
    soc = Soc([C["BOODLE_STATUS_ACQ_MASK"]])
    dev = device(library, soc)
    rc, polls = dev.wait_lock(max_polls=50, poll_pclk=16)
    assert rc == E_TIMEOUT and polls == 50
    assert sum(1 for e in soc.log if e == ("read", STATUS)) == 50
    assert "0x0002" in dev.last_error()


def test_retune_sequence(library):
    soc = Soc([LOCK], ctrl=(24 << 9) | (3 << 4) | (1 << 2))
    dev = device(library, soc)
    rc, _ = dev.retune(1200000)
    assert rc == 0
    kept = (24 << 9) | (3 << 4) | (1 << 2)
    head = [e for e in soc.log if e[0] != "read"][:4]
    assert head == [("write", CTRL, kept | 2), ("wait", C["BOODLE_RETUNE_HOLD_PCLK"]),
                    ("set_freq", 1200000), ("write", CTRL, kept)]


def test_retune_drops_retune_when_the_soc_fails(library):
    soc = Soc([LOCK])
    dev = device(library, soc, set_freq=lambda f: False)
    rc, _ = dev.retune(1500000)
    assert rc == E_SOC
    assert [e for e in soc.log if e[0] == "write"][-1] == ("write", CTRL, C["BOODLE_CTRL_RESET"])


def test_read_status_fields(library):
    word = LOCK | C["BOODLE_STATUS_TRACK_MASK"] | (3 << 8)
    soc = Soc([word])
    dev = device(library, soc)
    rc, st = dev.read_status()
    assert rc == 0
    assert (st["lock"], st["track"], st["lol_count"], st["band"], st["code"], st["freq"]) == \
        (1, 1, 3, 2, 17, 1280)
    assert dev.freq_khz(st["freq"]) == 1500000


def test_bus_error_is_reported(library):
    soc = Soc()
    dev = device(library, soc, read=lambda a: (0, False))
    assert dev.init() == E_BUS
    assert "read of CTRL" in dev.last_error()


# ---------------------------------------------------------------- bad arguments: nothing accessed
BAD = [
    ("read of an unknown register", lambda d: d.read_reg(0x2)[0], "no register at 0x2"),
    ("read beyond the map", lambda d: d.read_reg(0x10)[0], "no register at 0x10"),
    ("write of an unknown register", lambda d: d.write_reg(0x6, 1), "no register at 0x6"),
    ("write of CODE", lambda d: d.write_reg(CODE, 1), "CODE (0x8) is read-only"),
    ("write of FREQ", lambda d: d.write_reg(FREQ, 1), "FREQ (0xC) is read-only"),
    ("write wider than 16 bits", lambda d: d.write_reg(CTRL, 0x10000), "wider than 16 bits"),
    ("retune to 0.9 GHz", lambda d: d.retune(900000)[0], "900000 kHz outside"),
    ("retune to 2.2 GHz", lambda d: d.retune(2200000)[0], "2200000 kHz outside"),
    ("retune just under 1.0 GHz", lambda d: d.retune(999999)[0], "outside"),
    ("retune just over 2.0 GHz", lambda d: d.retune(2000001)[0], "outside"),
    ("init in manual mode", lambda d: d.init(mode=3), "mode 3"),
    ("manual band 4", lambda d: d.set_manual(4, 10), "band 4"),
    ("manual code 32", lambda d: d.set_manual(1, 32), "code 32"),
    ("init with n = 8", lambda d: d.init(n=8), "n 8"),
    ("no polls", lambda d: d.wait_lock(max_polls=0)[0], "max_polls 0"),
    ("too few polls to settle", lambda d: d.wait_lock(max_polls=10, poll_pclk=16)[0],
     "max_polls 10"),
    ("a zero poll interval", lambda d: d.wait_lock(poll_pclk=0)[0], "poll_pclk 0"),
]


@pytest.mark.parametrize("what, call, text", BAD, ids=[b[0] for b in BAD])
def test_bad_argument_changes_nothing(library, what, call, text):
    soc = Soc()
    dev = device(library, soc)
    assert call(dev) == E_ARG
    assert soc.log == []
    assert "bad argument" in dev.last_error() and text in dev.last_error()


@pytest.mark.parametrize("name", ["read", "write", "wait", "set_freq"])
def test_missing_callback(library, name):
    soc = Soc()
    dev = device(library, soc, **{name: None})
    assert dev.retune(1500000)[0] == E_ARG
    assert soc.log == []
    assert f"no {name} callback" in dev.last_error()


def test_null_bus_and_null_outputs(library):
    soc = Soc()
    dev = device(library, soc)
    assert dev.call_null_bus("boodle_init", 0, 2) == E_ARG
    assert "no bus" in dev.last_error()
    assert dev._call("boodle_read_reg", CTRL, None) == E_ARG
    assert "no value to fill" in dev.last_error()
    assert dev._call("boodle_read_status", None) == E_ARG
    assert "no status to fill" in dev.last_error()
    assert soc.log == []


def test_result_names(library):
    dev = device(library, Soc())
    assert dev.result_name(0) == "ok"
    assert dev.result_name(E_ARG) == "bad argument"
    assert dev.result_name(E_TIMEOUT) == "no lock within the polls"
    assert dev.result_name(0x1000) == "unknown result"
    every = sum(C[f"BOODLE_{k}"] for k in ("TOO_SLOW", "TOO_FAST", "BAND_FAIL", "VERIFY_FAIL",
                                             "NO_CLOCK"))
    assert dev.result_name(every) == \
        "too slow, too fast, band search failed, verify failed twice, no clock"
