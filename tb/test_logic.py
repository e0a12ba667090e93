# ==================================================================================================
# tb/test_logic.py: cocotb tests of the logic against the model
# ==================================================================================================
import json
import math
import os
import pickle
import sys
import zlib

import cocotb
import numpy as np
from cocotb.triggers import First, SimTimeoutError, Timer, with_timeout

# the project's root first: `model` is the package model/, never benches/model.py (the model's bench)
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import cases  # noqa: E402
from loopenv import (PCLK_PS, Apb, CaseError, Tctrl, Watch, now_ps, start_pclk,  # noqa: E402
                     until_ps)
from model import blocks  # noqa: E402
from model import loop as mloop  # noqa: E402

TABLE = os.environ.get("BOODLE_LOGIC_TABLE", "")
RESULTS = os.environ.get("BOODLE_LOGIC_RESULTS", "")
SEED = int(os.environ.get("BOODLE_LOGIC_SEED", "1"))

# ---------------------------------------------------------------- the register map
A_CTRL, A_STATUS, A_CODE, A_FREQ = 0x0, 0x4, 0x8, 0xC
CTRL_RESTART, CTRL_RETUNE = 1 << 0, 1 << 1
CTRL_RESET = (2 << 4) | (24 << 9)          # N = 2, MAN_CODE = 24
ST_LOCK, ST_ACQ, ST_RANGE = 1 << 0, 1 << 1, 1 << 2
KIND_BITS = {"too_slow": 3, "too_fast": 4, "band_fail": 5, "verify_fail": 6, "no_clock": 7}
ST_TRACK = 1 << 12


def ctrl_word(mode=0, n=2, man_band=0, man_code=24):
    return (mode << 2) | (n << 4) | (man_band << 7) | (man_code << 9)


def lol_count(status):
    return (status >> 8) & 0xF


# ---------------------------------------------------------------- the environment of a group
class Case:
    def __init__(self, group, name):
        self.group = group
        self.name = name
        self.why = []
        self.figures = {}

    def miss(self, why):
        self.why.append(why)

    def fig(self, name, value):
        self.figures[name] = value


class Env:
    """The logic with TCTRL, SMP, pclk, an APB master and the output watchers."""

    def __init__(self, dut, group):
        self.dut = dut
        self.group = group
        if not TABLE:
            raise RuntimeError("BOODLE_LOGIC_TABLE is not set (run through benches/logic.py)")
        with open(TABLE, "rb") as fh:
            self.tab = pickle.load(fh)
        self.rng = np.random.default_rng([SEED, zlib.crc32(group.encode())])
        for name in ("clk_sar", "restart", "early", "retune_pin"):
            getattr(dut, name).value = 0
        dut.presetn.value = 0
        t0 = start_pclk(dut, 1000 + int(self.rng.integers(0, PCLK_PS)))
        self.apb = Apb(dut, t0)
        self.tc = Tctrl(dut, self.tab, blocks)
        cocotb.start_soon(self.tc.run())
        self.w = Watch(dut, ["lock", "range_err", "retune", "oe", "oe_clr", "track", "band"])
        self.tasks = []

    @property
    def T(self):
        return self.tc.period

    def spawn(self, coro):
        t = cocotb.start_soon(coro)
        self.tasks.append(t)
        return t

    async def release(self, f_ghz, clock_stopped=False, land_step=None, land_word=None,
                      power_up=False):
        """Reset both domains, release presetn and rstn together; return rstn's release time.
        LAND_STEP, LAND_WORD, CLOCK_STOPPED and POWER_UP: doc/cocotb.md, the release."""
        tc, dut = self.tc, self.dut
        dut.retune_pin.value = 0
        tc.force = None
        tc.noise_ps = 0.0
        T = 1000.0 / f_ghz
        tc.rstn = 0
        dut.presetn.value = 0
        if not tc.stopped:
            tc.stop()
            while not tc.stopped:
                await Timer(100, "ps")
        await Timer(3 * PCLK_PS + int(self.rng.integers(0, PCLK_PS)), "ps")
        if power_up:
            tc.rs1 = tc.rs2 = tc.rt1 = tc.rt2 = 0
            tc.state = 5   # F
        tc.clear_logs()
        self.w.clear()
        tc.errors.clear()
        self.w.excl.clear()
        now = now_ps()
        self.land_task = None
        if land_step is None:
            s = now + 1000 + float(self.rng.uniform(0, T))
        else:
            # step k's C1 at s + 5T + 3T (k - 1)
            if land_step == 0:
                start, u = 4 * T, float(self.rng.uniform(0.1, 0.4))
            else:
                start, u = 5 * T + 3 * T * (land_step - 1), float(self.rng.uniform(0.2, 0.8))
            e = self.apb.next_rise(now + 3 * PCLK_PS + start)
            s = e - u * T - start
        r = s + (2.02 + 0.96 * float(self.rng.uniform())) * T    # in the third cycle

        async def clock_at(t):
            await until_ps(t)
            if clock_stopped:
                tc.period = T
            else:
                tc.resume(T)

        self.spawn(clock_at(s))
        if land_word is not None:
            await until_ps(min(r, e - 1.5 * PCLK_PS - 500))
            dut.presetn.value = 1
            self.land_task = self.spawn(self.write(A_CTRL, land_word, land_ps=e))
        await until_ps(r)
        dut.presetn.value = 1
        tc.rstn = 1
        return now_ps()

    async def steps(self, n):
        """Wait for N more C1 edges."""
        for _ in range(n):
            await self.tc.c1_event.wait()

    async def lock_after(self, t0, timeout_ps):
        """The first rise of lock after T0, waiting up to TIMEOUT_PS from now (None if none)."""
        t_end = now_ps() + timeout_ps
        while True:
            r = self.w.rises("lock", after=t0)
            if r:
                return r[0]
            left = t_end - now_ps()
            if left <= 0:
                return None
            await First(self.w.events["lock"].wait(), Timer(int(left) + 1, "ps"))

    def launch_before(self, t):
        """The last launch (t, step, band, code, T, early) before T."""
        for ln in reversed(self.tc.launches):
            if ln[0] < t:
                return ln
        return None

    def periods_at(self, t):
        """The model's loop delay in periods at the code launched last before T."""
        ln = self.launch_before(t)
        if ln is None:
            return None
        return self.tc.loop_periods(ln[2], ln[3], ln[4])

    async def check_lock(self, case, t0, max_cycles, what, T=None):
        """Lock after T0 within MAX_CYCLES input cycles, at 0.5 to 1.5 periods; returns cycles."""
        T = T or self.T
        t_lock = await self.lock_after(t0, t0 + (max_cycles + 60) * T - now_ps())
        if t_lock is None:
            raise CaseError(f"{what}: no lock within {max_cycles + 60} cycles")
        cycles = (t_lock - t0) / T
        per = self.periods_at(t_lock)
        if cycles > max_cycles:
            case.miss(f"{what}: lock after {cycles:.2f} cycles (limit {max_cycles})")
        if per is None or not 0.5 <= per <= 1.5:
            case.miss(f"{what}: lock at {per} periods")
        if self.w.value("range_err"):
            case.miss(f"{what}: range_err high at lock")
        return cycles, per, t_lock

    async def read(self, addr):
        rd, err, _ = await self.apb.read(addr)
        if rd is None or err is None:
            raise CaseError(f"read of 0x{addr:x}: prdata or pslverr unknown")
        if err:
            raise CaseError(f"read of 0x{addr:x}: pslverr on a good access")
        return rd

    async def write(self, addr, data, land_ps=None):
        _, err, t = await self.apb.write(addr, data, land_ps)
        if err is None or err:
            raise CaseError(f"write of 0x{data:04x} to 0x{addr:x}: pslverr {err} on a good access")
        return t


