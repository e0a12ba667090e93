# The loop at ff aborts again when the truncation-error test is loosened past 4e-3

**What failed.** Cutting the loop bench's cost (design review R13, row `r13_loop_cost`) by
loosening the truncation-error test that chgtol=1e-16 had made act (failure note loop_ff_newton):
at ff, 1.0 GHz, the deck aborted with "Timestep too small ... cause unrecorded", as with ngspice's
default chgtol, whenever the test's tolerance went past about 4e-3 of a node's charge:

| scratch run (ff, 1.0 GHz, deck cut at 22 ns) | trtol (xtrtol) | reltol | xmu | largest step | result |
|---|---|---|---|---|---|
| p1 | 7 | 1e-3 | 0.45 | 3 ps | aborted at 4.85 ns |
| p2 | 7 | 1e-3 | 0.45 | 8 ps | aborted at 4.85 ns |
| p9 | 2 | 3e-3 | 0.45 | 30 ps | aborted at 5.39 ns |
| p10 | 3 | 2e-3 | 0.30 | 30 ps | aborted at 8.07 ns |
| p5, p8 | 4 / 2 | 1e-3 / 2e-3 | 0.45 | 10 / 30 ps | ran through 22 ns |

**Cause.** The test's tolerance on a device charge is trtol x reltol x max(|q|, chgtol) (ngspice's
CKTterr), and the step it allows grows as its square root under the trapezoidal rule. XSPICE forces
trtol to 1 in any deck with A devices (the co-simulated logic's bridges), so the loop ran at
1 x 1e-3: the tightest test ngspice offers, at twice the device evaluations of the default. With
trtol x reltol at 6e-3 or more the steps across the fast ff edges grow back to what the inert test
gave, and the Newton iterate of the replica receiver's node again lands where BSIM-CMG returns NaN
(the mechanism of loop_ff_newton). Damping the trapezoidal rule more (xmu 0.3) only moved the abort
later.

**First fix.** Restore trtol through `set xtrtol`: 4 at ff (trtol x reltol = 4e-3), which ran the
full ff 1.0 GHz loop through (scratch f1: 154.7 k Newton iterations, 167.4 M device evaluations,
against 285.8 M at trtol 1 in sign-off run c137e6d; lock 26.18 cycles, 1.003 periods, 0.30 % phase
error, 237.3 uW, no tracking failure), and 7 (ngspice's own default) at tt and ss, where even the
inert test of the default chgtol had run through. The largest step became 30 ps: with the test
acting it only caps the quiet stretches (3 ps to 10 ps cut 10 %, 10 to 30 ps another 5 %, scratch
p0, p3, p4, p7). trtol 3 at ff cost 13 % more than 4 (scratch f2: 174.9 k iterations, the same
lock, 0.33 % phase error).

**Then tt aborted at its start.** With trtol 7 and then 4, `signoff sim ... loop --corner tt`
aborted 133 ps and 78 ps into the transient at both frequencies, after 23 accepted points, the last
one 1317 Newton iterations long (build/signoff/sim_loop_tt_fin_ghz1.0, 2026-12-21 08:28 and 08:32).
The tt operating point ends in source stepping (gmin stepping fails on a band capacitor's internal
node); what in the first 100 ps needs the short steps was not traced. Scratch runs of the first 0.6 ns at tt,
1.0 GHz: trtol 3 aborted at 69 ps, trtol 2 ran (551 iterations), reltol 2e-3 with trtol 2 ran (402),
and trtol 4 ran (887) with a source on its own node whose PWL corners, every 5 ps over the first
300 ps, are breakpoints at which ngspice restarts with a short step of order 1. The bench carries
that source (benches/loop.py, START).

**Then the ss phase error moved.** With trtol 4 (and no start-up breakpoints yet) the ss loop at
2.0 GHz locked as before (26.409 cycles against 26.41, 0.985 periods, 130.2 uW, no tracking failure)
at 79.1 M evaluations against 124.9 M, but its static phase error read 1.91 % against 2.26 % in
sign-off run c137e6d (trtol 1) and 2.30 % with chgtol 1e-17: 0.35 % of T, more than the 0.3 % the
cost work may move it (`signoff sim signoff/boodle.toml loop --corner ss --at fin_ghz=2.0`,
the working tree of branch `cost` between 89bd4bb and f301518: trtol 4 at every corner, no start-up breakpoints; 2026-12-21 08:32). The looser test's edge errors
appear not to average out in this mean. And tt at 1.0 GHz with trtol 4 and the start-up breakpoints
(`signoff sim ... loop --corner tt --at fin_ghz=1.0`, 2026-12-21 08:40, 139.7 M evaluations)
locked at band 2, code 21 instead of code 20, with lock_cycles 26.19 and 0.995 periods, but in
tracking code 21 sat within 0.6 to 3 ps of the decision edge and SMP judged it against the margin's
sign in six decisions: `track_failures` 4, which fails the row `loop_tracks` (0 in sign-off run
c137e6d). A looser test moves the line's delay by a few ps at 1 GHz, and a code that lies that close
to the period flips. The loop bench runs trtol 2 at every corner (benches/loop.py, XTRTOL).

**Fix.** trtol 2 at every corner, the 30 ps largest step and the start-up breakpoints
(benches/loop.py, XTRTOL, TMAX_PS, START): tt 1.0 GHz 194.9 M, ss 2.0 GHz 101.6 M, ff 1.0 GHz
226.4 M, lock, loop delay, power and tracking as in c137e6d, ss's phase error 2.15 % against 2.26 %
(doc/logic_loop.md, "The loop's simulation settings"; doc/cost.md).

**What is left.** The row r13_loop_cost (125 M) holds at ss 2.0 GHz only; a fifth of the cost came
out, not the half the row needs. Held figures and the ff abort bound the test from both sides.

**Runs.** Scratch decks (loopdeck.build_deck, every block transistors, the ff header as signoff
writes it, the cells netlisted from branch `cost`), one thread each, 2026-12-21, in
build/scratch/p0-p10 (22 ns) and f1, f2 (the full 85 cycles); p0 is the bench as it was (trtol 1,
3 ps): 46.3 k iterations in 22 ns, against 26.2 k for p5 and 24.0 k for p8.

**Later (the lead's scratch runs at the merge of issue 6).** Two more settings at tt 1.0 GHz, the
bench's deck of branch cost f8ae80a with options added (`signoff sim ... loop --corner tt --at
fin_ghz=1.0`, one run each, 2026-12-21): Newton's tolerances loosened (vntol 1e-5, abstol 1e-10)
gave 189.4 M against 194.9 M, lock 26.19 cycles, 0.980 periods, 2.11 % phase error, no tracking
failure: 3 % less, not enough; with reltol 2e-3 added (the truncation-error test loosened with
it), 133.8 M, but three tracking failures, as trtol 4 gave. Neither was kept.

## chgtol, and why 125 M at 1.0 GHz is out of reach (the lead's runs, 2026-12-21 afternoon)

**The count's anatomy.** `rusage all` of the ss 2.0 GHz loop at trtol 2, chgtol 1e-16 (signoff sim
51245c2, `loop`, ss, 2.0 GHz, 12:34; 100.94 M): 18,607 accepted and 6,647 rejected time points,
90,640 transient iterations (3.6 a time point), 1,090 devices. ITL4 at 6 and at 40 gave the same
iterations to the last digit (scratch decks cut at 15 ns, /work/scratch/itl4, itl4_6): no time
point fails Newton; the rejections are the truncation-error test's. xmu 0.5 and 0.3 moved the
count by under 1.5 %; Gear of order 2 cost 35 % more (scratch gear: 31,809 iterations in the first
15 ns against 23,644). Accepted steps are 1 to 4 ps at every phase of the cycle once the loop
tracks: in tracking the line carries every input edge, rising and falling, so an edge is always in
flight. A scratch run of the tt 1.0 GHz deck to 12 ns (acquisition, one launch in three cycles)
shows 30 ps steps in the stretches between launches and 1.2 k iterations a ns; tracking costs
2.2 k (tt 1.0 GHz) to 2.4 k (ss 2.0 GHz) iterations a ns, 2.4 to 2.6 M evaluations a ns.

**Attempts on the charge floor** (chgtol: the truncation-error test's floor under a device's
charge; 1e-16 lies below every node's 0.1-3 fC, the default 1e-14 above them all):

| chgtol | point | result | run |
|---|---|---|---|
| 1e-15 | ss 2.0 GHz (to 15 ns) | aborted at about 1 ns, "Timestep too small" | scratch c15; with trtol 3: scratch c15t3, aborted |
| 5e-16 | ss 2.0 GHz | 64.8 M; lock 26.422 cycles, 0.992 periods, phase error 1.23 % (2.15 % at 1e-16, 2.26 % at trtol 1): moved 0.92 % of T | signoff sim, branch loop-c5 (51245c2 with chgtol 5e-16), 13:12 |
| 5e-16 | tt 1.0 / ff 1.0 GHz | aborted at 26.5 ns / 8.3 ns, "Timestep too small" | the same branch, 13:12 |
| 3e-16 | ss 2.0 GHz | 72.9 M; lock 26.413 cycles, 0.987 periods, phase error 1.73 %: moved 0.42 % of T (0.53 % from trtol 1), over the 0.3 % bound | signoff sim, branch loop-c3 (51245c2 with chgtol 3e-16), 13:50 |
| 3e-16 | tt 1.0 GHz | 149.2 M (196.1 at 1e-16); lock 26.195 (26.192), 0.979 (0.980) periods, phase error 2.16 (2.10) %, 153.7 (153.5) uW, 0 tracking failures; the same decisions, code 21's margin -0.2 to -0.9 ps where it was -1.2 to -1.7 ps | loop-c3, 13:50; before: signoff sim 51245c2, tt 1.0 GHz, 12:57 |
| 3e-16 | tt 2.0 GHz | 95.5 M (133.0); lock 26.390 (26.385), 1.008 (1.008) periods, 0.641 (0.64) %, 191.0 (190.6) uW, 0 failures | loop-c3, 14:10 |
| 3e-16 | ff 1.0 GHz | 174.5 M (229.5); lock 26.184 (26.185), 1.004 (1.004) periods, 0.39 (0.44) %, 237.4 (237.1) uW, 0 failures | loop-c3, 13:12 |
| 3e-16 | ff 2.0 GHz | 125.6 M (176.6); lock 26.369 (26.37 at trtol 1), 0.987 (0.987) periods, 1.33 (1.24) %, 255.6 (255.0) uW, 0 failures | loop-c3, 14:10 |
| 3e-16 with reltol 2e-3 or trtol 3 | ss 2.0 GHz (to 15 ns) | aborted | scratch c3r2, c3t3 |

Taken: 3e-16 at tt and ff, where every judged figure held; ss keeps 1e-16 (benches/loop.py,
CHGTOL). The six runs: tt 149.2 / 95.5 M, ss 148.7 / 100.9 M, ff 174.5 / 125.6 M (1.0 / 2.0 GHz),
794 M where they were 980 M.

**Why 125 M at 1.0 GHz is out of reach with this deck.** The window is 85 input cycles: 28 of
acquisition (lock at 26.2 to 26.4 and the verify), one step for OBUF's retimed gate, the phase
error's ten tracking steps, the 10 % phase step and eight decisions after it for
`model_error_pct`. The phase error's window could share at most about four steps with the eight
after the phase step (the loop re-settles in about four), leaving about 79 cycles. The count
scales with the simulated time at a rate set by the step control: at the settings that hold the
figures, tt 1.0 GHz costs 149.2 M and ff 1.0 GHz 174.5 M for 85 cycles, so 79 cycles would cost
about 139 M and 162 M, over 125 M either way. Every looser test that would
take it under 125 M (trtol 4: 0.72 of the cost, chgtol 5e-16: 0.63, reltol 2e-3: 0.69) moved a
judged figure or aborted. So `r13_loop_cost` stays unmet at 1.0 GHz (and at ff 2.0 GHz by 0.6 M);
what would meet it is a deck with fewer devices in tracking (no such cut keeps every block on
transistors) or a simulator with a cheaper step control, both outside this work.
