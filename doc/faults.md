# BOODLE: planted faults in the circuits and the layout

A planted fault is a patch in tests/faults/ that signoff applies (`patch -p1`) to a copy of the
project, with a `[[fault]]` entry in signoff/boodle.toml naming the row that must then fail. Each
patch's first lines say that it is a deliberate test bug. The seventeen faults in the logic fail
`logic_tb_failures` (doc/logic_loop.md), except `u4_return_not_served`, which fails the cocotb row
`u4_bringup_restarts` (logic_tb's TCTRL makes no release flush). This chapter covers the faults
in the circuits and in the layout flow. The specification (Verification) asks for two circuit faults, one of which must move
a row of the model, and one layout fault. All three are built. Section 3 gives the circuit fault
that moves a row of the model and the change to the model bench that it needed.

## 1. Summary

Each fault below was shown by `signoff sim` of the row's bench on a copy of commit ec52c7c
(`clk_sar_driver_long`: of commit 1ba3958) with the patch applied (and `make netlists` for a
schematic). Signoff's own `faults` check
(`signoff run signoff/boodle.toml --only faults`) was not run, because it runs every fault,
including a whole flow run.

| fault | slip | row | with the fault | without it | cost of the rerun |
|---|---|---|---|---|---|
| `rx_pullup_fins` | RX's output pull-up Np_out typed with 2 fins in place of 12 | `rx_duty` (48 to 52 %) | 46.49 / 45.39 / 47.08 % at tt / ss / ff | 50.12 / 50.19 / 50.10 % | 0.06 M evaluations a corner, 0.17 M in all |
| `clk_sar_driver_long` | TCTRL's clk_sar pull-up Np_cs typed with l=200n in place of 20n | `r6_phase_error` (6 %, judged at ss) | 50 % at ss (no input of the sweep locks); `r3_relock_failures` 304 of 880 runs there | 1.869 % | the model bench at ss: 24.25 M evaluations |
| `code_outputs_hold` | the minimum output delay of scode, band, track and oe written as -150 ps (the code budget, negated) in place of 0 ps | `flow_hold` (at least 0 ps) | -62.57 ps | +17.59 ps | one flow run: 16.0 min of 2 cores (doc/cost.md); run by `signoff run --release` only (`release = true`; doc/cost.md, "The order") |

## 2. The faults that are built

**rx_pullup_fins.** A dropped digit in the fin count of RX's output pull-up leaves ck rising
through a device one sixth of the size of the one that pulls it down, so the ck's rising edge is
late and its high time short. The rx bench at 2.0 GHz (signoff sim, patched copy of ec52c7c, rx,
tt, ss and ff) gives a duty of 46.49, 45.39 and 47.08 %, against 50.12, 50.19 and 50.10 % on the
clean tree (signoff sim ec52c7c, rx, tt, ss and ff). The same runs also miss `rx_slew` at every
corner (32.51, 45.25 and 25.19 ps against 20) and `rx_delay` at tt and ss (28.57 and 36.75 ps
against 25). The entry names `rx_duty` alone, which is the figure that the device's size is set
for. Its rerun costs 0.057 M evaluations a corner.

**code_outputs_hold.** The SDC's minimum output delay on the IP's code outputs is written as the
negated code budget, which asks each of them to hold until 150 ps after clk_sar. The flow bench
on the patched copy (signoff sim, patched copy of ec52c7c, flow) gives a worst hold slack of
-62.57 ps at the fast corner, -28.55 ps at the typical one and +19.57 ps at the slow one. Every
other figure is as in the clean run (setup -107.15 ps, 116 DRC markers, 2,934 cells). The clean
flow run gives +17.59 ps (doc/flow.md, the flow run at da43d1e). The clean run was not repeated
here.

The flow's repair does not remove the violation. After the clock tree it reports 55 endpoints with
hold violations and inserts 102 hold buffers. After global routing it finds 36 endpoints (the code
outputs, worst -45.9 ps with the 10 ps margin) and repairs none, because those outputs already miss
setup at the slow corner (`flow_setup`, pending). If `flow_setup` is closed, the repair may pad
these outputs, and the fault must then be shown again. The patched flow run took 38 minutes of
wall time on the shared machine, against the 16.0 minutes of doc/cost.md.

## 3. The fault in a circuit that moves a row of the model

The row `relock_cycles` and its neighbours are judged on the bench `model`: tables measured on
transistors at the corner, then the model's loop (doc/model.md).

### 3.1 The model bench judges a broken block

Before this change, the slips tried (section 3.3) stopped the bench with an error, and a bench
error is a crash, not a catch. The tables' line runs stop at a time estimated from band 0's delay
times a fixed ratio for each band (model/tables.py, `line_plan`), so a band slower than its place
in the order gave no crossing. The code-0 run stopped 0.22 ns after the last launch, about 40 ps
after fb at ss in band 3, so a replica more than about 40 ps slower gave none either. The model
runs stopped the bench when the monitor had latched no reference before an unannounced step, or
when an R6 input did not lock.

Now the bench counts these cases in their rows:

- A line run that misses its measured launch is run once more (run `mlineBr`), with band B's
  code-31 delay from the run's first launch as the estimate (`tables.line_retry_d31`); the
  transient's end then lies past twice that delay. If the first launch never reached dl_out, or
  the second run has no crossing, the bench stops with an error as before.
- A code-0 run with a crossing outside its window is run once more (run `mcode0r`) with every
  time of the plan `C0_RETRY_STRETCH` (4) times as long and each measured launch's high time no
  longer held to T_b / 2 (`tables.code0_plan`). If that run also misses, the bench stops.
- An unannounced step whose monitor latched no reference (the loop never locked at f1) counts in
  `relock_unannounced_failures`.
- An R6 input with no lock counts as a phase error of 50 % (`R6_NO_LOCK_PCT`: the phase of an
  unlocked output lies anywhere within half a period). With no R6 input locked,
  `r6_target_margin_pct` is not printed, and its row reads "not measured", which fails.
- The tracking modes at an input with no lock print a note and no figure (none of them is a row).

On the clean tree neither retry runs, and the figures equal those of the run at 8c9fe2f
(doc/model.md):

| figure | tt | ss | ff |
|---|---|---|---|
| relock_cycles | 26.854 | 26.875 | 26.836 |
| relock_unannounced_cycles | 7092.9 | 7278.8 | 6236.0 |
| r1_wrong_lock_cycles | 5022 | 5028 | 3624 |
| r6_phase_error_pct / r6_target_margin_pct | 1.274 / 67.70 | 1.869 / 26.20 | 2.107 / 36.06 |
| failures, wrong locks, R4 and R8 losses | 0 | 0 | 0 |
| device_evals_m (`model_cost` <= 32) | 16.49 | 24.25 | 24.95 |

These are `signoff sim signoff/boodle.toml model --corner C -j 1` at f16e1e3 (tt), c9c73c2 (ss)
and 1ba3958 (ff); the commits between them change only the cases with no lock. The tt run
repeated at e204954 printed every figure the same. No retry ran in any of these runs. Every row of the
model was met at each corner. tests/unit/test_model_windows.py checks the retry windows, the
first launch's delay from a made-up run, a garbled run file, and the counts of no lock (12 tests).

### 3.2 The fault: clk_sar_driver_long

The PMOS that pulls TCTRL's clk_sar high, Np_cs, is typed with l=200n in place of l=20n. clk_sar
is the logic's clock; the table's `clk_sar_ps` (falling ck to clk_sar rising) is 93.97 ps at ss,
against 42.70 ps on the clean tree (64.32 against 31.60 ps at tt, 45.83 against 24.06 ps at ff). At ss the logic's code then comes too late for the loop above
about 1.85 GHz: from 1.855 GHz up, each acquisition ends in BAND_FAIL in band 0.

| row (bound) | with the fault, tt / ss / ff | without it, tt / ss / ff |
|---|---|---|
| `r3_relock_failures` (0 runs) | 0 / **304** / 0 runs | 0 / 0 / 0 |
| `r1_relock_failures` (0 runs) | 0 / **38** / 0 runs | 0 / 0 / 0 |
| `r4_false_errors` (0 inputs) | 0 / **30** / 0 inputs | 0 / 0 / 0 |
| `r6_phase_error` (6 %, judged at ss) | 1.274 / **50** / 2.107 % | 1.274 / 1.869 / 2.107 % |
| `r6_target_margin` (0 %, judged at ss) | 67.70 / not measured (no input locked) / 36.06 % | 67.70 / 26.20 / 36.06 % |
| `r8_drift_losses` (0 losses) | 0 / **2** / 0 | 0 / 0 / 0 |
| `relock_cycles` (30 cycles) | 26.920 / 26.929 / 26.880 | 26.854 / 26.875 / 26.836 |
| device_evals_m | 16.50 / 24.25 / 24.96 | 16.49 / 24.25 / 24.95 |

The runs with the fault are `signoff sim signoff/boodle.toml model --corner C -j 1` on a copy of
1ba3958 with tests/faults/clk_sar_driver_long.patch applied and `make netlists`. At ss the 304
failed announced steps are every run to 1.9 and 2.0 GHz; the R6 sweep (1.95 to 2.0 GHz) locks at
no input; R8's drift loses lock at 1.9 and 2.0 GHz. The bench ended without an error at each corner. At tt and ff every row of the model is met
(relock_cycles 0.07 and 0.04 cycles longer than clean). The entry names `r6_phase_error`, the
row of design review R6, which the slip moves at ss from 1.869 to 50 % (no input of the R6 sweep
locks). That row is judged at ss alone, so the fault's rerun is the model bench at one corner
(24.25 M) in place of three (65.71 M), for the time of CI's faults check; `r3_relock_failures`,
judged at every corner, moves at the same corner (304 runs). Signoff's own `faults` check was not
run when this section was written.

### 3.3 The slips tried before

On patched copies of ec52c7c (before the change of section 3.1):

| slip | run | result |
|---|---|---|
| band switches' gates swapped between b0 and b1 (dcdl_cell: Ns1 on b1, Ns2 on b0) | signoff sim, model, tt | bench error in the tables: "band 1 xl.d13 (rise): no rise crossing of 0.350 V after 1784 ps" |
| band-1 switch Ns1 typed with 2 fins in place of 20 (dcdl_cell) | signoff sim, model, tt and ss | every row met: relock_cycles 26.85 / 26.88, r6_target_margin 16.88 / 17.72 % (67.93 % clean at tt) |
| replica's trim capacitor Ct1 typed 14 fF in place of 1.4 fF | signoff sim, model, ss | bench error: "code 0, band 3: fb: no rise crossing of 0.333 V after 3119 ps" |
| replica's pad resistor Rpad typed 20 kOhm in place of 2 kOhm | signoff sim, model, ss | the same bench error |
| replica's fb pull-up Np_fb typed with 1 fin in place of 4 | signoff sim, model, ss | the same bench error |

With the change, the band switches swapped (signoff sim f16e1e3 with the swap, model, tt) run band
1 again (its first launch's code-31 delay 1357.7 ps) and meet every row at tt: relock_cycles
26.854, no failures, r6_phase_error 3.83 %, r6_target_margin 59.20 %, 18.63 M evaluations. Bands
1 and 2 trade places, and the loop's band search still finds a band at each frequency (band 1 at
1.0 and 2.0 GHz). At ss (signoff sim e204954 with the swap, model, ss) band 1 is run again (first
launch 1872.7 ps) and every row is met as on the clean tree (relock_cycles 26.875, r6_phase_error
1.869 %, r6_target_margin 26.20 %); the retry raises the cost to 30.10 M evaluations against
24.25 M. The slip was not run at ff. The replica slips were not run again.

`relock_cycles` does not move with any table. An acquisition has a fixed length in the logic (two
band steps, five SAR steps and the verify, each of three cycles, after the retune's synchroniser
and flush). A circuit slip that disturbs the acquisition gives a relock failure (the row
`r3_relock_failures`), not a later relock. A failed verify repeats the same acquisition, which
fails again and halts. This was checked with the clean table of the model bench (signoff sim
ec52c7c, model, tt: relock_cycles 26.85, r6_phase_error 1.54 %) in Python, with no signoff run:
`clk_sar_ps` made 40 to 160 ps later gives relock_cycles 26.89 to 26.93 with 160 to 784 of the 880
runs failing, and the replica made 20 ps slower gives r6_phase_error 6.79 % against its 6 % bound.
The fault of section 3.2 makes `clk_sar_ps` 51 ps later at ss, and the model bench gives 304
failures of 880 there, in that range.
