# oe_runt: with trtol 7 and 5 ps steps a pulse's peak was read low, and a shared deck lost the flip

**What failed.** Two attempts at cutting `oe_runt`'s cost (design review R13), both at ss
(`signoff sim signoff/boodle.toml oe_runt --corner ss -j 1`, branch cost-oe on 51245c2, bench
not committed, 2026-12-21 13:33 and 13:37). Both ran the truncation-error test (chgtol=1e-16, trtol
7, the default of a deck without XSPICE devices) with a 5 ps largest step, the race at cycle 2,
and the coarse cases 16 to a deck (oe every 4 ps around in's falling edge, every 10 ps around its
rising edge), then a bisection of the flip point in single-case decks.

- First (oe_clr released at 1.3 T): min_pulse_pct 54.397, min_high_pct 101.85, 0 of 128 bad,
  39.9 M evaluations. But the closing race at cycle 2 then fell on the edge at which the second
  flop first took 1 (en rising): the flip points moved from +3.84 ps (base, race at cycle 3) to
  +2.07 ps (0.5 ns) and +1.88 ps (1 ns). Not the steady closing race R2 asks about.
- Second (oe_clr released at 0.3 T, so that en is high a period before the race): min_high_pct
  101.48 against the base's 101.87 (0.4 % of vdd lower), 40.4 M; and at both periods the closing
  bisection ended on its bracket's edge (+4.0000 ps): the 16-case deck had read the +4 ps case as
  late, the single-case decks read every point below +4 ps as early, so no flip was in the
  bracket and no metastable case was run.

**Cause.** The low peak: the lowest pulse was the first of the last bisection case at 1 ns
(bisect_1000_close), whose top fell between two steps 4 to 5 ps apart; the same deck at fixed 2
ps steps reads 101.82 % (scratch runs in build/exp, q_fix2 and q_t5). The lost flip: with the
test acting, the steps depend on every source's breakpoints in the deck, so a flip point moves
by a few 0.1 ps from a 16-case deck to a single-case one.

**Fix.** trtol 2 with a 10 ps largest step (the same deck: peak 101.88 %, 3749 iterations
against 3681 at trtol 7 and 5 ps, 7493 at fixed 2 ps), and every case in a deck of its own, so
that the bracket and the bisection use the same deck. The bench as committed (9b84caa): signoff
sim ss, min_pulse_pct 54.379, min_high_pct 101.81, 0 of 120 bad, 40.75 M (base 54.373, 101.87,
0 of 172, 225.55 M).
