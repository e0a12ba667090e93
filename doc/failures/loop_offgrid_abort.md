# The loop's step control had no margin off the frequency grid at ff (design review U10)

**What failed.** Design review U10: with the charge floor of the tt and ff loop runs at 3e-16
(benches/loop.py, CHGTOL, the second cost cut of doc/failures/loop_cost_trtol.md, "chgtol"), about
half of the off-grid frequencies the review tried at ff aborted with "timestep too small" within
the first 20 ns; at 1e-16 every one locked. 3e-16 had been checked at 1.0 and 2.0 GHz only, and
5e-16 aborted there: the setting sat at the edge of abort.

**Reproduction on this tree.** Five frequencies fixed before any run (benches/offgrid.py, FREQS:
the centres of five equal sub-bands of 1.0-2.0 GHz moved up a third of the 0.1 GHz grid step,
1.133 to 1.933 GHz). `signoff sim signoff/boodle.toml loop --corner ff --at
fin_ghz=1.133,1.333,1.533,1.733,1.933 -j 3` at 429656c (chgtol 3e-16, the cells of ec52c7c with
OBUF's balanced gate): the runs at 1.133, 1.333 and 1.533 GHz had not aborted after about 6.5
minutes of ngspice each (about 25 ns of simulated time, estimated from the count rate of the
acquisition), when they were stopped to free the cores for the fix; 1.733 and 1.933 GHz were not
started. U10's abort was not reproduced within the first 20 ns at these three frequencies; whether
3e-16 aborts later there was not run.

**Cause.** The truncation-error test's tolerance on a device charge is trtol x reltol x
max(|q|, chgtol). At 3e-16 the floor lies inside the 0.1-3 fC range of this kit's node charges,
so on the smallest nodes the test relaxes to the floor, and the steps across ff's fastest edges
grow toward those of the inert test that aborted in doc/failures/loop_ff_newton.md. Whether a run
gets through then depends on where the edges fall against the steps, which moves with the input
period: a grid point that runs through says nothing about a frequency between grid points.

**Fix.** chgtol 1e-16 at every corner (benches/loop.py, CHGTOL), as ss already ran: below every
node's charge, so the test acts on every node. `--at chgtol=C` sets another value for a margin
run; signoff run never sets it. `make offgrid` runs five off-grid frequencies a corner and writes
the datasheet's section 17 (benches/offgrid.py), refusing an aborted or missing run.

**Runs with the fix** (`signoff sim signoff/boodle.toml loop --corner ff --at fin_ghz=F -j 1`,
commit 1035981, 2026-12-22, three at a time on the shared machine). The transistor loop ran
through at each frequency run, with no abort:

| ff, fin (GHz) | lock_cycles | lock at | lock_periods | phase_error_pct | dither_pkpk (ps / % of T) | power_uw | track_failures | transistor run: iterations, M evaluations | wall |
|---|---|---|---|---|---|---|---|---|---|
| 1.133 | 26.193 | band 3, code 17 | 0.986 | 1.36 | 44.8 / 5.08 | 242.0 | 0 | 188,117; 205.2 | 2937 s |
| 1.333 | 26.227 | band 2, code 20 | 1.014 | 1.37 | 33.0 / 4.40 | 245.0 | 0 | 197,950; 216.0 | 3069 s |
| 1.533 | 26.261 | band 2, code 17 | 1.014 | 1.40 | 33.1 / 5.07 | 255.5 | 0 | 173,941; 189.8 | 2754 s |
| 1.933 | 26.331 | band 1, code 20 | 0.994 | 0.54 | 21.4 / 4.14 | 254.2 | 0 | 165,409; 180.5 | 2600 s |

(M evaluations: iterations x the deck's 1091 devices.) Each bench still exited 1: after the
transistor loop, `model_agreement` measures the tracked band's delay table (model/tables.py), and
its line run at code 0 aborted with "Timestep too small; time = 1.13e-09 ... trouble with node
xdrv.mid" (band 3 at 1.133 GHz, band 2 at 1.333 and 1.533 GHz; mcode0.log in each run folder). At 1.933 GHz
the loop tracks in band 1, whose table ran: that bench passed whole (190.30 M, model_error_pct
4.71, sweep worst 9.92). That run's
step control is model/tables.py's (trap, reltol 2e-3, the default chgtol, a 2 ps largest step),
not the loop deck's. The deck depends on the band only, not on the input frequency: run again by
hand from the 1.133 GHz folder it aborts at the same point (1.14 ns, 14 s). ff at 1.0 GHz, which
locks in band 3, measures the same deck, so on this tree the loop bench fails at ff 1.0 GHz too,
whatever the loop deck's chgtol. It is on the pending list (model/tables.py is another work's);
until it is mended the loop bench fails at ff wherever the loop tracks in band 2 or 3, and `make
offgrid` refuses its table.

**The grid at tt with the fix.** `signoff sim signoff/boodle.toml loop --corner tt --at
fin_ghz=2.0 -j 1` (1035981 with 9797e10's comments, 2026-12-22): lock 26.448 cycles (band 1,
code 14), 1.008 periods, 0.61 % phase error, 191.9 uW, no tracking failure, model_error_pct 3.62
(sweep worst 11.40): every row met but `dither_stretch` (5.56 % of T; a stretch row) and
`r13_loop_cost`: 139.98 M (129.7 M the transistor run, 118,878 iterations; 7.42 M the table), over
its 125 M where 3e-16 had met it (95.5 M and the table). At 3e-16 on 51245c2 the same point read
26.390 cycles, 1.008 periods, 0.64 %, 191.0 uW.

**tt off the grid with the fix.** `signoff sim signoff/boodle.toml loop --corner tt --at
fin_ghz=1.933 -j 1` (the same tree, 2026-12-22): no abort; lock 26.433 cycles (band 1, code 14),
0.975 periods, 2.64 % phase error, 27.7 ps (5.36 % of T) dither, 185.7 uW, no tracking failure,
model_error_pct 2.14 (sweep worst 10.32); 143.77 M (133.5 M the transistor run, 122,347
iterations); the same rows met and missed as at tt 2.0 GHz.

**Margin.** The chosen 1e-16 is a third of the value at which U10 saw aborts, and 3e-16 ran
through at 1.0 and 2.0 GHz at every corner with every judged figure within 0.005 cycle, 0.001
period and 0.4 uW of 1e-16 (doc/cost.md, loop, "Then the charge floor"): the figures do not move
between 1e-16 and a three times looser floor. Not run: the off-grid ff points with a tighter
value (5e-17), and a full run at 3e-16 at an off-grid frequency.

**Not run here** (time): ff at 1.733 GHz, ss off the grid, tt off the grid but at 1.933 GHz, tt
1.0 GHz and ff 1.0 and 2.0 GHz at 1e-16 on this tree (at 51245c2 with 1e-16 they met every row: doc/cost.md), and
`make offgrid` itself.
