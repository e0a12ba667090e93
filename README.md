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

"Sign-off run c137e6d" is `.ci/run` on a clean clone of commit c137e6d with an empty HOME
(`make test`: `signoff run signoff/boodle.toml`, 2711 s of spec on 8 cores, 2026-12-21, SIGNOFF
OPEN); "sign-off run f16032f" is `signoff run signoff/boodle.toml` on a clean clone of commit f16032f
(2605 s on 8 cores, 2026-12-20); "signoff sim d3b5906" is `signoff sim signoff/boodle.toml BENCH
--corner C` on a clean clone of commit d3b5906; other runs are named in the datasheet chapter that
quotes them. The verdict of record is the one CI prints.

| figure | limit | result | run |
|---|---|---|---|
| lock, tt (transistors) | ≤ 30 cycles | 26.19 (1.0 GHz), 26.38 (2.0 GHz) | sign-off run c137e6d, `loop` |
| loop delay at lock, tt | 0.5 to 1.5 periods | 0.982 (1.0 GHz), 1.008 (2.0 GHz) | sign-off run c137e6d, `loop` |
| lock, ss (transistors) | ≤ 30 cycles | 26.21 (1.0 GHz), 26.41 (2.0 GHz); 1.002 and 0.981 periods | sign-off run c137e6d, `loop` |
| lock, ff (transistors) | ≤ 30 cycles | 26.18 (1.0 GHz), 26.37 (2.0 GHz); 1.005 and 0.987 periods | sign-off run c137e6d, `loop` |
| loop cost (R13) | ≤ 125 M device evaluations a run | tt 241 / 162 M, ss 178 / 124.9 M, ff 286 / 230 M (1.0 / 2.0 GHz): pending | sign-off run c137e6d, `loop`; failure notes `loop_ff_newton`, `loop_rerun_void` |
| static phase error, ss | ≤ 6 % | 0.01 % (1.0 GHz), 2.26 % (2.0 GHz) | sign-off run c137e6d, `loop` |
| power, tt 2 GHz | ≤ 1000 µW | 190.5 µW | sign-off run c137e6d, `loop` |
| range cover margin, worst corner | ≥ 0 | 17.6 % (ss) | sign-off run f16032f, `line` |
| band overlap | ≥ 10 % | 88.0 % (ff) | sign-off run f16032f, `line` |
| largest line step under mismatch, 30 seeds a corner | ≤ 1.5 LSB | 1.21 LSB (tt) | sign-off run f16032f, `line_mm` |
| smallest line step (monotonic) | ≥ 0 | 0.77 LSB (ss) | sign-off run f16032f, `line_mm` |
| band-0 cell step, ss (R6) | ≤ 20 ps | 18.0 ps | sign-off run f16032f, `dcdl_cell` |
| band 3 at code 24, ff (R7) | ≥ 905 ps | 1106 ps (line), 1137 ps (cell) | sign-off run f16032f, `line`, `dcdl_cell` |
| tracking glitches, 2 GHz ss (R9) | 0 | 0 extra, 0 missing edges | sign-off run f16032f, `glitch` |
| relock after retune (behavioural blocks) | ≤ 30 cycles | 28.53 (1.0 GHz), 28.42 (2.0 GHz) | sign-off run f16032f, `loop_behav` |
| logic testbench | 0 failures | 0 of 5182 checks | sign-off run f16032f, `logic_tb` |
| relock (model), model agreement, ripple, jitter, cocotb, bring-up, flow | | not built | `signoff/pending` |

Block budgets, corner by corner, are in the datasheet (`docs/datasheet.md`), with the design
review's findings and their runs in `docs/review.md`.

## Commands

Both do all set-up on a fresh machine (Python packages from `requirements.txt`, xschem's folder):

    make sim     # the main job: the whole transistor loop at the typical corner, 1.0 GHz (about 20 min)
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
