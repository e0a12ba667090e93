# BOODLE

BOODLE is a deskew delay-locked loop for the clock root of a system-on-chip: it aligns the clock
spine's output to a 1.0 to 2.0 GHz input clock, locking in under 30 input cycles by a binary search
over a resettable 32-cell delay line with four delay bands, then tracking ±1 code. It is designed at
transistor level on ASAP7 low-threshold FinFETs at 0.7 V ±5 % (pre-layout, predictive models); the
controller is synthesisable SystemVerilog, co-simulated in the transistor deck through ngspice's
d_cosim.

Status: every part of the specification's rows is built. The whole loop is transistors and
locks at every corner at 1.0 and 2.0 GHz; the logic has its register block, frequency and activity
monitors and the DVFS `retune` pin, and goes through OpenROAD's flow on ASAP7 (`flow/`); C++
bring-up code (`sw/`) drives it through ctypes in cocotb; an edge-by-edge model gives the relock
after a frequency step and is held against the transistors after a phase step; the jitter bench
gives the added random jitter by block, cell and noise type. Missed, each on `signoff/pending`
with its best figure and its attempts: the jitter row (1.712 ps against 1.0, the line's noise at
its power budget), the flow's setup row (the code outputs 256 ps after `clk_sar` against 150 at
the slow Liberty corner) and its DRC row, and with those late code outputs in the loop deck the
model agreement at ss 2.0 GHz and S5; OBUF's duty, the S2 pulse row, TCTRL's 3-cycle retune
row, one cocotb case, and the cost rows. The parts that the later issues build (planted circuit
and layout faults, crossings, off-grid step control, U1 to U10) are listed there too.

## Block diagram

```
                 ┌────┐ ck   ┌───────────────────┐ clk_edge ┌───────────────┐ dl_out  ┌──────┐ clk_out
 pad_ck ─Rs─┬───►│ RX ├─────►│ TCTRL  ÷3 phase,  ├─────────►│ DCDL 32 cells ├───┬────►│ OBUF ├───► spine
           Cpad  └────┘      │ pulse gen, gates, │          │ 4 bands       │   │     └──▲───┘  (20 fF)
                   retune ──►│ retune sync       │ rst_dcdl └──▲─────────▲──┘   │        │ oe, oe_clr
                             └─┬──────┬─────┬─┬──┘───►LDRV─────┘ rcode,  │ band │   ┌────┴─────┐
                   sample_range│smp_en│ rst │ │clk_sar, restart scode_bar│      └──►│ REPLICA  │
                             ┌─▼──────▼─────▼┐│                          │          │ RX, OBUF,│
                             │      SMP      │◄──────────────── fb ──────┼──────────┤ spine, SR│
                             └───────┬───────┘│                          │          └──────────┘
                               early │        │              scode[31:0], band[1:0]
                             ┌───────▼────────▼──────────────────────────┴──────┐
                             │ boodle_ctrl (SystemVerilog)  clk_sar = f/3:       │
                             │   sequencer, band search, SAR, verify, ±1 track,  │
                             │   lock, loss of lock, range errors, registers     │◄── APB (pclk)
                             └───────────────────────────────────────────────────┘
```