def record(case):
    line = {"group": case.group, "name": case.name, "ok": not case.why, "why": case.why,
            "figures": case.figures}
    if RESULTS:
        with open(RESULTS, "a") as fh:
            fh.write(json.dumps(line) + "\n")
    status = "pass" if not case.why else "MISS " + "; ".join(case.why)
    cocotb.log.info(f"{case.group}/{case.name}: {status} {case.figures}")


async def run_group(dut, group, body, timeout_us, setup=None):
    """Run BODY(env, case, row) for each row of the group's case file; record each case."""
    env = Env(dut, group)
    rows = cases.read(group)
    ctx = {}
    setup_error = None
    if setup is not None:
        try:
            await with_timeout(cocotb.start_soon(setup(env, ctx)), timeout_us, "us")
        except Exception as e:  # set-up failed: every case fails
            setup_error = f"group set-up: {type(e).__name__}: {e}"
    for row in rows:
        case = Case(group, row["name"])
        if setup_error:
            case.miss(setup_error)
            record(case)
            continue
        task = cocotb.start_soon(body(env, case, row, ctx))
        try:
            await with_timeout(task, timeout_us, "us")
        except SimTimeoutError:
            case.miss(f"timed out after {timeout_us} us of model time")
        except CaseError as e:
            case.miss(str(e))
        except Exception as e:
            case.miss(f"crash: {type(e).__name__}: {e}")
        if not task.done():
            task.cancel()
        for t in env.tasks:
            if not t.done():
                t.cancel()
        env.tasks.clear()
        if env.tc.errors:
            case.miss("protocol: " + "; ".join(env.tc.errors[:3]))
            env.tc.errors.clear()
        if env.w.excl:
            case.miss("lock and range_err both high at " + ", ".join(
                f"{t:.0f} ps" for t in env.w.excl[:3]))
            env.w.excl.clear()
        bad = band_while_open(env)
        if bad:
            case.miss("band changed with oe low over fewer than two falling ck edges at " +
                      ", ".join(bad[:3]))
        if case.why and os.environ.get("BOODLE_LOGIC_TRACE"):
            trace(env, case)
        record(case)


def band_while_open(env):
    """Band changes at which `oe` had not been low over two falling ck edges (U3)."""
    out = []
    oe_log = env.w.log["oe"]
    for t, _ in env.w.log["band"]:
        before = [(u, v) for u, v in oe_log if u < t]
        if before and before[-1][1] != 0:
            out.append(f"{t:.0f} ps (oe high)")
        elif before:
            n = sum(1 for u in env.tc.falls if before[-1][0] < u < t)
            if n < 2:
                out.append(f"{t:.0f} ps (oe low over {n} falling ck edges)")
    return out


def trace(env, case):
    """Log the outputs' changes and TCTRL's restarts of a missed case (BOODLE_LOGIC_TRACE set)."""
    for name, log in env.w.log.items():
        cocotb.log.info(f"trace {case.name} {name}: " +
                        " ".join(f"{t / 1000:.1f}:{v}" for t, v in log[-40:]))
    cocotb.log.info(f"trace {case.name} restart rises: " +
                    " ".join(f"{t / 1000:.1f}" for t in env.tc.restart_rises[-20:]))


# ---------------------------------------------------------------- lock
async def body_lock(env, case, row, ctx):
    f = float(row["f_ghz"])
    t0 = await env.release(f)
    cyc, per, _ = await env.check_lock(case, t0, int(row["max_cycles"]), "release")
    case.fig("lock_cycles", round(cyc, 3))
    case.fig("lock_periods", round(per, 4))


@cocotb.test()
async def lock(dut):
    await run_group(dut, "lock", body_lock, 5)


