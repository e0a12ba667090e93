# startup bench: the transient aborts at ff with trtol 2

**What failed.** Cutting the startup bench's cost (design review R13) with the loop bench's step
control (chgtol=1e-16, `set xtrtol=2`, a 30 ps largest step, breakpoints every 5 ps over the first
300 ps): tt and ss ran through, but at ff the transient stopped 0.78 ns after rstn's release
("doAnalyses: TRAN: Timestep too small; time = 3.77553e-09, timestep = 3.75e-23: cause
unrecorded"; `signoff sim signoff/boodle.toml startup --corner ff`, branch cost-small before
df1b7f4, 2026-12-21 13:28). Scratch reruns of that deck (build/scratch/ff_x1, ff_x2, ff_x4):

| change to the deck | result |
|---|---|
| xmu=0.45 (as the loop bench) | aborted at 3.776 ns |
| largest step 10 ps | aborted at 3.775 ns |
| `set xtrtol=1.5` | ran through, 8278 iterations: the same count as trtol 1 (the value is taken as 1) |
| `set xtrtol=1` | ran through, 8278 iterations (9.5 M evaluations) |

**Cause.** Not traced. The abort comes 18 ps after a rising ck edge in the release flush, inside
TCTRL's response, with steps that the looser test allows; the loop bench records the same
symptom at ff with looser tests (doc/failures/loop_cost_trtol.md, loop_ff_newton.md).

**Fix.** trtol by process (benches/startup.py, XTRTOL): 2 at tt and ss, 1 at ff (XSPICE's own
value in a deck with A devices). ff costs 9.5 M evaluations against 6.1 (ss) and 6.9 M (tt), and
19 M before the cut; startup_wrong = 0 of 4 at every corner (doc/cost.md, "startup").
