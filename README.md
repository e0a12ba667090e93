# BOODLE

BOODLE is a deskew delay-locked loop for the clock root of a system-on-chip: it aligns the clock
spine's output to a 1.0 to 2.0 GHz input clock, locking in under 30 input cycles by a binary search
over a resettable 32-cell delay line with four delay bands, then tracking ±1 code. It is designed at
transistor level on ASAP7 low-threshold FinFETs at 0.7 V ±5 % (pre-layout, predictive models); the
controller is synthesisable SystemVerilog, co-simulated in the transistor deck through ngspice's
d_cosim.

Status: every part of the specification's rows is built. The whole loop is transistors and
locks at every corner at 1.0 and 2.0 GHz, and at five frequencies a corner off the 0.1 GHz grid
(`make offgrid`); each block's bench runs at the corners' crossings (`make crossings`); the logic
has its register block, frequency and activity monitors and the DVFS `retune` pin, and goes
through OpenROAD's flow on ASAP7 (`flow/`); C++ bring-up code (`sw/`) drives it through ctypes in
cocotb; an edge-by-edge model gives the relock after a frequency step and is held against the
transistors after a phase step; the jitter bench gives the added random jitter by block, cell and
noise type. Planted faults in the logic, two circuits (one caught by the model) and the flow's
SDC are caught by `signoff run` (the SDC's by `signoff run --release` only, for CI's time: pending
`code_outputs_hold_release`). Missed, each on `signoff/pending` with its best figure and its
attempts: the jitter row (1.712 ps against 1.0, the line's noise at its power budget), the flow's
setup row (the code outputs 256 ps after `clk_sar` against 150 at the slow Liberty corner) and
its DRC row, and with those late code outputs in the loop deck the model agreement at ss 2.0 GHz
and S5; TCTRL's 3-cycle retune row, one cocotb case, U6's wrong-lock bound and the model's two
unannounced cases, the cost rows and the 2-core time of the sign-off run (143.2 minutes against
100). The static error is also given worst over the range (the model's 1 MHz sweep and `make
worst`), under seeded mismatch (`static_mm`, whose row at the range's worst frequency misses at
10.43 %) and against the input edge (`make edges`: RX's input stage was resized, 0.54 % of T from
15 to 60 ps); `doc/design_review.rst` holds every finding with its severity.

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

Every figure below is from "CI ef6fbd8": `.ci/run` on a clean clone of commit ef6fbd8
(2026-12-22, CI's stock ngspice build, an empty HOME): SIGNOFF OPEN, exit 0, every failing row on
`signoff/pending`; spec 94 of 108 items in 2,744 s, faults 12 of 12, 2,772 s in all on 8 cores.
The rows added since, by issue 14 (the logic's U1 to U6, `glitch_band`), name their own runs; the
clean-clone `.ci/run` of 626e011 (stock build, empty HOME, 8 cores) gave SIGNOFF OPEN, exit 0,
spec 106 of 120 items in 2,020 s, faults 19 of 19 in 237 s, 37.7 minutes in all. The clean-clone `.ci/run` of b3c2c56 (this
release: U7 to U9, RX's input stage resized for the input edge) gave SIGNOFF OPEN, exit 0, spec 109
of 124 items in 1,945 s, faults 19 of 19 in 229 s, 36.4 minutes in all; where its figures differ
from the table below, the datasheet names both.
Its figures equal those of the clean-clone CI of 623311c (in a run folder with capitals in its
path), whose one bench error, `tctrl_cases` there, is fixed in afd210e (failure note
`tctrl_cases_path_case`). "signoff sim X" is `signoff sim signoff/boodle.toml BENCH --corner C` at
commit X. The verdict of record is the one CI prints.

Each binding row of the specification at its worst point over the corners and frequencies it is
judged at, with its margin (positive is met):

| row | limit | worst | where | margin | status |
|---|---|---|---|---|---|
| lock_cycles | ≤ 30 cycles | 26.62 | ss, 2.0 GHz | 3.38 | met |
| lock_periods | 0.5 to 1.5 periods | 0.962 | ss, 2.0 GHz | 0.46 | met |
| static_phase_error | ≤ 6 % of T | 4.80 | ss, 2.0 GHz | 1.20 | met (0.45 % at 1.0 GHz; CI b3c2c56, on the resized RX) |
| power | ≤ 1000 µW | 191.0 | tt, 2.0 GHz | 809 | met (the transistor blocks) |
| model_agreement | ≤ 20 % | 48.56 | ss, 2.0 GHz | −28.56 | **missed** (3.69 to 5.09 % at the other five points) |
| relock_cycles (model) | ≤ 30 cycles | 26.88 | ss | 3.12 | met with the logic's outputs at the 150 ps budget. With the routed logic's delays at ss, announced steps to 2.0 GHz relock at a wrong code in the model (see flow_setup) |
| range_cover | ≥ 0 % of T | 17.55 | ss | 17.55 | met |
| band_overlap | ≥ 10 % | 88.02 | ff | 78.02 | met |
| line_step | ≤ 1.5 LSB | 1.222 | tt | 0.278 | met |
| line_monotonic | ≥ 0 LSB | 0.769 | tt | 0.769 | met |
| mismatch_samples | ≥ 30 | 30 | every corner | 0 | met |
| supply_ripple | ≤ 5 % of T | 3.02 | ss, 2.0 GHz | 1.98 | met |
| jitter | ≤ 1.0 ps rms | 1.712 | ss, 1.0 GHz | −0.712 | **missed** (stretch 0.5 missed) |
| logic | 0 failed tests | 1 | tt (1 at ff, 0 at ss) | −1 | **missed**: one listed case |
| bringup | 0 failed tests | 0 | tt (0 at ss and ff) | 0 | met |
| flow_setup | ≥ 0 ps | −107.15 | slow Liberty corner | −107.15 | **missed** |
| flow_hold | ≥ 0 ps | 17.59 | fast Liberty corner | 17.59 | met |
| flow_drc | 0 markers | 116 | the routed block | −116 | **missed** |

The project's rows, the architecture's budgets and the design review's runs, at their worst point:

| figure | limit | result | run |
|---|---|---|---|
| lock at every corner, 1.0 / 2.0 GHz (transistors) | ≤ 30 cycles; 0.5 to 1.5 periods | tt 26.23 / 26.45, ss 26.31 / 26.62, ff 26.17 / 26.34 cycles; 0.962 to 1.008 periods | CI ef6fbd8, `loop` |
| model against transistors, the other five points | ≤ 20 % | 3.69 to 5.09 % | CI ef6fbd8, `loop` |
| R12's sweep of the step within an LSB, ss 2.0 GHz | ≤ 20 % | 50.76 %: **pending** (late code outputs) | CI ef6fbd8, `loop` |
| S5: tracking released 3 codes high / low, ss 2.0 GHz | ≤ 20 % | 27.50 / 69.39 %: **pending** (late code outputs) | CI ef6fbd8, `s5` |
| tracking dither, pk-pk (stretch) | ≤ 2 % of T | 3.90 to 5.56 %, 9.49 % at ss 2.0 GHz | CI ef6fbd8, `loop` |
| static phase error, worst over 1.0-2.0 GHz (model, 1 MHz steps; transistors at that frequency) | ≤ 6 % of T | model 2.81 / 3.76 / 2.73 % at tt 1.258 / ss 1.767 / ff 1.624 GHz; transistors there 2.32 / 3.85 / 1.77 %; range ends on transistors 0.10 to 1.99 % (3.70 % at ss, 2.0 GHz); with U7's and U9's terms 7.35 %: **pending** U8 | signoff sim 7c2c550, `model`; make worst at 7c2c550 (`loop`); range ends: the clean-clone CI of 626e011 |
| tracking dither pk-pk, worst over 1.0-2.0 GHz (stretch; model, 1 MHz steps) | ≤ 2 % of T | model 5.53 / 6.87 / 5.54 % at tt 2.000 / ss 1.795 / ff 1.690 GHz; transistors at the static-error worst 5.31 / 7.71 / 10.67 %; range ends on transistors 3.87 to 5.56 % (9.68 % at ss, 2.0 GHz) | signoff sim 7c2c550, `model`; make worst at 7c2c550 (`loop`); range ends: the clean-clone CI of 626e011 |
| static phase error under mismatch (U7; model with each of 30 draws' block delays, max \|μ ± 3σ\|, ss) | ≤ 6 % of T | 1.13 % at 1.0 GHz, 3.48 % at 2.0 GHz, 10.43 % at 1.767 GHz (the draws lock either side of a band-1 code): **pending** `static_mm_worst` | signoff sim 9073196, `static_mm` |
| S2: spine pulses through an announced retune, ss 1.0 GHz | ≥ 45 % of T, ≥ 90 % of vdd | 41.64 % (**pending**), 101.8 % | CI ef6fbd8, `s2` |
| OBUF output duty, 2.0 GHz | 48 to 52 % | 52.93 % (ss): **pending** | CI ef6fbd8, `obuf` |
| R2: narrowest spine pulse with `oe` swept, ss | ≥ 45 % of T | 54.38 % | CI ef6fbd8, `oe_runt` |
| replica tracking | ≤ 2 % of T | 0.156 % (ss) | CI ef6fbd8, `replica` |
| band-0 step (R6), line and cell | ≤ 20 ps | 17.96 / 18.02 ps (ss) | CI ef6fbd8, `line`, `dcdl_cell` |
| R9: extra or missing edges over one-bit steps, ss | 0 | 0, 0 | CI ef6fbd8, `glitch` |
| the line's power, tt 2.0 GHz, band 1 | ≤ 250 µW | 117.1 µW | CI ef6fbd8, `glitch` |
| TCTRL: decision edge against launch, nominal / under mismatch (max \|μ ± 3σ\|, 30 samples, ss) | ≤ 3 ps | 0.81 / 2.31 ps | CI ef6fbd8, `tctrl`; signoff sim 9073196, `static_mm` (the same runs as `tctrl_mm` before) |
| TCTRL: ck stopped high 1 µs, retune cases (ss) | 0 errors | 0, 0 | CI ef6fbd8, `tctrl_cases` |
| TCTRL: a 3-cycle retune to step 1 | ≤ 5 cycles | 5.45: **pending** (three attempts) | CI ef6fbd8, `tctrl` |
| SMP aperture; early valid | ±3 ps; ≤ 100 ps | −0.73 ps; 47.3 ps (ss) | CI ef6fbd8, `smp` |
| relock after an announced step (model), worst of 110 grid pairs | ≤ 30 cycles | 26.88 (ss) | CI ef6fbd8, `model` |
| R1 (model): unannounced step to lock, worst of 110 pairs | ≤ 10322 cycles | 7279 (ss), no wrong lock | CI ef6fbd8, `model` |
| R4 (model): out-of-range inputs, wrong kinds / false errors | 0 | 0 / 0 | CI ef6fbd8, `model` |
| R8 (model): losses of lock under drift and a supply ramp | 0 | 0 | CI ef6fbd8, `model` |
| logic against the model (cocotb), 284 cases a corner | 0 failures | 1 at tt and ff (one listed case, three attempts), 0 at ss: **pending** | signoff sim b8aeeef, `logic` |
| S4 noise run, 1,000 acquisitions, each lock held 12 steps | 0 late, 0 false errors, 0 losses | 0, 0, 0 | signoff sim b8aeeef, `logic` |
| U1 to U4 (cocotb): short pin pulses, a clock stopping near a window's end, a manual band change, `presetn` before the clock | 0 restarts after the relock; lock ≤ 30 cycles; oe low a step before the band | 0; 28.5 and 25.5 cycles; 3.0 cycles | signoff sim b8aeeef, `logic` |
| U6 (model): lock high at a wrong period after an unannounced step during acquisition, 2,640 runs | ≤ 9.3 cycles | to the run's end (11,383) in the runs whose step lands after the verify's decision: **pending** | signoff sim b8aeeef, `model` |
| bring-up code through ctypes, 24 cases a corner | 0 failures | 0 at tt, ss, ff | CI ef6fbd8, `bringup` |
| jitter chain probe, per line cell (R11) | ≤ 208 fs | 366.0 fs: **pending** | CI ef6fbd8, `jitter` |
| logic testbench | 0 failures | 0 of 254,044 checks | logic_tb of b8aeeef's working tree (Icarus) |
| loop cost (R13) | ≤ 125 M a run | 102.6 to 182.6 M: **pending** (out of reach at 1.0 GHz) | CI ef6fbd8 |
| whole run's cost (T1) | ≤ 1,000 M; ≤ 100 minutes of a 2-core machine with CI's ngspice | 2,375 M with s5's cut (the loop 1,049 M), 143.2 minutes: **pending** | CI b3c2c56's output through benches/cost_estimate.py; datasheet section 21 |
| every row at doubled wire loads (`make wire2x`) | the rows' own | line_lsb0, r6_cell_lsb0, replica_tracking and obuf_gate miss at ss: **pending** `wire2x_misses` | signoff run 8e38930 `-D wire=2` (doc/wire_loads.md) |
| R1, R8 on transistors (`make r1-tran`, `make r8-tran`) | | built; no result (hours of one core): **pending** | doc/transistor_cases.md |

Block budgets corner by corner are in the datasheet (`doc/datasheet.md`) and its chapters, with
the design review's findings, their severities and their runs in `doc/design_review.rst`.

## Commands

Both do all set-up on a fresh machine (Python packages from `requirements.txt`, xschem's folder):

    make sim     # the main job: the whole transistor loop at the typical corner, 1.0 GHz
    make test    # what CI runs (.ci/run calls it): the unit tests, then every bench at every corner, judged by signoff

`make sim` prints every row of the loop at tt, 1.0 GHz as met or missed (pending and stretch rows
miss there too), exits 0 when the loop ran and locked and non-zero when the bench failed or never
locked, and draws the lock plot into build/signoff/boodle.sim.loop/lock_tt_1g.png; with CI's
stock ngspice it takes about 19 minutes (`FARM_NGSPICE=0 make sim` of 3833841 with the sim target of
d418f17: 1,114 s, the loop's 207.6 M evaluations in 1,110 s, on an 8-core machine beside one other
stock run).

`.ci/run` installs what it uses, runs `make test`, and prints `signoff/pending`. Other targets:

| target | what it does |
|---|---|
| `make unit` | the short tests of the project's own measurements and the bring-up code (pytest, `tests/unit`) |
| `make sw` | the C++ bring-up library, `build/sw/libboodle_bringup.so` (`make regs` writes its register header again) |
| `make flow` | the logic through OpenROAD's flow on ASAP7, timed and checked (bench `flow`); `make flow-delays` writes the loop deck's logic delays from it |
| `make r1-tran`, `make r8-tran` | design review R1's unannounced step and R8's supply ramp on the transistor loop (signoff/boodle-long.toml; hours of one core, not CI) |
| `make wire2x` | every bench with every wire load doubled, and the datasheet's table of both (not CI) |
| `make netlists`, `make rtl` | the leaf cells' netlists from xschem; the logic compiled for ngspice's d_cosim (both run by `make sim` and `make test`) |
| `make offgrid` | the transistor loop at five frequencies off the 0.1 GHz grid at each corner, and the datasheet's section 17 table (not CI) |
| `make crossings` | each block's bench at the corners' crossings, the loop at two of them, and the datasheet's section 18 table (not CI) |
| `make worst` | the transistor loop at each corner's worst static-error frequency from the model's 1 MHz sweep, and its table (datasheet section 6; not CI) |
| `make loop_mm` | the transistor loop at ss 2.0 GHz under four of `static_mm`'s seeded draws, and the composition table (datasheet section 11; not CI) |
| `make edges` | the transistor loop at ss and tt 2.0 GHz with 15, 30 and 60 ps input edges, and its table (datasheet section 19; not CI) |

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
cocotb); `benches/` bench scripts; `plots/` the plot scripts (doc/plots.md); `signoff/` the configurations, the locked limits' copy and the
pending list; `doc/` the datasheet, the design review record, plots and design-failure notes
(`doc/failures/`); `tests/unit/` the unit tests; `tests/cases/` the cocotb benches' inputs;
`tests/faults/` planted faults (patches applied to a copy by `signoff`).