# ---------------------------------------------------------------- registers
async def body_registers(env, case, row, ctx):
    kind, f = row["kind"], float(row["f_ghz"])
    if kind == "reset":
        await env.release(f, clock_stopped=True)
        ctrl = await env.read(A_CTRL)
        code = await env.read(A_CODE)
        freq = await env.read(A_FREQ)
        env.tc.resume(1000.0 / f)
        if ctrl != CTRL_RESET:
            case.miss(f"CTRL reads 0x{ctrl:04x} after reset, expected 0x{CTRL_RESET:04x}")
        if code != (1 << 5 | 24):
            case.miss(f"CODE reads 0x{code:04x} after reset, expected 0x0038 (band 1, code 24)")
        if freq != 0:
            case.miss(f"FREQ reads {freq} before any window closed")
        return
    t0 = await env.release(f)
    await env.check_lock(case, t0, 30, "release")
    await env.steps(12)
    if kind == "ctrl_rw":
        word = ctrl_word(mode=2, n=5, man_band=2, man_code=13)
        await env.write(A_CTRL, word | 0xC000)
        got = await env.read(A_CTRL)
        if got != word:
            case.miss(f"CTRL reads 0x{got:04x} after writing 0x{word | 0xC000:04x}, "
                      f"expected 0x{word:04x}")
        await env.write(A_CTRL, CTRL_RESET)
        got = await env.read(A_CTRL)
        if got != CTRL_RESET:
            case.miss(f"CTRL reads 0x{got:04x} after restoring 0x{CTRL_RESET:04x}")
        if env.tc.restart_rises and env.tc.restart_rises[-1] > t0 + 40 * env.T:
            case.miss("a restart followed the CTRL writes")
    elif kind == "status_locked":
        st = await env.read(A_STATUS)
        code = await env.read(A_CODE)
        want = ST_LOCK | ST_TRACK
        if st != want:
            case.miss(f"STATUS reads 0x{st:04x} while locked, expected 0x{want:04x}")
        ln = env.launch_before(now_ps())
        band, c = (code >> 5) & 3, code & 31
        if code >> 7 or band != ln[2] or abs(c - ln[3]) > 1:
            case.miss(f"CODE reads band {band} code {c} (0x{code:04x}); the logic drives band "
                      f"{ln[2]} code {ln[3]}")
    elif kind == "freq":
        await Timer(5300, "ns")
        freq = await env.read(A_FREQ)
        want = f * 1e9 * 256 * PCLK_PS * 1e-12 / 3
        case.fig("freq_count", freq)
        if abs(freq - want) > 3:
            case.miss(f"FREQ reads {freq} at {f} GHz, expected {want:.1f} within 3")
    else:
        raise CaseError(f"unknown kind {kind}")


@cocotb.test()
async def registers(dut):
    await run_group(dut, "registers", body_registers, 10)


# ---------------------------------------------------------------- bad APB accesses
async def setup_apb(env, ctx):
    t0 = await env.release(1.4)
    t = await env.lock_after(t0, 60 * env.T)
    if t is None:
        raise CaseError("no lock at 1.4 GHz")


async def body_apb(env, case, row, ctx):
    op, addr, data = row["op"], int(row["addr"], 0), int(row["data"], 0)
    await env.steps(3)
    ctrl0 = await env.read(A_CTRL)
    st0 = await env.read(A_STATUS)
    n_restart = len(env.tc.restart_rises)
    rd, err, _ = await env.apb.access(addr, op == "write", data)
    if err != 1:
        case.miss(f"pslverr {err} on {op} of 0x{addr:x}")
    if op == "read" and rd != 0:
        case.miss(f"read of 0x{addr:x} returns {rd}, expected 0")
    await env.steps(3)
    ctrl1 = await env.read(A_CTRL)
    st1 = await env.read(A_STATUS)
    if ctrl1 != ctrl0:
        case.miss(f"CTRL 0x{ctrl0:04x} -> 0x{ctrl1:04x}")
    if st1 != st0:
        case.miss(f"STATUS 0x{st0:04x} -> 0x{st1:04x}")
    if len(env.tc.restart_rises) != n_restart:
        case.miss("a restart followed the access")


@cocotb.test()
async def apb(dut):
    await run_group(dut, "apb", body_apb, 5, setup=setup_apb)


# ---------------------------------------------------------------- retune and restart sources
STEP_OF_PHASE = {"band": 2, "sar": 5, "verify": 8}
# A CTRL.RESTART write crosses into the clk_sar domain by two clk_sar flops and an edge detector:
# landed in step k, its one-shot rises at step k + 2's clk_sar and TCTRL's hold interrupts step
# k + 3 (a flush's single clk_sar edge serves a request it meets, so the one-shot can never cut
# band search short). The restart cases land the write in the phase named and check the relock.


async def body_retune(env, case, row, ctx):
    tc, dut = env.tc, env.dut
    src, phase = row["source"], row["phase"]
    f1, f2 = float(row["f_from"]), float(row["f_to"])
    hold = float(row["hold_ns"]) * 1000
    maxc = int(row["max_cycles"])
    step = STEP_OF_PHASE.get(phase)
    bit = CTRL_RETUNE if src == "reg" else CTRL_RESTART
    if src == "pin" or phase == "track":
        t0 = await env.release(f1)
    else:
        t0 = await env.release(f1, land_step=step, land_word=CTRL_RESET | bit)
    if phase == "track":
        await env.check_lock(case, t0, 30, "first lock")
        await env.steps(12)
    nh = len(tc.holds)
    if src == "pin":
        if step:
            await tc.wait_step(step)
        await Timer(int(0.3 * env.T), "ps")
        dut.retune_pin.value = 1
        t_rise = now_ps()
    elif env.land_task is not None:
        t_rise = await env.land_task
    else:
        land = now_ps() + 1.5 * PCLK_PS + float(env.rng.uniform(0, PCLK_PS))
        t_rise = await env.write(A_CTRL, CTRL_RESET | bit, land_ps=land)
    if src == "restart":
        t_r = [t for t in tc.restart_rises if t > t_rise]
        t_end = now_ps() + 60 * env.T
        while not t_r and now_ps() < t_end:
            await Timer(int(env.T), "ps")
            t_r = [t for t in tc.restart_rises if t > t_rise]
        if not t_r:
            raise CaseError("no restart after the CTRL.RESTART write")
        origin = t_r[0]
    else:
        await Timer(int(hold / 2) + 1, "ps")
        tc.period = 1000.0 / f2
        if src == "pin":
            await until_ps(t_rise + hold)
            lk, oe = env.w.value("lock"), env.w.value("oe")
            dut.retune_pin.value = 0
            origin = now_ps()
        else:
            await until_ps(t_rise + hold - 1.5 * PCLK_PS)
            lk, oe = env.w.value("lock"), env.w.value("oe")
            origin = await env.write(A_CTRL, CTRL_RESET, land_ps=t_rise + hold)
        if lk or oe:
            case.miss(f"lock {lk}, oe {oe} while retune is held")
    holds = tc.holds[nh:]
    if not holds:
        raise CaseError("TCTRL never held")
    got = holds[0][3]
    case.fig("hold_step", holds[0][2])
    if got != phase and src != "restart":
        case.miss(f"the hold interrupted {got} (step {holds[0][2]}), not {phase}")
    cyc, per, _ = await env.check_lock(case, origin, maxc, "relock", T=1000.0 / f2)
    case.fig("relock_cycles", round(cyc, 3))
    case.fig("lock_periods", round(per, 4))


