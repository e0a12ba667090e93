# ==================================================================================================
# tb/test_bringup.py: the C++ bring-up code driving the logic
# ==================================================================================================
import os
import sys

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import Timer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sw"))
import bringup  # noqa: E402
from loopenv import PCLK_PS, CaseError, now_ps  # noqa: E402
from test_logic import A_CTRL, A_STATUS, ST_LOCK, run_group  # noqa: E402

LIBRARY = os.environ.get("BOODLE_BRINGUP_LIB", bringup.LIBRARY)
C = bringup.C
KINDS = {"too_slow": "TOO_SLOW", "too_fast": "TOO_FAST", "band_fail": "BAND_FAIL",
         "verify_fail": "VERIFY_FAIL", "no_clock": "NO_CLOCK"}
S_VERIFY = 8     # step_q in verify


# ---------------------------------------------------------------- the SoC around the code
class Soc:
    """The callbacks the C++ code is given: APB read and write, a wait in pclk cycles, and the
    input clock's change. Each runs on the simulator's side through cocotb.resume."""

    def __init__(self, env):
        self.env = env
        self.accesses = []         # (t, op, addr, value, pslverr)
        self.freq_changes = []     # (t, f_khz, retune pin, TCTRL state, restart)
        self.closed = False
        self.dev = bringup.Bringup(read=self.read, write=self.write, wait=self.wait,
                                   set_freq=self.set_freq, library=LIBRARY)

    def _open(self):
        if self.closed:
            raise RuntimeError("the case has ended")

    def read(self, addr):
        self._open()
        rd, err, t = resume(self.env.apb.read)(addr)
        self.accesses.append((t, "read", addr, rd, err))
        return (rd or 0), (err == 0 and rd is not None)

    def write(self, addr, value):
        self._open()
        _, err, t = resume(self.env.apb.write)(addr, value)
        self.accesses.append((t, "write", addr, value, err))
        return err == 0

    def wait(self, n):
        self._open()

        async def pclk_cycles():
            await Timer(n * PCLK_PS, "ps")
        resume(pclk_cycles)()

    def set_freq(self, f_khz):
        self._open()
        tc, dut = self.env.tc, self.env.dut

        async def change():
            self.freq_changes.append((now_ps(), f_khz, int(dut.retune.value), tc.state,
                                      tc.restart))
            tc.period = 1e9 / f_khz
        resume(change)()
        return True

    async def call(self, name, *args, **kw):
        """The binding's NAME(*args) in a bridge thread; returns its result."""
        return await bridge(getattr(self.dev, name))(*args, **kw)


def kinds_of(expect):
    return sum(C[f"BOODLE_{KINDS[k]}"] for k in expect.split("+"))


def expected_result(expect):
    if expect == "ok":
        return C["BOODLE_OK"]
    if expect == "timeout":
        return C["BOODLE_E_TIMEOUT"]
    if expect == "arg":
        return C["BOODLE_E_ARG"]
    return kinds_of(expect)


def judge(case, soc, what, rc, expect, key="result"):
    want = expected_result(expect)
    name = soc.dev.result_name(rc)
    case.fig(key, name)
    if rc != want:
        case.miss(f"{what}: {name} ({rc}: {soc.dev.last_error()}), expected "
                  f"{soc.dev.result_name(want)}")
    elif expect not in ("ok", "timeout", "arg"):
        words = ", ".join(soc.dev.result_name(C[f"BOODLE_{KINDS[k]}"])
                          for k in expect.split("+"))
        if name != words:
            case.miss(f"{what}: reported as '{name}', expected '{words}'")


async def locked(env, case, soc, what, T=None):
    """The logic locked at one period (the lock pin, the model's loop delay, STATUS and CODE as the
    code reads them against the band and code the logic drives)."""
    T = T or env.T
    if env.w.value("lock") != 1 or env.w.value("range_err") != 0:
        case.miss(f"{what}: lock pin {env.w.value('lock')}, range_err {env.w.value('range_err')}")
    per = env.periods_at(now_ps())
    if per is None or not 0.5 <= per <= 1.5:
        case.miss(f"{what}: loop delay {per} periods")
    rc, st = await soc.call("read_status")
    ln = env.launch_before(now_ps())
    if rc != 0:
        case.miss(f"{what}: read_status {soc.dev.last_error()}")
    elif not st["lock"] or not st["track"] or st["kinds"]:
        case.miss(f"{what}: STATUS 0x{st['status']:04x}")
    elif st["band"] != ln[2] or abs(st["code"] - ln[3]) > 1:
        case.miss(f"{what}: band {st['band']} code {st['code']} read, the logic drives band "
                  f"{ln[2]} code {ln[3]}")
    f_read = soc.dev.freq_khz(st["freq"]) / 1e6
    if abs(f_read - 1000.0 / T) > 0.01:
        case.miss(f"{what}: FREQ gives {f_read:.4f} GHz at {1000.0 / T:.4f} GHz")
    return per


