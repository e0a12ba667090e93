# ==================================================================================================
# tb/loopenv.py: the loop around the logic for cocotb
# ==================================================================================================
import math

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, ReadOnly, Timer

C1, C2, C3, H1, H2, F = range(6)
STATE_NAMES = ("C1", "C2", "C3", "H1", "H2", "F")
PCLK_PS = 10000          # 100 MHz (PCLK_KHZ = 100000)


def now_ps():
    return get_sim_time("ps")


async def until_ps(t):
    """Wait until simulation time T (ps, rounded to the simulator's 1 ps step)."""
    d = int(round(t)) - int(round(now_ps()))
    if d > 0:
        await Timer(d, "ps")


def as_int(v):
    """The integer value of a signal's value, or None if it holds X or Z."""
    return int(v) if v.is_resolvable else None


def therm_code(s):
    """The code of a thermometer word (scode[i] = 1 for i >= code), or None if it is not one."""
    for c in range(33):
        if s == (0xFFFFFFFF << c) & 0xFFFFFFFF:
            return c if c < 32 else None
    return None


def phase_of_step(step):
    """The logic's phase during acquisition step STEP (1-based) of the conventions' sequence."""
    if step <= 2:
        return "band"
    if step <= 7:
        return "sar"
    if step == 8:
        return "verify"
    return "track"


class Tctrl:
    """TCTRL and SMP around the logic (see the module's text)."""

    def __init__(self, dut, tab, blocks):
        self.dut = dut
        self.tab = tab
        self.blocks = blocks
        self.period = 1000.0       # ps
        self.rstn = 0
        self.rs1 = self.rs2 = self.rt1 = self.rt2 = 0
        self.state = F
        self.restart = 0
        self.clk_sar = 0
        self.early = 0
        self.noise_ps = 0.0
        self.rng = None
        self.force = None          # forced decision, or None
        self.step = 0              # acquisition step since the flush
        self.t_rise = 0.0          # latest rising ck
        self.launch = None
        self.stop_req = False
        self.stopped = False
        self._resume = Event()
        self.c1_event = Event()
        self.errors = []           # protocol faults
        self.clear_logs()

    def clear_logs(self):
        self.launches = []         # (t, step, band, code, T, early or None)
        self.restart_rises = []    # t
        self.holds = []            # (t of H1, interrupted state, step, phase)
        self.c1_times = []         # step 1's C1 times
        self.sar_rises = []        # clk_sar rises
        self.falls = []            # ck falls
        self.rises = []            # ck rises

    # ---------------------------------------------------------------- the running clock
    async def run(self):
        t = float(now_ps())
        while True:
            if self.stop_req:
                self.stopped = True
                await self._resume.wait()
                self._resume.clear()
                self.stopped = False
                self.stop_req = False
                t = float(now_ps())
            T = self.period
            self._rise(t, T)
            await until_ps(t + T / 2)
            self._fall()
            await until_ps(t + T)
            t += T

    def stop(self):
        """Stop ck low after the current cycle (the falling half has passed)."""
        self.stop_req = True

    def resume(self, period_ps):
        self.period = period_ps
        self._resume.set()

    # ---------------------------------------------------------------- edges
    def _read_int(self, sig, what):
        v = sig.value
        if not v.is_resolvable:
            self.errors.append(f"{what} is {v} at {now_ps():.0f} ps")
            return None
        return int(v)

    def _rise(self, t, T):
        dut = self.dut
        self.t_rise = t
        self.rises.append(t)
        s = self.state
        run_old = self.rs2
        st = self.rt1 and not self.rt2
        if not run_old:
            nxt = F
        elif s in (C1, C2, C3):
            if st:
                nxt = H1
                self.holds.append((t, s, self.step, phase_of_step(self.step)))
            else:
                nxt = (C2, C3, C1)[s]
        elif s == H1:
            nxt = H2
        elif s == H2:
            nxt = F
        else:
            nxt = F if self.rt2 else C1
        retune = self._read_int(dut.retune, "retune")
        retune = 1 if retune is None else retune  # unknown taken as a request
        self.rs2, self.rs1 = self.rs1, self.rstn
        self.rt2, self.rt1 = self.rt1, retune
        self.state = nxt
        restart = int(bool(self.rs2) and nxt in (H1, H2, F))
        if restart != self.restart:
            self.restart = restart
            dut.restart.value = restart
            if restart:
                self.restart_rises.append(t)
        # SMP
        if nxt == C1:
            self._set_early(0)
            self.step = self.step + 1 if s in (C1, C2, C3) else 1
            if self.step == 1:
                self.c1_times.append(t)
            band = self._read_int(dut.band, "band")
            sc = self._read_int(dut.scode, "scode")
            code = therm_code(sc) if sc is not None else None
            if sc is not None and code is None:
                self.errors.append(f"scode {sc:08x} is not a thermometer code at {t:.0f} ps")
            if band is None or code is None:
                self.launch = None
            else:
                self.launch = [t, self.step, band, code, T, None]
                self.launches.append(self.launch)
            self.c1_event.set()
            self.c1_event.clear()
        elif s == C1 and nxt == C2 and self.launch is not None:
            _, _, band, code, Tl, _ = self.launch
            if self.force is not None:
                e = int(self.force)
            else:
                e = int(bool(self.blocks.early(self.tab, Tl, band, code, noise_ps=self.noise_ps,
                                               rng=self.rng)))
            self.launch[5] = e
            self._set_early(e)
        elif not self.rs2:
            self._set_early(0)

    def _set_early(self, v):
        if v != self.early:
            self.early = v
            self.dut.early.value = v

    def _fall(self):
        self.falls.append(now_ps())
        if self.restart and self.dut.oe.value == 1:
            self.errors.append(f"oe high while restart is high at {now_ps():.0f} ps")
        v = int(bool(self.rs2) and self.state in (C3, F))
        if v != self.clk_sar:
            self.clk_sar = v
            self.dut.clk_sar.value = v
            if v:
                self.sar_rises.append(now_ps())

    # ---------------------------------------------------------------- helpers for the cases
    def edge_after(self, t):
        """The first rising ck edge after T at the present period (the clock running)."""
        n = math.floor((t - self.t_rise) / self.period) + 1
        return self.t_rise + n * self.period

    def loop_periods(self, band, code, T):
        return self.blocks.loop_delay_ps(self.tab, band, code) / T

    async def wait_step(self, step, timeout_ps=2e6):
        """Wait for the C1 of acquisition step STEP (1-based); returns its time."""
        t_end = now_ps() + timeout_ps
        while not (self.state == C1 and self.step == step):
            left = t_end - now_ps()
            if left <= 0:
                raise CaseError(f"step {step} never began")
            await First(self.c1_event.wait(), Timer(int(left), "ps"))
        return now_ps()