@cocotb.test()
async def retune(dut):
    await run_group(dut, "retune", body_retune, 10)


# ---------------------------------------------------------------- loss of lock
async def body_lol(env, case, row, ctx):
    tc = env.tc
    f, force, maxc = float(row["f_ghz"]), int(row["force"]), int(row["max_cycles"])
    t0 = await env.release(f)
    await env.check_lock(case, t0, 30, "first lock")
    await env.steps(12)
    t_f = now_ps()
    tc.force = force
    t_end = now_ps() + 40 * env.T
    while env.w.value("lock") == 1 and now_ps() < t_end:
        await First(env.w.events["lock"].wait(), Timer(int(t_end - now_ps()) + 1, "ps"))
    tc.force = None
    falls = env.w.falls("lock", after=t_f)
    if not falls:
        raise CaseError(f"lock still high after {40} cycles of forced decisions")
    n = sum(1 for ln in tc.launches if t_f < ln[0] < falls[0] and ln[5] is not None)
    case.fig("forced_decisions", n)
    if n > 9:
        case.miss(f"lock fell after {n} forced decisions (limit 9)")
    await Timer(10 * PCLK_PS, "ps")     # toggle's crossing into pclk
    st = await env.read(A_STATUS)
    if lol_count(st) != 1:
        case.miss(f"LOL_COUNT reads {lol_count(st)}, expected 1")
    r = [t for t in tc.restart_rises if t > falls[0] - 3 * env.T]
    t_r_end = now_ps() + 40 * env.T
    while not r and now_ps() < t_r_end:
        await Timer(int(env.T), "ps")
        r = [t for t in tc.restart_rises if t > falls[0] - 3 * env.T]
    if not r:
        raise CaseError("no restart after loss of lock")
    cyc, per, _ = await env.check_lock(case, r[0], maxc, "relock")
    case.fig("relock_cycles", round(cyc, 3))
    await env.steps(6)
    s1 = await env.read(A_STATUS)
    await env.write(A_STATUS, 0xFFFF)
    s2 = await env.read(A_STATUS)
    if lol_count(s2) != 0:
        case.miss(f"LOL_COUNT reads {lol_count(s2)} after a write to STATUS")
    if (s1 & ~0xF00) != (s2 & ~0xF00):
        case.miss(f"a write to STATUS moved other bits: 0x{s1:04x} -> 0x{s2:04x}")


@cocotb.test()
async def loss_of_lock(dut):
    await run_group(dut, "loss_of_lock", body_lol, 10)


# ---------------------------------------------------------------- tracking modes held (T4)
async def body_modes(env, case, row, ctx):
    tc = env.tc
    f, mode, n = float(row["f_ghz"]), int(row["mode"]), int(row["n"])
    hold = float(row["hold_us"]) * 1e6
    t0 = await env.release(f)
    await env.check_lock(case, t0, 30, "first lock")
    await env.steps(12)
    ln = env.launch_before(now_ps())
    word = ctrl_word(mode=mode, n=n, man_band=ln[2], man_code=ln[3])
    t_w = await env.write(A_CTRL, word)
    await until_ps(t_w + hold)
    if [t for t in tc.restart_rises if t > t_w]:
        case.miss(f"{len([t for t in tc.restart_rises if t > t_w])} restarts while held")
    if env.w.falls("lock", after=t_w):
        case.miss("lock fell while held")
    st = await env.read(A_STATUS)
    if lol_count(st):
        case.miss(f"LOL_COUNT reads {lol_count(st)}")
    # launches from eight steps after the write
    lns = [x for x in tc.launches if x[0] > t_w + 24 * env.T]
    case.fig("decisions", len(lns))
    bad = [x for x in lns if not 0.5 <= tc.loop_periods(x[2], x[3], x[4]) <= 1.5]
    if bad and mode != 3:
        case.miss(f"{len(bad)} launches outside 0.5 to 1.5 periods")
    codes = [(x[2], x[3]) for x in lns]
    if mode == 2 and len(set(codes)) > 1:
        case.miss(f"frozen mode: the code moved {len(set(codes)) - 1} times")
    if mode == 3 and set(codes) != {(ln[2], ln[3])}:
        case.miss(f"manual mode: codes {sorted(set(codes))[:4]}, expected {(ln[2], ln[3])}")
    if mode == 1:
        every = 2 ** max(n, 1)
        moves = [i for i in range(1, len(codes)) if codes[i] != codes[i - 1]]
        gaps = [b - a for a, b in zip(moves, moves[1:])]
        case.fig("moves", len(moves))
        if gaps and min(gaps) < every:
            case.miss(f"mode 1, N = {n}: the code moved after {min(gaps)} decisions")
    if mode in (mloop.CONTINUOUS, mloop.EVERY, mloop.FROZEN):
        model_agrees(case, mode, n, lns)


