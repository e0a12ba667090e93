# ==================================================================================================
# benches/common.py: shared plumbing of the command benches
# ==================================================================================================
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK_ROOT, "asap7", "models", "osdi", "bsimcmg.osdi")

# Log lines that void a run.  ngspice aborts a transient ("timestep too small") with exit code 0
# in a plain batch deck and 1 in a deck with a .control block, so the log is read as well as the
# exit code, and an error names the log's first such line either way.
FATAL = re.compile(
    r"(timestep too small|doAnalyses|simulation\(s\) aborted|^error|\berror:|"
    r"fatal|cannot|could not|not found|no such|unknown (model|subckt|device|parameter)|"
    r"singular matrix|gmin stepping failed|source stepping failed|iteration limit reached)",
    re.IGNORECASE | re.MULTILINE,
)


class BenchError(RuntimeError):
    """A simulation or a measurement failed: the bench must exit non-zero."""


def fail(msg):
    print(f"bench error: {msg}", file=sys.stderr)
    sys.exit(1)


# Doubled wire loads: spice/wire_x2.spice sets wire_ff to 0.3 fF, twice 0.15 fF. A corner with
# another wire_ff would not be doubled by it, so such a run stops here.
WIRE_BASE_FF = 0.15
WIRE_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]*wire_x(\d+)\.spice)"?', re.IGNORECASE | re.MULTILINE)


def wire_factor(header, corner_wire_ff):
    """The wire-load factor the header's spice/wire_xN.spice include applies (1 without one)."""
    try:
        text = open(header).read()
    except OSError as e:
        fail(f"header {header} unreadable: {e}")
    found = WIRE_INCLUDE.findall(text)
    if not found:
        return 1
    if len(found) > 1:
        fail(f"header {header} includes {len(found)} wire-load files")
    path, n = found[0]
    n = int(n)
    if n == 1:
        return 1
    params = re.findall(r"^\s*\.param\s+wire_ff\s*=\s*([0-9.eE+-]+)", open(path).read(), re.MULTILINE)
    if not params:
        fail(f"{path} sets no wire_ff")
    if abs(corner_wire_ff - WIRE_BASE_FF) > 1e-12:
        fail(f"{path} doubles wire loads from {WIRE_BASE_FF} fF, but this corner sets "
             f"wire_ff = {corner_wire_ff} fF")
    if abs(float(params[-1]) - n * WIRE_BASE_FF) > 1e-12:
        fail(f"{path} sets wire_ff = {params[-1]}, not {n} x {WIRE_BASE_FF} fF")
    return n


class Corner:
    """The conditions signoff gives a command bench."""

    def __init__(self):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not env.get(k)]
        if missing:
            fail("run this bench through signoff (signoff sim signoff/boodle.toml BENCH "
                 f"--corner tt); missing {', '.join(missing)}")
        self.name = env["SIGNOFF_CORNER"]
        self.process = env.get("SIGNOFF_PROCESS", self.name)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env.get("SIGNOFF_TEMP", "25"))
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env.get("SIGNOFF_NETLIST", "")
        self.dir = env["SIGNOFF_DIR"]
        self.seed = env.get("SIGNOFF_SEED", "")
        self.c_spread = self.param("c_spread", 1.0)
        self.r_spread = self.param("r_spread", 1.0)
        self.wire_ff = self.param("wire_ff", 0.15)
        self.wire_factor = wire_factor(self.header, self.wire_ff)
        self.wire_ff *= self.wire_factor
        self.vt_sigma_mv = self.param("vt_sigma_mv", 15.0)
        os.makedirs(self.dir, exist_ok=True)

    def param(self, name, default=None):
        """A corner parameter or an `at` value, SIGNOFF_<NAME>; fails when absent without default."""
        v = os.environ.get("SIGNOFF_" + name.upper(), "")
        if v == "":
            if default is None:
                fail(f"SIGNOFF_{name.upper()} is not set")
            return default
        return float(v)

    def includes(self, *project_files):
        """The .include lines every deck starts with: header, the listed cells, hand-written levels."""
        lines = [f".include {self.header}"]
        if self.netlist:
            lines.append(f".include {self.netlist}")
        for f in project_files:
            lines.append(f".include {os.path.join(ROOT, f)}")
        return "\n".join(lines)


