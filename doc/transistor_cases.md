# BOODLE datasheet: the long transistor cases (design review R1 and R8)

Two whole-loop transistor runs that the design review asks for and that do not fit CI: the
unannounced frequency step of R1 ("one such case on the ss transistor deck") and the supply ramp
of R8 ("transistors: lock at 1.39 GHz ss, ramp vdd 0.665 → 0.735 V over 2 µs, `oe` stays high").
The model and cocotb cases of both findings are in the main run (doc/design_review.rst).

## How they run

| bench | make target | command | corner | what it prints |
|---|---|---|---|---|
| `r1_tran` (benches/r1_tran.py) | `make r1-tran` | `signoff sim signoff/boodle-long.toml r1_tran --corner ss -j 1 --out build/sim_r1_tran` | ss | lock cycles, loop delay before the step, time to the restart, how long `lock` stayed high on the wrong period, relock cycles and periods, wrong locks |
| `r8_tran` (benches/r8_tran.py) | `make r8-tran` | `signoff sim signoff/boodle-long.toml r8_tran --corner ss -j 1 --out build/sim_r8_tran` | ss | the code's path each 100 ns, code before and after, losses of lock, `oe` falls and low time, `range_err`, restarts, skew before and after |

Every `[[bench]]` of signoff/boodle.toml runs in `signoff run` (signoff has no key that leaves a
bench out), so the two benches stand in a second configuration, signoff/boodle-long.toml, which
includes the main one and adds only them. `make test` never runs them; `signoff run
signoff/boodle-long.toml` would run the whole sign-off and both cases.

Both decks are the loop bench's (benches/loopdeck.py): every block transistors, the logic
co-simulated by d_cosim, the loop bench's step settings at ss (trtol 2, chgtol 1e-16, a 30 ps
largest step, start-up breakpoints). Each bench builds its own stimulus as a subclass of
`loopdeck.Stimulus` and hands it to `loopdeck.simulate` (its `stim` argument); loopdeck takes two
more things from it: `pclk_free` (pclk running at that period, APB idle) and `vip` (the IP's
supply as a PWL source). `r1_tran` also hands over the logic compiled with another `PCLK_KHZ`
(`vvp`).

The benches' printed figures are as follows. `r1_tran` prints `lock_cycles` (the first lock),
`lock_periods_before` (the loop delay in 1.0 GHz periods over the last 10 steps before the step),
`step_ns`, `restart_after_step_ns` (the step to the logic's `retune` rising),
`lock_high_after_step_ns`, `periods_before_restart` (the loop delay in 2.0 GHz periods while lock
stayed high), `lock_losses_before_restart`, `restart_by_monitor` (1 when the first restart after the
step comes at a judged window's end, not from a loss of lock), `relock_cycles` (the restart's
`retune` rise to lock's next rise, in 2.0 GHz cycles), `relock_periods`, `wrong_locks` (lock rises
after the step whose loop delay lies outside 0.5 to 1.5 periods), `relocks`, the decisions around
the step and the relock, and `device_evals_m`. `r8_tran` prints `lock_cycles`, `lock_code`,
`ramp_start_ns`, `ramp_end_ns`, the code's path each 100 ns (vdd, lowest and highest code),
`code_before` and `code_after` (mean code over the 10 steps before the ramp and over the last 10),
`code_min`, `code_max`, `lock_losses`, `oe_falls`, `oe_low_ns`, `range_err_rises`, `restarts`
(TCTRL's restart high at a clk_sar edge after lock), `skew_before_ps` and `skew_after_ps` (the spine
output's mean skew to the ideal source over 30 cycles before the ramp and at the end), and
`device_evals_m`. In `r8_tran` the source, the logic's levels and the spine stand-in stay on the
corner's vdd, because the ramp is the IP's own supply.

## R1: an unannounced step, 1.0 → 2.0 GHz at ss

**Stimulus.** The loop bench's release and acquisition at 1.0 GHz; the source then runs on, and
from the first rising edge 5 ns after the end of the monitor's second window (806.25 ns) its
period is 500 ps. No retune by pin or register: pclk runs, APB stays idle, so only the frequency
monitor can see the step. 2.0 GHz, not 1.9, because it is the case the finding names: a loop delay
of about 1000 ps is exactly two periods, the decisions keep alternating and `lock` stays high.

**pclk at 640 MHz, not 100 MHz.** The monitor judges windows of 256 pclk cycles (2.56 µs at the
specified 100 MHz), and the case needs three of them: the first after reset is never judged, the
second is the reference taken after lock, the third holds the step. At 100 MHz that is 7.7 µs of
transistor loop, some 18 G device evaluations. The bench compiles the logic with `PCLK_KHZ =
640000` (iverilog `-P`, into the run folder) and drives pclk at 640 MHz: a window is 400 ns and
1.0 GHz reads 133.3 counts. The ±2 counts of quantisation and synchronisation are 1.5 % of that,
inside the 3 % rule (4.0 counts); the window's limits follow from `PCLK_KHZ` (TOO_SLOW under 132,
TOO_FAST over 268, so 1.0 GHz at 133 or 134 and 2.0 GHz at 266 or 267 are inside; in the
simulation a periodic input reads the floor or the ceiling of its count). Nothing else in the
logic depends on pclk's rate: the activity monitor's 16 cycles become 25 ns, well above
`clk_sar`'s 3 ns period. The case therefore shows the monitor's logic and the loop's restart and
relock on transistors; the time to the restart scales with the window (at 100 MHz it is up to two
windows, 5.1 µs, as the model and cocotb cases show).

**Checked first with behavioural blocks** (a scratch run of the same deck with every block
behavioural, not a figure of the design): lock at 26.2 cycles, the monitor's restart 398.4 ns
after the step at the third window's end, the loop at 2.015 periods with `lock` high until then,
relock 30.0 cycles after the restart's `retune` rise at 0.998 periods, no wrong lock.

**Cost (count).** 1.25 µs of loop: about 0.8 µs tracking at 1.0 GHz and 0.45 µs at 2.0 GHz; at
the loop's 2.2 to 2.6 M evaluations a simulated ns in tracking, about 2.7 to 3.3 G evaluations.
A 40 ns cut of the run's own deck (start, acquisition, four tracking steps; scratch) took 58.0 M
evaluations (1.45 M a simulated ns) in 348 s: 6.0 µs an evaluation on this machine while eight
ngspice shared its eight cores. That is the stock build's rate (6.1 µs on the loop bench at ss
2.0 GHz), five times the 1.1 µs of the faster development build that the plan took: at that rate
the run takes about 4.5 to 5.5 hours, not the hour planned.