| block | where | form |
|---|---|---|
| rx, tctrl, smp, ldrv, dcdl_cell, obuf, replica, spine (bench stand-in) | `cells/*.sch` | xschem leaf schematics, netlisted by `make netlists` |
| dcdl (32 cells), boodle_core (the IP's top) | `spice/` | hand-written SPICE |
| boodle_ctrl | `rtl/boodle_ctrl.sv` | SystemVerilog (Icarus for d_cosim; yosys maps it to 1967 cells, 349 of them flops) |
| the edge-by-edge model | `model/` | Python (numpy, scipy): one function a block, tables measured by ngspice at the bench's corner |
| the logic's cocotb bench | `tb/`, cases in `tests/cases/` | cocotb under Icarus, the model answering `early` |
| behavioural blocks (the logic's fast timing bench) | `spice/behav/` | SPICE behavioural subcircuits |
| benches | `benches/` | ngspice decks written by Python scripts, run by `signoff` |

## Results

Every figure below is from "CI 8e38930": `.ci/run` on a clean clone of commit 8e38930 with an empty
HOME (2026-12-21): SIGNOFF OPEN, exit 0, every failing row on `signoff/pending`; lock passed, spec 89
of 100 items in 4,238 s on 8 cores (shared with the doubled-wire-load run), faults 12 of 12. "signoff sim X" is
`signoff sim signoff/boodle.toml BENCH --corner C` at commit X; docs/cost.md names the run of every
count, and docs/wire_loads.md gives every row at 1x and at doubled wire loads. The verdict of record
is the one CI prints.

| figure | limit | result | run |
|---|---|---|---|
| lock, tt (transistors) | ≤ 30 cycles | 26.19 (1.0 GHz), 26.39 (2.0 GHz); 0.979 and 1.008 periods | CI 8e38930, `loop` |
| lock, ss (transistors) | ≤ 30 cycles | 26.20 (1.0 GHz), 26.41 (2.0 GHz); 1.001 and 0.982 periods | CI 8e38930, `loop` |
| lock, ff (transistors) | ≤ 30 cycles | 26.18 (1.0 GHz), 26.37 (2.0 GHz); 1.004 and 0.987 periods | CI 8e38930, `loop` |
| static phase error, ss | ≤ 6 % | 0.12 % (1.0 GHz), 2.15 % (2.0 GHz) | CI 8e38930, `loop` |
| power, tt 2 GHz | ≤ 1000 µW | 191.0 µW | CI 8e38930, `loop` |
| model against transistors after a 10 % phase step, every corner | ≤ 20 % | 1.57 to 5.22 % (worst tt 1.0 GHz); eight decisions equal at all six points; worst of R12's sweep of the step within an LSB 6.9 to 11.5 % | CI 8e38930, `loop` |
| S5: tracking released 3 codes high / low, model against transistors (ss 2 GHz) | ≤ 20 % | 1.68 % (R + 3 = 23), 1.09 % (R − 3 = 17), of the 3-LSB offset (54.0 ps) | CI 8e38930, `s5` |
| tracking dither, pk-pk (stretch) | ≤ 2 % of T | 3.67 % (ss 2.0 GHz) to 5.54 % (tt 2.0 GHz), one LSB: the fine interpolating stage's gap | CI 8e38930, `loop` |
| supply ripple, 20 mV pp at 10 MHz, ss 2 GHz | ≤ 5 % of T | 3.02 % (15.09 ps; 0.752 ps/mV) | CI 8e38930, `ripple` |
| S2: spine pulses through an announced retune, ss 1 GHz | ≥ 45 % of T, ≥ 90 % of vdd | 41.61 % (a low pulse in tracking: **pending**), 101.77 % | CI 8e38930, `s2` |
| OBUF output duty, 2 GHz | 48 to 52 % | 52.13 (tt), 52.93 (ss), 51.69 (ff): **pending** | CI 8e38930, `obuf` |
| loop cost (R13), with the model's table | ≤ 125 M device evaluations a run | tt 157.3 / 103.0 M, ss 156.3 / 107.7 M, ff 182.9 / 132.9 M at 1.0 / 2.0 GHz: **pending** (out of reach at 1.0 GHz: docs/failures/loop_cost_trtol.md) | CI 8e38930 |
| whole run's cost (T1) | ≤ 1,000 M | 1,848.6 M, of which the loop 840 M, s5 261 M, s2 97 M: **pending** | CI 8e38930 (every bench's count summed); docs/cost.md bench by bench |
| relock after an announced frequency step (model), worst of 110 grid pairs | ≤ 30 cycles | 26.85 (tt), 26.88 (ss), 26.84 (ff) | CI 8e38930, `model` |
| logic against the model (cocotb), 155 cases a corner | 0 failures | 1 at tt and ff (an unannounced step during the SAR locks at 0.49 periods; three attempts, docs/failures/logic_r1_sar_step.md): **pending**; 0 at ss | CI 8e38930, `logic` |
| cocotb relock, 110 pairs; model within 1 cycle (R3) | ≤ 30; ≤ 1 | 26.48; 0.30 to 0.35 | CI 8e38930, `logic` |
| noise run, 1,000 acquisitions at 1 ps rms (S4) | 0 late, 0 false errors | 0, 0 | CI 8e38930, `logic` |
| range cover margin, worst corner | ≥ 0 | 17.5 % (ss) | CI 8e38930, `line` |
| band overlap | ≥ 10 % | 88.0 % (ff) | CI 8e38930, `line` |
| largest line step under mismatch, 30 seeds a corner | ≤ 1.5 LSB | 1.2216 LSB (tt) | CI 8e38930, `line_mm` |
| smallest line step (monotonic) | ≥ 0 | 0.7688 LSB (tt) | CI 8e38930, `line_mm` |
| band-0 cell step, ss (R6) | ≤ 20 ps | 18.0 ps (21.1 ps at doubled wire loads) | CI 8e38930, `dcdl_cell` |
| OBUF retimed gate, narrowest pulse, ss (R2) | ≥ 45 % of T | 54.4 %, 101.8 % of vdd | CI 8e38930, `oe_runt` |
| logic testbench | 0 failures | 0 of 221999 checks | CI 8e38930, `logic_tb` |
| every row at doubled wire loads (`make wire2x`) | the rows' own | every measured locked row holds (static phase error 4.04 % at ss 2 GHz); line_lsb0, r6_cell_lsb0 and replica_tracking (project rows) miss at ss: **pending** `wire2x_misses` | signoff run 8e38930 `-D wire=2` against CI 8e38930 (docs/wire_loads.md) |
| added random jitter, ss 1 GHz (estimate from .noise and edge slopes) | ≤ 1.0 ps rms (stretch 0.5) | 1.712 ps (the line 1.698): **pending** (docs/jitter.md) | signoff sim 4bb825d, `jitter` |
| bring-up, flow | | not built | `signoff/pending` |

Block budgets, corner by corner, are in the datasheet (`docs/datasheet.md`), with the design
review's findings and their runs in `docs/review.md`.

## Commands

Both do all set-up on a fresh machine (Python packages from `requirements.txt`, xschem's folder):

    make sim     # the main job: the whole transistor loop at the typical corner, 1.0 GHz
    make test    # what CI runs (.ci/run calls it): the unit tests, then every bench at every corner, judged by signoff

`.ci/run` installs what it uses, runs `make test`, and prints `signoff/pending`. Other targets:

| target | what it does |
|---|---|
| `make unit` | the short tests of the project's own measurements and the bring-up code (pytest, `tests/unit`) |
| `make sw` | the C++ bring-up library, `build/sw/libboodle_bringup.so` (`make regs` writes its register header again) |
| `make flow` | the logic through OpenROAD's flow on ASAP7, timed and checked (bench `flow`); `make flow-delays` writes the loop deck's logic delays from it |
| `make r1-tran`, `make r8-tran` | design review R1's unannounced step and R8's supply ramp on the transistor loop (signoff/boodle-long.toml; hours of one core, not CI) |
| `make wire2x` | every bench with every wire load doubled, and the datasheet's table of both (not CI) |

## Tools this project needs

- `signoff` (the project's sign-off command, on this machine's PATH): it judges the benches' figures
  against the specification's limits. Its last line is the verdict: only **SIGNOFF PASS** is signed
  off; SIGNOFF OPEN means every failing item stands in `signoff/pending`.
- ngspice with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT`, xschem, Icarus Verilog, yosys,
  OpenROAD-flow-scripts at `$FLOW_HOME` with OpenROAD and KLayout, g++, make, and Python 3 with
  numpy, scipy, matplotlib, cocotb and pytest (installed from `requirements.txt`).

## Layout

`cells/` leaf schematics; `spice/` the levels above and the behavioural blocks; `rtl/` the logic;
`flow/` the logic's OpenROAD configuration and SDC; `sw/` the C++ bring-up code and its register
description; `model/` the edge-by-edge model; `tb/` the logic's testbenches (SystemVerilog and
cocotb); `benches/` bench scripts; `signoff/` the configurations, the locked limits' copy and the
pending list; `docs/` the datasheet, the review table, plots and design-failure notes
(`docs/failures/`); `tests/unit/` the unit tests; `tests/cases/` the cocotb benches' inputs;
`tests/faults/` planted faults (patches applied to a copy by `signoff`).