def model_agrees(case, mode, n, lns):
    """The model's tracking fed the logic's own decisions gives the logic's code."""
    codes = [(x[2], x[3]) for x in lns]
    start = 0
    if mode == mloop.EVERY:
        moves = [i for i in range(1, len(codes)) if codes[i] != codes[i - 1]]
        if not moves:
            case.miss(f"mode 1, N = {n}: no move to align the model's window to")
            return
        start = moves[0]
    lg = {"mode": mode, "window": 2 ** max(n, 1), "dcnt": 0, "dsum": 0, "run": 0}
    band, code = codes[start]
    checked = 0
    for i in range(start, len(lns) - 1):
        if lns[i][5] is None:
            case.miss(f"launch {i}: no decision to feed the model")
            return
        code += mloop.track_update(lg, bool(lns[i][5]))
        checked += 1
        if (band, code) != codes[i + 1]:
            case.miss(f"the model's mode {mode} (N = {n}) gives band {band} code {code} at launch "
                      f"{i + 1} after {checked} decisions; the logic {codes[i + 1]}")
            return
    case.fig("model_decisions", checked)


@cocotb.test()
async def modes(dut):
    await run_group(dut, "modes", body_modes, 20)


# ---------------------------------------------------------------- manual mode
async def body_manual(env, case, row, ctx):
    tc = env.tc
    f = float(row["f_ghz"])
    mb, mc, mc2 = int(row["man_band"]), int(row["man_code"]), int(row["then_code"])
    t0 = await env.release(f)
    await env.check_lock(case, t0, 30, "first lock")
    await env.steps(5)
    t_w = await env.write(A_CTRL, ctrl_word(mode=3, man_band=mb, man_code=mc))
    for want in (mc, mc2):
        if want != mc:
            await env.write(A_CTRL, ctrl_word(mode=3, man_band=mb, man_code=want))
        await env.steps(40)
        ln = env.launch_before(now_ps())
        if (ln[2], ln[3]) != (mb, want):
            case.miss(f"manual band {mb} code {want}: the logic drives band {ln[2]} code {ln[3]}")
        code = await env.read(A_CODE)
        if ((code >> 5) & 3, code & 31) != (mb, want):
            case.miss(f"CODE reads 0x{code:04x} in manual mode (band {mb}, code {want})")
    await until_ps(max(now_ps(), t_w + 4e6))
    if [t for t in tc.restart_rises if t > t_w]:
        case.miss("a restart in manual mode")


@cocotb.test()
async def manual(dut):
    await run_group(dut, "manual", body_manual, 10)


# ---------------------------------------------------------------- unannounced steps (R1)
async def body_unannounced(env, case, row, ctx):
    tc = env.tc
    f1, f2 = float(row["f_from"]), float(row["f_to"])
    expect, window = row["expect"], float(row["window_us"]) * 1e6
    t0 = await env.release(f1)
    if row["when"] == "track":
        # locked until the monitor holds its reference
        _, _, t_lock = await env.check_lock(case, t0, 30, "first lock")
        await until_ps(t_lock + 2 * 256 * PCLK_PS + 500e3)
    elif row["when"] == "lock":
        await env.check_lock(case, t0, 30, "first lock")
        await env.steps(12)
    elif row["when"] == "band":
        await tc.wait_step(2)
    elif row["when"] == "sar3":
        await tc.wait_step(3)
    else:
        await tc.wait_step(5)
    t_s = now_ps()
    tc.period = 1000.0 / f2
    T2 = 1000.0 / f2
    await until_ps(t_s + window)
    restarts = [t for t in tc.restart_rises if t > t_s]
    for t in env.w.rises("lock", after=t_s):
        per = env.periods_at(t)
        if per is None or not 0.5 <= per <= 1.5:
            case.miss(f"a lock at {per:.3f} periods of f_to, {(t - t_s) / 1e6:.3f} us after the step")
    if expect == "restart":
        if not restarts:
            case.miss(f"no restart within {window / 1e6:g} us of the step")
        else:
            case.fig("detect_us", round((restarts[0] - t_s) / 1e6, 3))
            locks = env.w.rises("lock", after=restarts[0])
            if not locks:
                case.miss("no lock after the monitor's restart")
            else:
                cyc = (locks[0] - restarts[0]) / T2
                case.fig("relock_cycles", round(cyc, 3))
                if cyc > 30:
                    case.miss(f"lock {cyc:.2f} cycles after the monitor's restart")
    elif expect == "follow":
        if restarts:
            case.miss(f"{len(restarts)} restarts after a step inside the monitor's tolerance")
        if env.w.falls("lock", after=t_s):
            case.miss("lock fell after a step inside the monitor's tolerance")
    if env.w.value("lock") != 1:
        case.miss(f"not locked {window / 1e6:g} us after the step")
    else:
        per = env.periods_at(now_ps())
        if not 0.5 <= per <= 1.5:
            case.miss(f"locked at {per:.3f} periods {window / 1e6:g} us after the step")


@cocotb.test()
async def unannounced(dut):
    await run_group(dut, "unannounced", body_unannounced, 20)


