# BOODLE

BOODLE is a deskew delay-locked loop for the clock root of a system-on-chip: it aligns the clock
spine's output to a 1.0 to 2.0 GHz input clock, locking in under 30 input cycles by a binary search
over a resettable 32-cell delay line with four delay bands, then tracking ±1 code. It is designed at
transistor level on ASAP7 low-threshold FinFETs at 0.7 V ±5 % (pre-layout, predictive models); the
controller is synthesisable SystemVerilog, co-simulated in the transistor deck through ngspice's
d_cosim.

Status: the whole loop is transistors and locks at every corner at 1.0 and 2.0 GHz; the logic has
its register block, frequency and activity monitors and the DVFS `retune` pin; an edge-by-edge
model of the loop (numpy, scipy) gives the relock after a frequency step, and cocotb runs the logic
against it at each corner. The loop bench's cost is over its row at 1.0 GHz; the model against the
transistor loop, the bring-up code, the flow, ripple and jitter benches are not built. Everything
unmet or not built stands in `signoff/pending`.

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

Runs named below: "sign-off run c137e6d" is `.ci/run` on a clean clone of commit c137e6d with an
empty HOME (SIGNOFF OPEN, 2026-12-21); "sign-off run f16032f" is `signoff run signoff/boodle.toml`
on a clean clone of f16032f; "signoff sim X" is `signoff sim signoff/boodle.toml BENCH --corner C`
at commit X (the loop's settings and the counts of every bench: docs/cost.md, which names its
runs). Since c137e6d the loop runs with a cheaper step control (trtol 2, a 30 ps largest step,
chgtol 1e-16 at ss and 3e-16 at tt and ff); the datasheet's cost chapter shows its figures before
and after. "signoff sim, branch loop-c3" is 51245c2 with the loop's chgtol at 3e-16, the deck that
tt and ff run now. "CI 878e187" is `.ci/run` on a clean clone of 878e187 with an empty HOME (SIGNOFF OPEN, every
failing row on the pending list, 2026-12-21; 1,077 s of spec on 8 cores). The verdict of
record is the one CI prints.

| figure | limit | result | run |
|---|---|---|---|
| lock, tt (transistors) | ≤ 30 cycles | 26.20 (1.0 GHz), 26.39 (2.0 GHz); 0.979 and 1.008 periods | signoff sim, branch loop-c3, `loop` |
| lock, ss (transistors) | ≤ 30 cycles | 26.20 (1.0 GHz), 26.41 (2.0 GHz); 1.001 and 0.982 periods | signoff sim 73adc50 and 65f33cd, `loop` |
| lock, ff (transistors) | ≤ 30 cycles | 26.18 (1.0 GHz), 26.37 (2.0 GHz); 1.004 and 0.987 periods | signoff sim, branch loop-c3, `loop` |
| static phase error, ss | ≤ 6 % | 0.12 % (1.0 GHz), 2.15 % (2.0 GHz) | signoff sim 73adc50 and 65f33cd, `loop` |
| power, tt 2 GHz | ≤ 1000 µW | 191.0 µW | signoff sim, branch loop-c3, `loop` |
| loop cost (R13) | ≤ 125 M device evaluations a run | tt 149.2 / 95.5 M, ss 148.7 / 100.9 M, ff 174.5 / 125.6 M at 1.0 / 2.0 GHz: **pending** (out of reach at 1.0 GHz: docs/failures/loop_cost_trtol.md) | CI 878e187 (the same counts as the branch runs in docs/cost.md) |
| whole run's cost (T1) | ≤ 1,000 M | 1,422.8 M (about 2,360 M at 51245c2), of which the loop 794 M: **pending** | CI 878e187 (every bench's count summed); docs/cost.md bench by bench |
| relock after an announced frequency step (model), worst of 110 grid pairs | ≤ 30 cycles | 26.85 (tt), 26.88 (ss), 26.84 (ff) | signoff sim de63c3d, `model` |
| logic against the model (cocotb), 155 cases a corner | 0 failures | 1 at tt and ff (an unannounced step during the SAR locks at 0.49 periods; three attempts, docs/failures/logic_r1_sar_step.md): **pending**; 0 at ss | signoff sim, branch integ after the merges, `logic`, tt (14:31); branch logic-miss 68bfb94, ss and ff |
| cocotb relock, 110 pairs; model within 1 cycle (R3) | ≤ 30; ≤ 1 | 26.48; 0.30 to 0.35 | signoff sim de63c3d, `logic` |
| noise run, 1,000 acquisitions at 1 ps rms (S4) | 0 late, 0 false errors | 0, 0 | signoff sim de63c3d, `logic` |
| range cover margin, worst corner | ≥ 0 | 17.6 % (ss) | sign-off run f16032f, `line` |
| band overlap | ≥ 10 % | 88.0 % (ff) | sign-off run f16032f, `line` |
| largest line step under mismatch, 30 seeds a corner | ≤ 1.5 LSB | 1.2216 LSB (tt) | signoff sim b4261fb (branch cost-line), `line_mm` |
| smallest line step (monotonic) | ≥ 0 | 0.7688 LSB (tt) | signoff sim b4261fb (branch cost-line), `line_mm` |
| band-0 cell step, ss (R6) | ≤ 20 ps | 18.0 ps | sign-off run f16032f, `dcdl_cell` |
| band 3 at code 24, ff (R7) | ≥ 905 ps | 1106 ps (line), 1137 ps (cell) | sign-off run f16032f, `line`, `dcdl_cell` |
| tracking glitches, 2 GHz ss (R9) | 0 | 0 extra, 0 missing edges | sign-off run f16032f, `glitch` |
| TCTRL: retune's fall to step 1 (T3) | 2 to 3 cycles | 2.15 to 2.45 at tt, ss, ff | branch tctrl c2ab903, `tctrl` |
| logic testbench | 0 failures | 0 of 221977 checks | signoff sim 65f33cd, `logic_tb` |
| model agreement, ripple, jitter, bring-up, flow | | not built | `signoff/pending` |

Block budgets, corner by corner, are in the datasheet (`docs/datasheet.md`), with the design
review's findings and their runs in `docs/review.md`.

## Commands

Both do all set-up on a fresh machine (Python packages from `requirements.txt`, xschem's folder):

    make sim     # the main job: the whole transistor loop at the typical corner, 1.0 GHz (about 35 min)
    make test    # what CI runs (.ci/run calls it): every bench at every corner, judged by signoff

`.ci/run` installs what it uses, runs `make test`, and prints `signoff/pending`.

## Tools this project needs

- `signoff` (the project's sign-off command, on this machine's PATH): it judges the benches' figures
  against the specification's limits. Its last line is the verdict: only **SIGNOFF PASS** is signed
  off; SIGNOFF OPEN means every failing item stands in `signoff/pending`.
- ngspice with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT`, xschem, Icarus Verilog, yosys,
  Python 3 with numpy, scipy, matplotlib and cocotb (installed from `requirements.txt`), make.

## Layout

`cells/` leaf schematics; `spice/` the levels above and the behavioural blocks; `rtl/` the logic;
`model/` the edge-by-edge model; `tb/` the logic's testbenches (SystemVerilog and cocotb);
`benches/` bench scripts; `signoff/` the configuration, the locked limits' copy and the pending
list; `docs/` the datasheet, the review table, plots and design-failure notes (`docs/failures/`);
`tests/cases/` the cocotb bench's inputs; `tests/faults/` planted faults (patches applied to a copy
by `signoff`).