async def bring_up(env, case, soc, row, expect="ok"):
    """init, then wait for lock; the result judged against EXPECT."""
    rc = await soc.call("init")
    if rc != 0:
        raise CaseError(f"init: {soc.dev.last_error()}")
    t0 = now_ps()
    rc, polls = await soc.call("wait_lock")
    case.fig("polls", polls)
    case.fig("wait_us", round((now_ps() - t0) / 1e6, 3))
    judge(case, soc, "wait_lock", rc, expect)
    return rc


# ---------------------------------------------------------------- cases
class VerifyLate:
    """The model's decisions, except every verify judged late."""

    def __init__(self, dut, blocks):
        self.dut = dut
        self.blocks = blocks

    def early(self, tab, T, band, code, **kw):
        if int(self.dut.step_q.value) == S_VERIFY:
            return 0
        return self.blocks.early(tab, T, band, code, **kw)

    def loop_delay_ps(self, tab, band, code):
        return self.blocks.loop_delay_ps(tab, band, code)


async def case_lock(env, case, soc, row):
    await env.release(float(row["f_ghz"]))
    if await bring_up(env, case, soc, row) == 0:
        case.fig("lock_periods", round(await locked(env, case, soc, "lock"), 4))


async def case_retune(env, case, soc, row):
    f1, f2 = float(row["f_ghz"]), float(row["f_to"])
    await env.release(f1)
    if await bring_up(env, case, soc, row) != 0:
        return
    for f in (f2, f1):
        n0 = len(soc.freq_changes)
        rc, polls = await soc.call("retune", round(f * 1e6))
        tag = f"{f:g}".replace(".", "p")
        judge(case, soc, f"retune to {f}", rc, row["expect"], key=f"retune_{tag}_result")
        changes = soc.freq_changes[n0:]
        if len(changes) != 1 or changes[0][1] != round(f * 1e6):
            case.miss(f"retune to {f}: clock changes {changes}")
        elif not changes[0][2] or changes[0][4] != 1:
            case.miss(f"retune to {f}: the clock changed with retune {changes[0][2]}, TCTRL's "
                      f"restart {changes[0][4]}")
        case.fig(f"retune_{tag}_polls", polls)
        if rc == 0:
            await locked(env, case, soc, f"after the retune to {f}", T=1000.0 / f)


async def case_manual(env, case, soc, row):
    band, code = map(int, row["arg"].split("/"))
    await env.release(float(row["f_ghz"]))
    if await bring_up(env, case, soc, row) != 0:
        return
    rc = await soc.call("set_manual", band, code)
    judge(case, soc, "set_manual", rc, "ok", key="manual_result")
    await env.steps(40)
    ln = env.launch_before(now_ps())
    _, st = await soc.call("read_status")
    if (ln[2], ln[3]) != (band, code):
        case.miss(f"manual: the logic drives band {ln[2]} code {ln[3]}")
    if (st["band"], st["code"], st["track"]) != (band, code, 1):
        case.miss(f"manual: band {st['band']} code {st['code']} track {st['track']} read")
    if await bring_up(env, case, soc, row) == 0:
        await locked(env, case, soc, "init after manual mode")


async def case_range(env, case, soc, row):
    await env.release(float(row["f_ghz"]))
    await ended_in_error(env, case, soc, row)


async def ended_in_error(env, case, soc, row):
    await in_error(env, case, soc, await bring_up(env, case, soc, row, row["expect"]))


async def in_error(env, case, soc, rc):
    """After a reported range error RC: the pins and STATUS agree with it."""
    if rc <= 0:
        return
    if env.w.value("lock") != 0 or env.w.value("range_err") != 1:
        case.miss(f"lock pin {env.w.value('lock')}, range_err {env.w.value('range_err')} "
                  "after the error")
    _, st = await soc.call("read_status")
    if st["kinds"] != rc:
        case.miss(f"read_status gives kinds 0x{st['kinds']:02x} after {rc:#x}")


async def case_force(env, case, soc, row):
    await env.release(float(row["f_ghz"]))
    env.tc.force = int(row["arg"])
    try:
        await ended_in_error(env, case, soc, row)
    finally:
        env.tc.force = None


async def case_verify(env, case, soc, row):
    await env.release(float(row["f_ghz"]))
    tc = env.tc
    model = tc.blocks
    tc.blocks = VerifyLate(env.dut, model)
    try:
        await ended_in_error(env, case, soc, row)
    finally:
        tc.blocks = model