# ---------------------------------------------------------------- stopped clock (R5)
async def body_clock_stop(env, case, row, ctx):
    tc = env.tc
    f1, f2 = float(row["f_from"]), float(row["f_to"])
    stop = float(row["stop_ns"]) * 1000
    max_err, maxc = int(row["max_error_pclk"]), int(row["max_cycles"])
    when = row["when"]
    if when == "release":
        t_stop = await env.release(f1, clock_stopped=True)
    else:
        t0 = await env.release(f1)
        if when == "track":
            await env.check_lock(case, t0, 30, "first lock")
            await env.steps(12)
        else:
            await tc.wait_step(5)
        tc.stop()
        while not tc.stopped:
            await Timer(10, "ps")
        t_stop = now_ps() - tc.period / 2      # ck's last edge
    await until_ps(t_stop + stop)
    err = env.w.rises("range_err", after=t_stop)
    if not err:
        case.miss("no range_err while the clock was stopped")
    else:
        n = (err[0] - t_stop) / PCLK_PS
        case.fig("error_pclk", round(n, 2))
        if n > max_err:
            case.miss(f"range_err {n:.1f} pclk cycles after the stop (limit {max_err})")
    if env.w.value("lock") or not env.w.value("oe_clr") or not env.w.value("range_err"):
        case.miss(f"stopped: lock {env.w.value('lock')}, oe_clr {env.w.value('oe_clr')}, "
                  f"range_err {env.w.value('range_err')}")
    st = await env.read(A_STATUS)
    if not st & (1 << KIND_BITS["no_clock"]) or not st & ST_RANGE or st & ST_LOCK:
        case.miss(f"STATUS reads 0x{st:04x} with the clock stopped")
    t_ret = now_ps()
    tc.resume(1000.0 / f2)
    t_end = t_ret + 200 * 1000.0 / f2
    origin = None
    while now_ps() < t_end and origin is None:
        await Timer(int(1000.0 / f2), "ps")
        rt = env.w.rises("retune", after=t_ret)
        if rt:
            r = [t for t in tc.restart_rises if t > rt[0]]
            origin = r[0] if r else None
    if origin is None:
        raise CaseError("no restart after the clock's return")
    cyc, per, t_lock = await env.check_lock(case, origin, maxc, "relock after the return")
    case.fig("relock_cycles", round(cyc, 3))
    case.fig("return_to_lock_cycles", round((t_lock - t_ret) / (1000.0 / f2), 3))
    case.fig("restarts_after_return", len([t for t in tc.restart_rises if t_ret < t < t_lock]))
    await env.steps(3)
    st = await env.read(A_STATUS)
    if st & (1 << KIND_BITS["no_clock"]) or st & ST_RANGE or env.w.value("oe_clr"):
        case.miss(f"after relock: STATUS 0x{st:04x}, oe_clr {env.w.value('oe_clr')}")


@cocotb.test()
async def clock_stop(dut):
    await run_group(dut, "clock_stop", body_clock_stop, 20)


# ---------------------------------------------------------------- out of range (R4)
async def body_range(env, case, row, ctx):
    f = float(row["f_ghz"])
    expect = row["expect"]
    either = expect.startswith("lock_or_")
    kinds = expect[len("lock_or_"):].split("+") if either else expect.split("+")
    t0 = await env.release(f)
    T = env.T
    await until_ps(t0 + 30 * T + 1)
    lk, er = env.w.value("lock"), env.w.value("range_err")
    if not lk and not er:
        case.miss("neither lock nor range_err by cycle 30")
    want = sum(1 << KIND_BITS[k] for k in kinds)
    t_end = t0 + 8e6
    st = 0
    while now_ps() < t_end:
        await Timer(500, "ns")
        st = await env.read(A_STATUS)
        if st & ST_RANGE and (st & want) == want and not st & ST_LOCK:
            break
        if either and now_ps() > t0 + 6e6 and st & ST_LOCK:
            break
    case.fig("status", st)
    if either and st & ST_LOCK and not st & ST_RANGE:
        per = env.periods_at(now_ps())
        if not 0.5 <= per <= 1.5:
            case.miss(f"locked at {per:.3f} periods")
        return
    if not st & ST_RANGE or (st & want) != want or st & ST_LOCK:
        case.miss(f"STATUS 0x{st:04x} 8 us after the release, expected range_err with "
                  f"{'+'.join(kinds)} and lock low")
    if not env.w.value("range_err") or env.w.value("lock"):
        case.miss("range_err pin low or lock high")


@cocotb.test()
async def out_of_range(dut):
    await run_group(dut, "range", body_range, 12)