class CaseError(AssertionError):
    """A case's expectation was not met."""


class Watch:
    """Every change of one of the logic's outputs, with its time."""

    def __init__(self, dut, names):
        self.dut = dut
        self.log = {n: [] for n in names}
        self.events = {n: Event() for n in names}
        self.excl = []             # lock and range_err both high
        self.tasks = [cocotb.start_soon(self._watch(n)) for n in names]

    async def _watch(self, name):
        sig = getattr(self.dut, name)
        while True:
            await sig.value_change
            v = sig.value
            val = as_int(v)
            self.log[name].append((now_ps(), val))
            self.events[name].set()
            self.events[name].clear()
            if name in ("lock", "range_err"):
                # judged once the time step has settled: both fall or rise in one step from
                # one flop (NO_CLOCK), and a check between their updates would see a race
                await ReadOnly()
                if self.value("lock") == 1 and self.value("range_err") == 1:
                    self.excl.append(now_ps())

    def clear(self):
        for n in self.log:
            self.log[n] = []

    def rises(self, name, after=-1.0):
        return [t for t, v in self.log[name] if v == 1 and t > after]

    def falls(self, name, after=-1.0):
        return [t for t, v in self.log[name] if v == 0 and t > after]

    def value(self, name):
        return as_int(getattr(self.dut, name).value)

    async def wait_rise(self, name, timeout_ps):
        """Wait for NAME to be 1; returns the time of its rise, or None after TIMEOUT_PS."""
        t_end = now_ps() + timeout_ps
        while self.value(name) != 1:
            left = t_end - now_ps()
            if left <= 0:
                return None
            await First(self.events[name].wait(), Timer(int(left) + 1, "ps"))
        r = [t for t, v in self.log[name] if v == 1]
        return r[-1] if r else now_ps()


class Apb:
    """APB master driven at falling pclk edges, no wait states; pclk rises at T0 + n PCLK_PS."""

    def __init__(self, dut, t0):
        self.dut = dut
        self.t0 = t0
        self.busy = cocotb.triggers.Lock()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    def next_rise(self, t):
        """The first rising pclk edge at or after T."""
        return self.t0 + math.ceil((t - self.t0) / PCLK_PS - 1e-9) * PCLK_PS

    async def access(self, addr, write, data=0, land_ps=None):
        """One transfer, completed at the first rising pclk edge at or after LAND_PS (or as soon
        as possible). Returns (prdata, pslverr, t of the completing edge)."""
        async with self.busy:
            dut = self.dut
            e = self.next_rise(max(land_ps or 0.0, now_ps() + 1.5 * PCLK_PS + 1))
            await until_ps(e - 1.5 * PCLK_PS)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(write)
            dut.paddr.value = addr
            dut.pwdata.value = data if write else 0
            await until_ps(e - 0.5 * PCLK_PS)
            dut.penable.value = 1
            await until_ps(e - 200)
            rd = dut.prdata.value
            err = dut.pslverr.value
            await until_ps(e + 0.5 * PCLK_PS)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            return as_int(rd), as_int(err), e

    async def read(self, addr, land_ps=None):
        return await self.access(addr, False, 0, land_ps)

    async def write(self, addr, data, land_ps=None):
        return await self.access(addr, True, data, land_ps)


def start_pclk(dut, offset_ps):
    """pclk at 100 MHz with its first rising edge OFFSET_PS from now; returns that time."""
    dut.pclk.value = 0
    t0 = int(round(now_ps())) + int(offset_ps)

    async def go():
        await until_ps(t0)
        Clock(dut.pclk, PCLK_PS, "ps").start(start_high=True)

    cocotb.start_soon(go())
    return t0
