# S2: a low spine pulse of 41.6 % of T in tracking after the relock (ss, 1.0 GHz)

**What failed.** Row `s2_min_pulse` (at least 45 % of T) in the first run of the s2 bench:
min_pulse_pct 41.61 at ss, 1.0 GHz. Everything else of the run held: min_high_pct 101.77,
narrowest high pulse 54.48 %, no runt, gate_shut 1 and gate_reopened 1, relock 26.15 cycles from
retune's fall, no tracking failure after it. The short pulse is a **low** pulse at 70.813 ns, in
the third tracking step after the relock, 6.9 ns after it; the retune's own pulses are whole (the
last four before the shut: high 54.48 to 54.54 %, low 45.44 to 49.29 %; the first after the
reopening: high 54.51 %, low 49.31 %).

**Cause.** The tracking dither on an output whose high phase is 54.5 % of T. In steady tracking
at code 23 (band 1) the widths are, source to spine (same run, 68.0 to 70.6 ns):

| node | high, % of T | what widens or narrows the high phase |
|---|---|---|
| src, ck | 50.0, 50.1 | |
| dl_out | 49.25 | the line, 32 cells in band 1 |
| clk_out (OBUF's output) | 51.6 | OBUF: rising 27.9 ps, falling 51.3 ps (the skewed gate, doc/rx_obuf.md) |
| spine_out | 54.55 | the spine stand-in: rising 35.9 ps, falling 65.5 ps (its pre-drivers copy OBUF's skewed drive) |

So a steady low pulse is 45.45 % of T, 0.45 % above the bar. Each tracking decision moves the code
by one: a step down (23 to 22) takes one LSB, about 38 ps (3.85 % of T), off the line, so that
cycle's rising edge comes early and the low pulse before it is 41.61 %; a step up makes it 49.3 %.
The pulse list against the code, one period earlier (the bench's `#` lines): every low pulse of
49.29 / 49.31 % follows a step up, the 41.61 % one the step down at clk_sar 69.8 ns, every other
one is 45.43 to 45.48 %. In tracking mode 0 the code steps down every other decision, so the same
pulse comes every 6 cycles whether or not a retune happened; the retune run only shows it because
its window runs three tracking steps past the relock. clk_out's own narrowest low pulse is
44.57 % (clk_out_min_pulse_pct), under the bar too.

**Attempts.** 1: the run itself, the pulses set against the code's moves (above). 2: the widths
node by node (above), which split the 4.55 % of widening into the line (-0.75), OBUF (+2.35) and the
spine stand-in (+2.95). 3: a second run with the pin's rise two cycles later, 0.4 T into C3 of step
10 (`--at retune_cycle=33.4`, the bench of 0874d06): step 10 then decides late, the code steps down
just before TCTRL's hold, and the 41.61 % low pulse (34.813 ns) lies between the pin's rise and the
shut, so the miss is not a matter of where the window ends; the gate's shut and reopening are as
whole as in the first run. No fix was tried: the bar is not eased, and each way out changes a block or
the meaning of a row, which is the lead's decision (reported):
- a spine stand-in with balanced repeaters (the stand-in is a bench part): spine_out as clk_out,
  low 48.4 % steady, 44.6 % after a step down: still under 45;
- besides that, OBUF's gate not skewed: near dl_out's 49.25 % high, 50.75 % low steady, about
  46.9 % after a step down; but the skew is there for OBUF's rising delay at ss (24.1 ps against
  the 30 ps budget, 29.0 ps on band 3's edge), which a balanced gate would lose;
- the specification's later work, duty-cycle correction and a fine interpolating stage (an LSB of
  38 ps is 3.85 % of T at 1.0 GHz);
- whether S2's 45 % bar, set for the gate's runts (R2's oe_runt judges high pulses only), bears on
  low pulses in steady tracking: a decision for the design review.

**Runs.** `signoff sim signoff/boodle.toml s2 --corner ss --at fin_ghz=1.0 -j 1 --out build/sim_s2a`,
the bench of 92c8b71 (branch s2), 2026-12-21 17:05, 97.05 M evaluations, 1112 s; the same with
`--at retune_cycle=33.4 --out build/sim_s2b`, the bench of 0874d06, 17:32, 101.29 M, 1120 s.

**Fix trials (not taken).** Two scratch runs of the s2 bench on 8e38930's tree with cells changed
in the worktree only, `signoff sim signoff/boodle.toml s2 --corner ss --at fin_ghz=1.0 -j 1`,
2026-12-21 20:22 to 20:40:

| trial | change | min_pulse_pct | narrowest high | clk_out's narrowest | M evaluations |
|---|---|---|---|---|---|
| 4 | the spine stand-in's three pre-drivers at 8 P fins (were 4), as their 8 N fins | 44.25 (missed) | 51.90 % | 44.59 % | 97.46 |
| 5 | trial 4, and OBUF and the replica's OBUF copy sized as in 956ffb3 (gate 8 P / 20+28 N, clear path 6 fins, a 1-fin tie; failure note obuf_duty_skew, attempt 3) | **45.22** (met by 0.22 % of T) | 50.91 % | 45.52 % | 96.49 |

Both runs relocked in 26.15 cycles from the pin's fall with no tracking failure, the gate shut and
reopened whole, and every high pulse reached 102.9 % of vdd. Trial 4 bears out the estimate above
(44.6 %); trial 5 meets the row by a margin smaller than one ps in 1,000. Trial 5 was not taken:
its OBUF sizing made the model bench's line runs at ff abort (pending `model_ff_step_fragile`), the
balanced spine stand-in moves the replica's match (its spine copy) and the loop's phase error,
which were not rerun, and it was found after this issue's sign-off run. It is the way out to try
first, together with the model's ff step control.


**Third attempt (recorded, not taken; branch cases).** Chosen by analysis in three scratch steps
on 3d694ca's tree (cells changed in copies only), then one candidate through the benches:
1. The spine stand-in alone (a scratch deck of build/cells/spine.spice with its pre-drivers' P
   fins varied, an ideal input with 25 ps edges into 20 fF): with 4 P / 8 N fins it rises 34.4 ps
   and falls 63.7 ps after its input at ss (27.3 / 47.5 ps at tt), 29 ps of extra high time;
   rise and fall are equal at tt with 9 P fins (28.2 / 30.4 ps with 8, 28.7 / 26.8 ps with 10),
   which at ss leaves 36.0 / 37.2 ps. So "balanced" is 9 P fins, not trial 4's 8.
2. The brief's candidate, the spine at 9 P with trial 5's OBUF (956ffb3: gate 8 P / 20 + 28 N,
   clear path 6 fins, the 1-fin gx tie) and its replica copy: `signoff sim signoff/boodle.toml
   model --corner ff -j 1` aborted in its line run mline2 ("Timestep too small", time 2.266 ns,
   node xl.x1.x). Trial 5's gate stays out.
3. A lever that leaves the cells on dl_out as they are (OBUF's gate inputs 4 P / 16 N, so the
   model's line runs see the same load): OBUF's output driver skewed against the gate's slow
   pull-up, and the gate's en device widened to buy back the rise. `signoff sim ... obuf --corner
   ss --at band=1` and `band=3` (2.0 GHz), spine at 9 P, OBUF's extra high time (fall less rise
   delay, band 1) and band 3's rise (budget 30 ps):

| driver P / N, en | extra high time, ps | band 3 rise, ps |
|---|---|---|
| 32 / 32, 16 (as built) | 22.52 | 29.03 |
| 28 / 32, 16 | 19.97 | 29.96 |
| 28 / 36, 16 | 18.79 | 31.07 |
| 24 / 40, 16 | 14.64 | 33.66 |
| 24 / 40, 24 | 16.24 | 31.53 |
| 28 / 32, 24 | 21.50 | not run |
| 26 / 32, 24 | 20.02 | 28.56 |
| 25 / 33, 24 | 18.91 | 29.22 |
| 26 / 34, 24 | 19.41 | 29.11 |
| **24 / 34, 24** | **17.76** | **29.93** |
| 23 / 35, 24 | 17.53 | 30.70 |

   With 28 / 32, 16 (spine 9 P) the s2 bench gave 44.89 % (`signoff sim ... s2 --corner ss`,
   94.6 M): the skew that band 3's budget allows is about 5 ps of the 23. The candidate, the one
   of most narrowing inside the budget: spine pre-drivers 9 P / 8 N; OBUF driver 24 P / 34 N,
   Ngn_en 24; the replica's copies at 1/4 (driver 6 / 8, gate en 6, spine pre-drivers 2 / 2).

The candidate's runs (scratch copy of 3d694ca with those cells, `signoff sim signoff/boodle.toml
BENCH --corner C -j 1`, 2026-12-21 23:27 to 23:49; oe_runt with its two runs at a time made one, which changes no figure):

| bench, corner | result |
|---|---|
| s2, ss | `s2_min_pulse` **45.23 %** (met), min_high 103.0 % of vdd, narrowest high pulse 50.93 %, clk_out's narrowest 45.09 %, relock 26.15 cycles, no tracking failure, gate shut and reopened whole; 98.26 M |
| model, ff | **aborted**: mcode0, "Timestep too small" at 0.743 ns, node xdrv.mid (the four line runs mline0 to mline3 ran) |
| model, ss | every row met: relock 26.88 cycles, r6 phase error 2.42 %, r8 losses 0, 24.22 M |
| model, tt | every row met: relock 26.85 cycles, r6 phase error 1.62 %, 16.47 M |
| obuf, tt / ss / ff (2.0 GHz, band 0) | every row met: delay 18.46 / 27.57 / 12.81 ps, gate_ok 1, clear 33.3 / 45.0 / 25.7 ps, duty 51.47 / 51.84 / 51.26 % (`obuf_duty`, pending as a miss with the cells as built, would be met) |
| replica, tt / ss / ff | met: replica_error_pct 0.54 / 0.77 / 0.41 % (0.158 % at ss as built: the copies round 34 and 9 fins to quarters) |
| oe_runt, ss | met: narrowest pulse 50.76 % of T, lowest peak 103.16 % of vdd, 0 of 120 bad, 41.11 M |

**Why it was not taken.** The model bench at ff aborts, in a run (mcode0, node xdrv.mid) and at
a node that none of the changed cells' devices touch directly, with dl_out's load unchanged: the
fragility of pending `model_ff_step_fragile` is not about the cells on dl_out, and no sizing of
OBUF or the spine stand-in can be shown safe until the model's ff step control is fixed (the later
issue that restores OBUF's balanced gate). The same bench on 3d694ca's cells ran at ff on this machine the same hour (scratch, relock 26.84 cycles, every row met), so the abort comes with the change. Split (scratch, the same hour): the spine stand-in's change alone (with its replica copy) aborts `model --corner ff` in mline1 (1.05 ns, node xdrv.mid), OBUF's alone (with its copies) in mline0 (0.688 ns, node xdrv.mid): either half is enough. The cells stay as they were; the row stays
pending at 41.61 % with three recorded attempts, the candidate's 45.23 % the best seen.

**Fourth attempt (taken).** After the model's line runs at ff took a 1 ps step (failure note
model_tables_step, "At ff"), OBUF's duty-balanced gate back (ec52c7c: gate 8 P / 20 + 28 N, the
clear path at 6 fins, the 1-fin gx tie; its replica copy at 1/4) and the spine stand-in balanced as
the third attempt measured: pre-drivers 9 P / 8 N fins, the replica's copies 2 / 2 (8c9fe2f).
`signoff sim signoff/boodle.toml s2 --corner ss --at fin_ghz=1.0 -j 1` at 8c9fe2f (2026-12-22
04:12-04:29): `s2_min_pulse` **45.52 %** (met; a low pulse), min_high 103.03 % of vdd, narrowest
high pulse 50.59 %, clk_out's narrowest 45.51 % (its peak 100.52 %), 11 pulses (4 before the
flush, 7 after the relock), no runt, gate shut and reopened, shut margin 1026.2 ps, relock 26.15
cycles from retune's fall with no tracking failure, lock 26.31 cycles; 97.39 M evaluations, 1026 s.
The margin is 0.52 % of T (5.2 ps at 1.0 GHz): a step of the code down still takes 3.85 % of T
off a low pulse, so the row holds only while the high phase stays within about 0.5 % of 50 %; the
specification's duty-cycle correction and finer step (the third way out above) are what would
widen it.
