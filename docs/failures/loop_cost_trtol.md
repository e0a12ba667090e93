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
(docs/logic_loop.md, "The loop's simulation settings"; docs/cost.md).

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