**Result.** None: the run (below) ended with the session of the work that started it, some
2 h 20 min into its 4.5 to 5.5 hours, with no output past its operating point. The row stays
pending (`R1`). Expected from the design and the behavioural check: lock near 26 cycles; the
monitor's restart at the end of the third window, about 395 ns after the step, `lock` high on two
periods until then; a relock about 30 cycles after the restart's `retune` at one period. The bench
fails when there is no restart, no relock, or fewer than 15 launches after it, and prints
`wrong_locks`.

## R8: a supply ramp at 1.39 GHz, ss

**Stimulus.** The loop bench's release and acquisition at 1.39 GHz, no phase step; 12 tracking
steps after the lock step the IP's supply (Vip) rises linearly from 0.665 V to 0.735 V over 2 µs
(46.2 to 2046.2 ns) and holds for 10 more steps. The source, the logic's output levels
(d_cosim's bridges, fixed at the corner's 0.665 V) and the spine stand-in stay on the corner's
supply: the ramp is the IP's own. pclk and APB stay still, as in the loop bench.

**Checked first with behavioural blocks** (scratch, not a figure of the design; the behavioural
line does not follow the supply): lock at 26.3 cycles, code 14 to 15 throughout, no loss of lock,
`oe` high from lock to the end; the measurement runs through.

**Cost (count).** 2.07 µs of loop tracking at 1.39 GHz: about 4.5 to 5.4 G evaluations. At the
6.0 µs an evaluation measured above, about 7.5 to 9 hours; at the planned 1.1 µs it would have
been 83 to 99 minutes. The review names 2 µs and nothing was shortened.

**Result.** None: the run (below) was stopped at 01:09 UTC after 2 h 10 min of one core, to free
the machine for the clean-clone CI, and gave no figure. The row stays pending (`R8`). The code is expected to rise as the line speeds up with the supply;
the bench prints the path and fails only when it cannot measure (no lock, no ramp's end), so
`lock_losses`, `oe_falls`, `oe_low_ns` and `range_err_rises` are what must read 0.

## Runs

| case | commit | command | started (UTC) | log and waveforms |
|---|---|---|---|---|
| R1 | 3d694ca | `make r1-tran` (`signoff sim signoff/boodle-long.toml r1_tran --corner ss -j 1 --out build/sim_r1_tran`) | 22:50 | ended with its session after about 2 h 20 min, no figure |
| R8, first | 3d694ca | `make r8-tran` (`signoff sim signoff/boodle-long.toml r8_tran --corner ss -j 1 --out build/sim_r8_tran`) | 22:57 | stopped (SIGTERM) at 01:08 after 130 minutes, no figure |
| R8, second | bd8f669 (the bench and the cells as at 3d694ca) | `make r8-tran`, the same | 01:11 | stopped (SIGTERM) at 01:12, no figure |

Each ran one ngspice thread in the cases worktree. Both R8 runs were stopped from the integration
of this work, to leave the machine's cores to the clean-clone CI, since the case needs 7.5 to 9
hours of one core at the rate measured here and could not end within the session. The behavioural checks above were scratch
runs of the same benches with every block behavioural (signoff sim of a scratch configuration, not
committed).
