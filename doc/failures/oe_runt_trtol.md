# oe_runt: a bisection run aborted at ss once the truncation-error test acted

**What failed.** To cut the cost of `oe_runt` (design review R2's sweep; design review R13), its
decks took chgtol=1e-16, so that ngspice's truncation-error test acts on this kit's femtocoulomb
node charges (failure note loop_ff_newton), and a largest step of 20 ps in place of T/500
throughout. `signoff sim signoff/boodle.toml oe_runt --corner ss` (branch `cost` at f8ae80a,
2026-12-21 09:09) failed in its first bisection run: "bisect_500_open: ngspice exited 1: doAnalyses:
TRAN: Timestep too small; time = 1.85802e-09 ... trouble with node xlc1b.pm" (the pass-path node
of the first of the two line cells that drive `in`). The same deck closing ran through in 2280
Newton iterations.

**First reading (not borne out).** These decks hold no XSPICE device, so trtol is ngspice's default, 7: with chgtol at
1e-16 that lets the steps grow across the line cell's fast edge as far as the loop's decks did at
trtol 7 (failure note loop_cost_trtol), where the Newton iterate reached a bias at which BSIM-CMG
returns NaN; trtol 2 did not hold either (below).

**Then trtol 2.** With trtol=2 added (the loop bench's value) the same run aborted at the same
node, 1.880 ns in (`signoff sim ... oe_runt --corner ss`, 2026-12-21 09:23). Neither tolerance held, and the cause of the
abort at that node was not traced further in this work; with the test inert the bench's T/500
steps (1 ps at 0.5 ns, 2 ps at 1 ns) run through, as the line benches' 1 ps and 2 ps do
(linelib.TMAX, TMAX_LINE_ONLY).

**Fix.** None in this work: the bench keeps its T/500 steps and its two ngspice at a time
(benches/oe_runt.py as before). Its cost stays as it was (doc/cost.md, oe_runt); a cheaper sweep
would need the cells' own edge rates or fewer cases, which design review R2's rows do not allow
without a reason.

**Later fix** (branch cost-oe, 9b84caa): each case in a deck of its own with the race at cycle 2,
the acting test at trtol 2 with a 10 ps largest step, and the cases cut to what R2's rows need (11
in 4 ps steps around the falling edge, 3 at the rising edge, the bisection's 16 halvings as cases):
40.75 M at ss against 225.55 M, figures held (doc/failures/oe_runt_peak_steps.md; doc/cost.md,
oe_runt).