def write_spiceinit(folder):
    """One thread a run, the kit's BSIM-CMG model, no model-check chatter.
    Written and renamed into place, so a concurrent ngspice never reads it truncated."""
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {OSDI}\n"
    path = os.path.join(folder, ".spiceinit")
    tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


# Operating-point notes: a MOS capacitor's internal nodes make the matrix singular until gmin
# stepping adds its conductances. Harmless before the transient when the stepping completes.
OP_NOTE = re.compile(r"singular matrix|gmin stepping failed", re.IGNORECASE)
TRAN_START = "Initial Transient Solution"


def op_notes_harmless(text):
    """True when the log's operating point ended with a completed stepping (or needed none)."""
    start = text.find(TRAN_START)
    if start < 0:
        return False
    steps = re.findall(r"stepping (completed|failed)", text[:start], re.IGNORECASE)
    return not steps or steps[-1].lower() == "completed"


# a `stop when` ending a transient
STOP_NOTE = (r"^\s*doAnalyses: pause requested\s*$",)


def first_fatal(text, allowed=()):
    """The log's first fatal line that neither ALLOWED nor op_notes_harmless() clears, or None."""
    start = text.find(TRAN_START)
    op_ok = op_notes_harmless(text)
    for m in FATAL.finditer(text):
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.start())]
        if any(re.search(a, line) for a in allowed):
            continue
        if op_ok and m.start() < start and OP_NOTE.search(line):
            continue
        return line.strip()
    return None


# ---- run cost as a count ----
# Evaluations = Newton iterations x the deck's N instances. ngspice clears its iteration count only
# at `reset` (`tran`, `alter` and `destroy all` keep adding), so run_ngspice reads `rusage totiter`
# before each `reset` and before `.endc`, each followed by a mark, and sums the readings. A run
# whose log has no reading is a bench error, never 0.
COST_MARK = "boodle_cost_mark"
_TOTITER = re.compile(r"^\s*Total iterations\s*=\s*(\d+)", re.MULTILINE)
_MARK = re.compile(r"^\s*" + COST_MARK + r" (reset|end)\s*$", re.MULTILINE)


class Ledger:
    """Device evaluations and ngspice runs of a bench, summed over threads."""

    def __init__(self):
        self.lock = threading.Lock()
        self.evals = 0
        self.runs = 0
        self.seconds = 0.0

    def add(self, evals, secs):
        with self.lock:
            self.evals += evals
            self.runs += 1
            self.seconds += secs


LEDGER = Ledger()


def logical_lines(text):
    """The deck's lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln[0] == "*":
            continue
        if ln[0] == "+" and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def count_n_devices(deck, folder):
    """N instances of DECK once every subcircuit is flattened (.include followed).
    Raises BenchError for an instance of an undefined subcircuit."""
    subckts, top = {}, {"n": 0, "x": []}
    seen = set()

    def read(text):
        stack, in_ctrl = [], False
        for ln in logical_lines(text):
            low = ln.lower()
            tok = low.split()
            if tok[0] == ".control":
                in_ctrl = True
                continue
            if tok[0] == ".endc":
                in_ctrl = False
                continue
            if in_ctrl:
                continue
            if tok[0] in (".include", ".inc") and len(tok) > 1:
                path = ln.split(None, 1)[1].strip().strip("'\"")
                path = path if os.path.isabs(path) else os.path.join(folder, path)
                if path not in seen:
                    seen.add(path)
                    if not os.path.exists(path):
                        raise BenchError(f"counting devices: {path} not found")
                    read(open(path, errors="replace").read())
                continue
            if tok[0] == ".subckt":
                stack.append(tok[1])
                subckts[tok[1]] = {"n": 0, "x": []}
                continue
            if tok[0].startswith(".ends"):
                if stack:
                    stack.pop()
                continue
            cur = subckts[stack[-1]] if stack else top
            if tok[0][0] == "n":
                cur["n"] += 1
            elif tok[0][0] == "x":
                names = [t for t in tok[1:] if "=" not in t]
                if names:
                    cur["x"].append(names[-1])

    read(deck)
    memo = {}

    def total(node, path=()):
        n = node["n"]
        for s in node["x"]:
            if s not in subckts:
                raise BenchError(f"counting devices: subcircuit {s} not defined")
            if s in path:
                raise BenchError(f"counting devices: subcircuit {s} instantiates itself")
            if s not in memo:
                memo[s] = total(subckts[s], path + (s,))
            n += memo[s]
        return n
    return total(top)


def _with_cost_readings(deck):
    """DECK with `rusage totiter` and a mark before each `reset` and before `.endc`."""
    out, in_ctrl, marks = [], False, 0
    for ln in deck.splitlines():
        low = ln.strip().lower()
        if low == ".control":
            in_ctrl = True
        elif in_ctrl and low == "reset":
            out += ["rusage totiter", f"echo {COST_MARK} reset"]
        elif in_ctrl and low == ".endc":
            out += ["rusage totiter", f"echo {COST_MARK} end"]
            in_ctrl = False
            marks += 1
        out.append(ln)
    if not marks:
        raise BenchError("deck without a .control block: its iterations cannot be counted")
    return "\n".join(out) + ("\n" if deck.endswith("\n") else "")


def iterations_from_log(text):
    """The run's Newton iterations from the readings run_ngspice put in its deck, or None."""
    events = sorted([(m.start(), "it", int(m.group(1))) for m in _TOTITER.finditer(text)]
                    + [(m.start(), m.group(1), 0) for m in _MARK.finditer(text)])
    total, last, ended = 0, None, False
    for _, kind, value in events:
        if kind == "it":
            last = value
        elif kind == "reset":
            if last is None:
                return None
            total += last
            last = None
        else:
            ended = True
            final = last
    if not ended or final is None:
        return None
    return total + final