async def case_no_clock(env, case, soc, row):
    f1, f2 = float(row["f_ghz"]), float(row["f_to"])
    tc = env.tc
    if row["arg"] == "release":
        await env.release(f1, clock_stopped=True)
        await ended_in_error(env, case, soc, row)
    else:
        await env.release(f1)
        if await bring_up(env, case, soc, row) != 0:
            return
        tc.stop()
        while not tc.stopped:
            await Timer(10, "ps")
        rc, polls = await soc.call("wait_lock")
        case.fig("stopped_polls", polls)
        judge(case, soc, "wait_lock with the clock stopped", rc, row["expect"],
              key="stopped_result")
        await in_error(env, case, soc, rc)
    tc.resume(1000.0 / f2)
    rc, polls = await soc.call("wait_lock")
    case.fig("return_polls", polls)
    judge(case, soc, "wait_lock after the clock's return", rc, "ok", key="return_result")
    if rc == 0:
        await locked(env, case, soc, "after the clock's return", T=1000.0 / f2)


async def case_timeout(env, case, soc, row):
    await env.release(float(row["f_ghz"]))
    max_polls = int(row["arg"])
    env.dut.retune_pin.value = 1
    try:
        rc = await soc.call("init")
        if rc != 0:
            raise CaseError(f"init: {soc.dev.last_error()}")
        n0 = len(soc.accesses)
        rc, polls = await soc.call("wait_lock", max_polls=max_polls)
        judge(case, soc, "wait_lock with retune_pin held", rc, row["expect"])
        case.fig("polls", polls)
        reads = [a for a in soc.accesses[n0:] if a[1:3] == ("read", A_STATUS)]
        if polls != max_polls or len(reads) != max_polls:
            case.miss(f"{polls} polls counted, {len(reads)} STATUS reads, for {max_polls}")
    finally:
        env.dut.retune_pin.value = 0
    rc, _ = await soc.call("wait_lock")
    judge(case, soc, "wait_lock after the pin's fall", rc, "ok", key="release_result")


BAD_CALLS = {
    "read_reg": lambda d, a: d.read_reg(int(a, 0))[0],
    "write_reg": lambda d, a: d.write_reg(int(a, 0), 0),
    "retune": lambda d, a: d.retune(int(a))[0],
    "init_mode": lambda d, a: d.init(mode=int(a)),
    "manual": lambda d, a: d.set_manual(*map(int, a.split("/"))),
    "wait_polls": lambda d, a: d.wait_lock(max_polls=int(a))[0],
}


async def case_bad(env, case, soc, row):
    ctx = env.bad_ctx
    call, _, arg = row["arg"].partition(":")
    dev = soc.dev
    if call == "retune_nocb":
        dev = bringup.Bringup(read=soc.read, write=soc.write, wait=soc.wait, library=LIBRARY)
        call = "retune"
    ctrl0 = await env.read(A_CTRL)
    st0 = await env.read(A_STATUS)
    n_acc, n_freq = len(soc.accesses), len(soc.freq_changes)
    t0 = now_ps()
    rc = await bridge(BAD_CALLS[call])(dev, arg)
    judge(case, soc, row["arg"], rc, row["expect"])
    msg = dev.last_error()
    case.fig("message", msg)
    if "bad argument" not in msg:
        case.miss(f"message '{msg}'")
    if len(soc.accesses) != n_acc or len(soc.freq_changes) != n_freq or dev.calls:
        case.miss(f"callbacks used: {dev.calls[:4]}")
    if now_ps() != t0:
        case.miss(f"{(now_ps() - t0) / 1e3:.1f} ns of simulation passed in the call")
    await Timer(4 * PCLK_PS, "ps")
    if await env.read(A_CTRL) != ctrl0 or await env.read(A_STATUS) != st0:
        case.miss("CTRL or STATUS changed")
    if env.w.value("lock") != 1 or env.tc.restart_rises[-1] > ctx["t_lock"]:
        case.miss("lock fell or a restart followed the call")


async def setup_bad(env, ctx):
    """Locked at 1.5 GHz by the code itself, for the bad calls."""
    soc = Soc(env)
    await env.release(1.5)
    if await soc.call("init") != 0:
        raise CaseError(f"init: {soc.dev.last_error()}")
    rc, _ = await soc.call("wait_lock")
    if rc != 0:
        raise CaseError(f"wait_lock: {soc.dev.result_name(rc)}")
    ctx["t_lock"] = now_ps()
    st = await env.read(A_STATUS)
    if not st & ST_LOCK:
        raise CaseError(f"STATUS 0x{st:04x} after the lock")
    soc.closed = True


CASES = {"lock": case_lock, "retune": case_retune, "manual": case_manual, "range": case_range,
         "force": case_force, "verify": case_verify, "no_clock": case_no_clock,
         "timeout": case_timeout, "bad": case_bad}


async def body_bringup(env, case, row, ctx):
    env.bad_ctx = ctx
    soc = Soc(env)
    try:
        if row["kind"] == "bad" and "t_lock" not in ctx:
            await setup_bad(env, ctx)
        await CASES[row["kind"]](env, case, soc, row)
    finally:
        soc.closed = True


@cocotb.test()
async def bringup_cases(dut):
    await run_group(dut, "bringup", body_bringup, 400)