# ---------------------------------------------------------------- R3: relock over grid pairs
def euler_pairs(n, rng):
    """A closed walk over N nodes that takes every ordered pair (a, b), a != b, once
    (Hierholzer's algorithm on the complete directed graph, neighbours in seeded order)."""
    adj = {a: [b for b in rng.permutation(n).tolist() if b != a] for a in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if adj[v]:
            stack.append(adj[v].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return list(zip(walk, walk[1:]))


async def body_r3(env, case, row, ctx):
    tc = env.tc
    lo, hi, df = float(row["f_lo"]), float(row["f_hi"]), float(row["f_step"])
    maxc = int(row["max_cycles"])
    grid = [round(lo + i * df, 6) for i in range(int(round((hi - lo) / df)) + 1)]
    rng = np.random.default_rng(int(row["seed"]))
    pairs = euler_pairs(len(grid), rng)
    t0 = await env.release(grid[pairs[0][0]])
    await env.check_lock(case, t0, 30, "first lock")
    worst, worst_pair, total, done = 0.0, None, 0.0, 0
    detail = []
    for a, b in pairs:
        fa, fb = grid[a], grid[b]
        await env.steps(int(rng.integers(4, 12)))
        await Timer(int(rng.integers(0, PCLK_PS)), "ps")
        t_up = await env.write(A_CTRL, CTRL_RESET | CTRL_RETUNE)
        await Timer(int(rng.integers(0, PCLK_PS)), "ps")
        tc.period = 1000.0 / fb
        t_down = await env.write(A_CTRL, CTRL_RESET,
                                 land_ps=t_up + 2 * PCLK_PS + float(rng.uniform(0, 2 * PCLK_PS)))
        t_lock = await env.lock_after(t_down, (maxc + 60) * 1000.0 / fb)
        if t_lock is None:
            case.miss(f"{fa} -> {fb} GHz: no lock after the retune")
            break
        cyc = (t_lock - t_down) / (1000.0 / fb)
        per = env.periods_at(t_lock)
        # the write's phase after ck, for the model
        rise = max(u for u in tc.rises if u <= t_down)
        detail.append([fa, fb, round(cyc, 4), round((t_down - rise) / (1000.0 / fb), 4)])
        if cyc > maxc:
            case.miss(f"{fa} -> {fb} GHz: relock after {cyc:.2f} cycles")
        if not 0.5 <= per <= 1.5:
            case.miss(f"{fa} -> {fb} GHz: lock at {per:.3f} periods")
        total += cyc
        done += 1
        if cyc > worst:
            worst, worst_pair = cyc, (fa, fb)
    case.fig("r3_pairs", done)
    case.fig("r3_pair_detail", detail)
    case.fig("r3_relock_worst_cycles", round(worst, 3))
    case.fig("r3_relock_mean_cycles", round(total / max(done, 1), 3))
    case.fig("r3_worst_pair", f"{worst_pair[0]}->{worst_pair[1]}" if worst_pair else "none")


@cocotb.test()
async def r3(dut):
    await run_group(dut, "r3", body_r3, 2000)


# ---------------------------------------------------------------- S4: noise run
async def body_s4(env, case, row, ctx):
    tc, dut = env.tc, env.dut
    lo, hi = float(row["f_lo"]), float(row["f_hi"])
    n, noise, maxc = int(row["acquisitions"]), float(row["noise_ps"]), int(row["max_cycles"])
    seed = int(row["seed"])
    frng = np.random.default_rng(seed)
    t0 = await env.release(float(frng.uniform(lo, hi)))
    tc.noise_ps = noise
    tc.rng = np.random.default_rng(seed + 1)
    await env.check_lock(case, t0, 30, "first lock")
    late, false_err, losses, worst = 0, 0, 0, 0.0
    for i in range(n):
        f = float(frng.uniform(lo, hi))
        dut.retune_pin.value = 1
        await Timer(int(2 * env.T), "ps")
        tc.period = 1000.0 / f
        await Timer(int(env.T), "ps")
        dut.retune_pin.value = 0
        t_fall = now_ps()
        T = 1000.0 / f
        t_end = t_fall + (maxc + 60) * T
        while now_ps() < t_end:
            if env.w.rises("lock", after=t_fall) or env.w.rises("range_err", after=t_fall):
                break
            await First(env.w.events["lock"].wait(), env.w.events["range_err"].wait(),
                        Timer(int(t_end - now_ps()) + 1, "ps"))
        locks = env.w.rises("lock", after=t_fall)
        if env.w.rises("range_err", after=t_fall):
            false_err += 1
            cocotb.log.info(f"S4 acquisition {i} at {f:.4f} GHz: range_err")
            # a range error holds until a restart
        if not locks or (locks[0] - t_fall) / T > maxc:
            late += 1
            cyc = (locks[0] - t_fall) / T if locks else float("inf")
            cocotb.log.info(f"S4 acquisition {i} at {f:.4f} GHz: lock after {cyc:.2f} cycles")
        if locks:
            worst = max(worst, (locks[0] - t_fall) / T)
            # each lock held 12 steps or more before the next retune (U6, V4): MODE 0's four
            # equal updates after lock must not fire at a true lock under the noise
            await env.steps(12)
            await Timer(int(float(frng.uniform(1, 6)) * T), "ps")
            fell = env.w.falls("lock", after=locks[0])
            if fell:
                losses += 1
                cocotb.log.info(f"S4 acquisition {i} at {f:.4f} GHz: lock fell after "
                                f"{(fell[0] - locks[0]) / T:.2f} cycles")
        else:
            await Timer(int(float(frng.uniform(1, 6)) * T), "ps")
    case.fig("s4_acquisitions", n)
    case.fig("s4_losses_of_lock", losses)
    case.fig("s4_late_locks", late)
    case.fig("s4_false_errors", false_err)
    case.fig("s4_worst_lock_cycles", round(worst, 3) if math.isfinite(worst) else 9999)
    if late:
        case.miss(f"{late} late locks of {n}")
    if false_err:
        case.miss(f"{false_err} false range errors of {n}")
    if losses:
        case.miss(f"{losses} losses of lock of {n}")


@cocotb.test()
async def s4(dut):
    await run_group(dut, "s4", body_s4, 5000)


# ---------------------------------------------------------------- U1: a short retune_pin pulse
THREE_WINDOWS = 3 * 256 * PCLK_PS


async def body_u1(env, case, row, ctx):
    """U1: a short retune_pin pulse while the source moves."""
    tc, dut = env.tc, env.dut
    f1, f2, k = float(row["f_from"]), float(row["f_to"]), int(row["pulse_cycles"])
    T1, T2 = 1000.0 / f1, 1000.0 / f2
    t0 = await env.release(f1)
    _, _, t_lock = await env.check_lock(case, t0, 30, "first lock")
    await until_ps(t_lock + THREE_WINDOWS + float(env.rng.uniform(0, 256 * PCLK_PS)))
    t_r = now_ps()
    dut.retune_pin.value = 1
    await until_ps(t_r + k * T1 / 2)
    tc.period = T2
    await until_ps(t_r + k * T1)
    dut.retune_pin.value = 0
    t_fall = now_ps()
    cyc, per, t_relock = await env.check_lock(case, t_fall, 30, "relock", T=T2)
    case.fig("relock_cycles", round(cyc, 3))
    await until_ps(t_relock + THREE_WINDOWS)
    n_rs = len([t for t in tc.restart_rises if t > t_relock])
    case.fig("restarts_after_relock", n_rs)
    if n_rs:
        case.miss(f"{n_rs} restarts in the three windows after the relock")
    if env.w.falls("lock", after=t_relock):
        case.miss("lock fell in the three windows after the relock")
    st = await env.read(A_STATUS)
    if lol_count(st):
        case.miss(f"LOL_COUNT reads {lol_count(st)}")
    if not st & ST_LOCK or st & ST_RANGE:
        case.miss(f"STATUS 0x{st:04x} three windows after the relock")


@cocotb.test()
async def u1_pin_pulse(dut):
    await run_group(dut, "u1_pin_pulse", body_u1, 40)


# ---------------------------------------------------------------- U2: the clock stops near a window's end
async def window_end_after(env, t_min):
    """The first rising pclk edge after T_MIN that ends a monitor window (wcnt_q 255 -> 0)."""
    apb = env.apb
    e = apb.next_rise(now_ps() + 1)
    await until_ps(e + PCLK_PS / 2)
    w = int(env.dut.wcnt_q.value)
    end = e + (255 - w + 1) * PCLK_PS
    while end <= t_min:
        end += 256 * PCLK_PS
    return end


async def body_u2(env, case, row, ctx):
    """U2: the clock stops near a monitor window's end and returns."""
    tc = env.tc
    f, k, stop = float(row["f_ghz"]), int(row["offset_pclk"]), float(row["stop_ns"]) * 1000
    T = 1000.0 / f
    t0 = await env.release(f)
    _, _, t_lock = await env.check_lock(case, t0, 30, "first lock")
    await until_ps(t_lock + THREE_WINDOWS)
    end = await window_end_after(env, now_ps() + (k + 4) * PCLK_PS + 2 * T)
    # stop() keeps ck low from the next rising edge: called a cycle before the target
    await until_ps(end - k * PCLK_PS - T)
    tc.stop()
    while not tc.stopped:
        await Timer(10, "ps")
    t_stop = now_ps() - T / 2
    case.fig("stop_before_end_pclk", round((end - t_stop) / PCLK_PS, 2))
    await until_ps(t_stop + stop)
    if not env.w.rises("range_err", after=t_stop):
        case.miss("no range_err while the clock was stopped")
    t_ret = now_ps()
    tc.resume(T)
    r = []
    t_end = t_ret + 200 * T
    while not r and now_ps() < t_end:
        await Timer(int(T), "ps")
        r = [t for t in tc.restart_rises if t > t_ret]
    if not r:
        raise CaseError("no restart after the clock's return")
    cyc, per, t_relock = await env.check_lock(case, r[0], 30, "relock after the return")
    case.fig("relock_cycles", round(cyc, 3))
    await until_ps(t_relock + 2 * 256 * PCLK_PS + 4 * PCLK_PS)
    n_rs = len([t for t in tc.restart_rises if t > r[0]])
    case.fig("second_restarts", n_rs)
    if n_rs:
        case.miss(f"{n_rs} restarts after the return's")
    if env.w.falls("lock", after=t_relock):
        case.miss("lock fell after the relock")
    st = await env.read(A_STATUS)
    if st & (1 << KIND_BITS["too_slow"]) or st & ST_RANGE or not st & ST_LOCK:
        case.miss(f"STATUS 0x{st:04x} two windows after the relock")


@cocotb.test()
async def u2_stop(dut):
    await run_group(dut, "u2_stop", body_u2, 40)


# ---------------------------------------------------------------- U3: a manual band change while tracking
async def body_u3(env, case, row, ctx):
    """U3: a manual band change while tracking."""
    tc = env.tc
    f, mb = float(row["f_ghz"]), int(row["man_band"])
    t0 = await env.release(f)
    await env.check_lock(case, t0, 30, "first lock")
    await env.steps(5)
    ln = env.launch_before(now_ps())
    if ln[2] == mb:
        raise CaseError(f"the loop locked in band {mb}: the case asks for a change")
    t_w = await env.write(A_CTRL, ctrl_word(mode=3, man_band=mb, man_code=ln[3]))
    await env.steps(20)
    bands = [(t, v) for t, v in env.w.log["band"] if t > t_w]
    if [v for _, v in bands] != [mb]:
        case.miss(f"band changes after the write: {[v for _, v in bands]}, expected [{mb}]")
    else:
        tb = bands[0][0]
        oe_f = [t for t in env.w.falls("oe", after=t_w) if t < tb]
        oe_r = [t for t in env.w.rises("oe", after=tb)]
        tr_f = [t for t in env.w.falls("track", after=t_w)]
        tr_r = [t for t in env.w.rises("track", after=tb)]
        if not oe_f or not oe_r or not tr_f or not tr_r:
            case.miss(f"oe falls {len(oe_f)}, rises {len(oe_r)}; track falls {len(tr_f)}, "
                      f"rises {len(tr_r)}")
        else:
            case.fig("oe_low_before_band_cycles", round((tb - oe_f[-1]) / env.T, 3))
            case.fig("track_low_cycles", round((tr_r[0] - tr_f[0]) / env.T, 3))
            case.fig("oe_low_cycles", round((oe_r[0] - oe_f[-1]) / env.T, 3))
            if tr_f[0] < tb - 0.1 * env.T or (tr_r[0] - tr_f[0]) < 2.9 * env.T:
                case.miss("track did not fall with the band load for a whole step")
            if oe_r[0] < tr_r[0] + 2.9 * env.T:
                case.miss("oe rose less than a step after track")
    if env.w.falls("lock", after=t_w):
        case.miss("lock fell")
    if [t for t in tc.restart_rises if t > t_w]:
        case.miss("a restart")


@cocotb.test()
async def u3_band(dut):
    await run_group(dut, "u3_band", body_u3, 10)


# ---------------------------------------------------------------- U4: presetn before the clock
async def body_u4(env, case, row, ctx):
    """U4: presetn released before the input clock's first edge."""
    tc = env.tc
    f, gap = float(row["f_ghz"]), float(row["gap_ns"]) * 1000
    T = 1000.0 / f
    t_rel = await env.release(f, clock_stopped=True, power_up=True)
    await until_ps(t_rel + gap)
    t_clk = now_ps()
    tc.resume(T)
    cyc, per, t_lock = await env.check_lock(case, t_clk, 30, "bring-up")
    case.fig("lock_cycles", round(cyc, 3))
    await until_ps(t_lock + 256 * PCLK_PS + 4 * PCLK_PS)
    n_rs = len([t for t in tc.restart_rises if t > t_clk])
    case.fig("restarts", n_rs)
    if n_rs != 1:
        case.miss(f"{n_rs} restarts after the clock started (the release flush alone expected)")
    if env.w.falls("lock", after=t_lock):
        case.miss("lock fell after it rose")
    if env.w.rises("oe_clr", after=t_lock):
        case.miss("oe_clr rose after lock")
    st = await env.read(A_STATUS)
    if lol_count(st) or st & ST_RANGE or not st & ST_LOCK:
        case.miss(f"STATUS 0x{st:04x} a window after lock")


@cocotb.test()
async def u4_bringup(dut):
    await run_group(dut, "u4_bringup", body_u4, 20)