def run_ngspice(corner, name, deck, allowed=()):
    """Run DECK as NAME.sp in batch mode, add its cost to LEDGER; return (log, seconds).
    Raises BenchError on a failed run or a fatal log line that ALLOWED does not clear."""
    folder = corner.dir
    write_spiceinit(folder)
    sp = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    devices = count_n_devices(deck, folder)
    deck = _with_cost_readings(deck)
    with open(sp, "w") as fh:
        fh.write(deck)
    t0 = time.time()
    proc = subprocess.run(["ngspice", "-b", "-o", log, sp], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    secs = time.time() - t0
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    text += proc.stdout or ""
    fatal = first_fatal(text, allowed)
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {proc.returncode}: "
                         f"{fatal or 'no fatal line in the log'}; see {log}")
    if fatal:
        raise BenchError(f"{name}: {fatal} (see {log})")
    iters = iterations_from_log(text)
    if iters is None:
        raise BenchError(f"{name}: no iteration count (rusage totiter) in the log; see {log}")
    LEDGER.add(iters * devices, secs)
    with open(os.path.join(folder, name + ".cost"), "w") as fh:
        fh.write(f"iterations = {iters}\ndevices = {devices}\nseconds = {secs:.1f}\n")
    return text, secs


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file: returns {name: (t, v)} for the vectors in order."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    return {n: (data[:, 2 * i], data[:, 2 * i + 1]) for i, n in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times at which V crosses LEVEL, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        rising = above[i + 1]
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        dv = v[i + 1] - v[i]
        frac = (level - v[i]) / dv if dv != 0 else 0.0
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(out)


def figure(name, value, unit=""):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} could not be measured")
    print(f"{name} = {value:.6g}" + (f" {unit}" if unit else ""))


def main(body):
    """Run BODY(corner); a BenchError or a crash exits non-zero with its reason."""
    t0 = time.time()
    try:
        corner = Corner()
        body(corner)
    except BenchError as e:
        fail(str(e))
    # the bench's cost
    print(f"device_evals_m = {LEDGER.evals / 1e6:.6g}")
    print(f"ngspice_runs = {LEDGER.runs}")
    print(f"# ngspice seconds {LEDGER.seconds:.1f} over {LEDGER.runs} runs; "
          f"wall time {time.time() - t0:.1f} s")


def save_plot(fig, out, run_file, who, dpi=90, max_kb=150):
    """Save a plot with its source named at the foot; stop when it exceeds MAX_KB."""
    rel = os.path.relpath(run_file, ROOT) if run_file.startswith(ROOT) else run_file
    fig.text(0.01, 0.005, f"run: {rel}", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.015, 1, 1))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out, dpi=dpi)
    kb = os.path.getsize(out) / 1024
    print(f"{out}: {kb:.0f} kB")
    if kb > max_kb:
        sys.exit(f"{who}: the plot is over {max_kb} kB")
