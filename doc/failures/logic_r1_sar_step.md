# cocotb R1: a 2.0 → 1.0 GHz step during the SAR locks at half a period

**Failure.** Cocotb bench `logic`, case `unannounced/r1_sar_2p0_to_1p0` (tt and ff; it passes at ss,
signoff sim de63c3d and 68bfb94, where the model's decisions on the ss table lock it at 0.52
periods, just inside the case's 0.5): the input steps from 2.0 to 1.0 GHz with no retune at the C1
of step 5 of the first acquisition after the release. `lock` rises 11.0 ns after the step with the
loop at 0.492 periods (tt; 0.464 at ff, signoff sim 51245c2, `logic`, ff, 1 failure). Loss of lock
(eight equal code updates) drops it 21 ns later, TCTRL's restart follows at 33.5 ns and the loop
locks at one period at 62 ns (signoff sim 51245c2, `logic`, tt: 153 cases, 1 failure; logic_tb 0
failures of 221,977 checks; the times after the step from a development run of the same case on that
run's table with a debug print, not committed).

**Cause.** The eight decisions of the acquisition are the same as at a constant frequency. On the tt
table the step case decides: band 1 at 24 late, band 0 at 24 early (band 1), SAR 16 late and 8 early
(at 2.0 GHz), 12 early (launched in step 5's C1, still at 2.0 GHz), 14 and 15 early (at 1.0 GHz), R
= 15, verify at F = 14 early (1.0 GHz). Every constant frequency from 1.826 to 1.922 GHz gives the
same eight decisions (band 1, F = 14) and locks there at 0.90 to 0.95 periods (the model's `early`
on the table of that run, 1 MHz steps, a script not committed). On the ff table the SAR ends at R =
19 (20 judged late at 2.0 GHz in step 5, 18 and 19 early at 1.0 GHz), F = 18 at 0.464 periods, and
1.973 GHz up to the scan's end at 2.000 GHz give the same decisions. So no rule on the decisions can
reject this lock without rejecting those frequencies. The codes decided after the step all lie below
R + 1 (16 at tt, 20 at ff), the lowest code judged late before it; only a decision at R + 1 after
the step (a second verify edge) would read early and show the step. Time is the other witness, and
the logic has none fine enough: the step comes 6.25 ns after the release flush's `clk_sar` edge and
`lock` rises 11.0 ns after it, while the `pclk` domain (100 MHz) starts its first window at
`presetn`'s rise, about 7 ns before the step, and holds no count at 2.0 GHz at all; the 3 %
monitor's reference comes only after lock.

**How often.** The model's decisions on the three tables (the 110 ordered pairs of the 1.0 to 2.0
GHz grid, the step after launch 1 to 7, 770 cases a corner; a script, not committed) give a first
lock under half a period in 10 cases at tt, 3 at ss and 4 at ff, all steps from 1.8, 1.9 or 2.0 GHz
to 1.0 GHz: at ss the case passes only because its step comes after launch 5 (after launch 6 or 7
the first lock is at 0.48 or 0.46 periods there too). Under half a period every tracking decision
reads early, so loss of lock (eight equal updates) ends such a lock as it does in the case (run for
the case only).

**Attempt 1** (before this note; signoff/pending `boodle:spec:logic`): the 3 % monitor takes its
reference at lock from the last clean window. No window at the old frequency exists here; the case
still misses (signoff sim de63c3d, `logic`, tt and ff).

**Attempt 2** (commit 0f27243, reverted in 344b2b5): a first verify that follows SAR bits 2, 1 and 0
all kept (early) restarts acquisition instead of locking; the second acquisition locks as before.
Run: `signoff sim signoff/boodle.toml logic --corner tt -j 1` and `logic_tb`, at 0f27243. The R1
case passes, and 19 of 153 cases miss: every frequency whose R ends in 111 now takes two
acquisitions (release locks at 49.5 to 50.4 cycles: lock 1.3, 1.9, 1.853 GHz; registers, modes,
retune, R5 relock 52.5 cycles; R3 50.48 cycles worst, 20 of its 110 pairs; S4 187 late locks of
1000; 7 range cases from 0.885 to 0.915 GHz with neither lock nor `range_err` by cycle 30). R3's
model agreement 23.68 cycles. logic_tb: 9 failures of 222,098 checks (lock at the 16th `clk_sar`
instead of the 8th at 1.25, 1.70, 1.75, 2.00 GHz, and 5 more in the FREQ, 0.9 GHz, pin and
retune_pin parts). On the ff table (development run, cocotb only, on the table of signoff sim
51245c2 at ff) the case still misses with attempt 2: bit 2 was late there. Not taken.

**Attempt 3** (commit 2313ed5, reverted in a665d4f): a coarse frequency check in the `pclk` domain:
`clk_sar` edges in windows of 4 `pclk` cycles (13.3 at 1.0 GHz, 26.7 at 2.0 GHz), each judged one
cycle after its end when every cycle saw an edge and no restart source, NO_CLOCK or TCTRL restart (a
new toggle from the `clk_sar` domain) touched it; a window more than 25 % from the last judged one
requests a restart. Armed from the first full window after reset, locked or not. Run: as attempt 2,
at 2313ed5. The R1 case misses as before (lock at 0.492 periods 11.0 ns after the step): the check
does not catch the step at all, neither before nor after lock, because no judged window at 2.0 GHz
exists (the first window after reset ends 23 to 33 ns after the step and is not judged; the next
ones are all at 1.0 GHz). In the other R1 cases with a step over 25 % loss of lock restarts 12.5 to
23.3 ns after the step, before any 4-cycle window ends; every R1 case's restart and lock times were
the same as without the check (development run, debug print). 152 other cases pass, every bench
figure as without the check. logic_tb: 2 failures of 224,317 checks, in the return from 7 GHz to 1.5
GHz after TOO_FAST ("relock at the 8th clk_sar after it (2373)", "STATUS 0002: lock, track, no
error"): the coarse check restarts acquisition on that step while TOO_FAST still masks `lock`;
`lock` rises only when the 256-cycle window clears TOO_FAST, 2,373 `clk_sar` edges after that
restart, and the window's own "count back inside" restart then takes the locked loop back to
acquisition. Not taken.

**Trial 4, outside the specification** (commit 8915a1c, reverted in f451be0): when SAR bit 0 was
kept (R itself judged early), the single verify edge runs at R + 1 and expects late; its late
decision is the first tracking move (code R, as now). Same eight steps, same code after lock, but
the verify no longer runs at the final code (specification, `loop.lock_cycles`: "a single-edge
verify step at the final code"), and R + 1 carries no noise margin where F has one LSB (second
review, case 4). Run: as attempt 2, at 8915a1c. The R1 case passes; S4 misses: 7 late locks (worst
50.43 cycles) and 1 false range error of 1,000 acquisitions with 1 ps of decision noise; the 152
other cases pass; the loop delay at the verify's code reads 1.04 periods at most (the code R + 1).
logic_tb: 6 failures, 5 of them its forced-late verify (now a pass) and one a loss of lock a
decision later (the verify's move now counts down). On the ff table (development run as for attempt
2) the case passes too. Not taken.

**Not run, analysis only.** Sampling `pclk` in the `clk_sar` domain (two flops) as a ruler: at the
verify edge the samples at `clk_sar` edges up to the sixth step's are known. Over `pclk` phases in 1
ps steps, the samples of this case differ from every constant `clk_sar` period of 1.5 to 3.0 ns at
any phase for 15 % of phases (40 % with a single, unsafe flop), with a 50 % duty and no
metastability assumed: an ideal detector of that kind would still let 85 % of phases lock at half a
period.

**Best figure.** Trial 4's: 152 of 153 cases pass at tt, the R1 case among them; S4 misses (7 late
locks, 1 false range error), and the verify is moved off the final code. Within the specification,
attempt 2's: the case passes, at 18 other cases and S4's 187 late locks. The product keeps the
verify of 51245c2: at 68bfb94 (which adds the retry of logic_band_fail_step.md) 1 of 155 cases
missed at tt (lock at 0.492 periods) and ff (0.464), 0 at ss.

**What a fix needs** (for the lead; none is the logic's alone; trial 4 above is a fourth, a change
of the specification's verify that S4's noise row does not allow as built). (1) A second verify edge
at R + 1 (expect late): 3 more input cycles on every acquisition, added by hand, not run (signoff
sim 51245c2's release 26.40 → 29.40 worst, S4 26.50 → 29.50, R3 26.48 → 29.48; the model bench's
relock at tt 26.85 → 29.85 cycles), but the relock after a one-shot (loss of lock, the monitor,
CTRL.RESTART, R5) 28.50 → 31.50, over 30; and the specification says lock rises after a single-edge
verify. (2) A time base finer than a `clk_sar` period in the logic (a ring oscillator or a faster
reference clock): an architecture change. (3) A review decision on R1's "a step during the SAR locks
0.6 T off": here loss of lock ends the wrong lock 21 ns after it rose and the loop relocks at one
period 62 ns after the step. The case stays in as a listed miss.
