# tctrl: longer steps and looser truncation-error tests abort the bench

**What failed.** Cutting the tctrl bench's cost (design review R13, T1). The bench capped every
step at 1 ps with ngspice's default chgtol (1e-14 C, above the 0.1-3 fC of this kit's nodes, so
the truncation-error test never acted): 1000 points a cycle at 1 GHz, 500 at 2 GHz, 79.8 M
evaluations at ss 1.0 GHz. Letting the test set the steps (chgtol 1e-16) and capping them less
aborted the run with "Timestep too small ... timestep = 1e-22 ... trouble with node xdut.cn" at
almost every setting looser than the one taken:

| run | chgtol | trtol | method | largest step | result |
|---|---|---|---|---|---|
| scratch x3 | 1e-14 (default) | 7 | trap | 5 ps | aborted at 1.52 ns |
| scratch y2 | 1e-14 (default) | 7 | trap | 2 ps | aborted at 15.99 ns |
| scratch x2 | 1e-16 | 7 | trap | 5 ps | aborted at 1.52 ns |
| scratch y3 | 1e-16 | 7 | trap | 3 ps | ran 20 ns, 17.3 k iterations (45.7 k at the former 1 ps) |
| scratch t2, x1, v3 | 1e-16 | 2 | trap (x1, v3: xmu 0.45) | 20 / 20 / 5 ps | aborted at 2.05 ns |
| scratch g1, g2, g3 | 1e-16 | 7 | gear | 20 / 30 / 100 ps | aborted at 2.04 / 11.03 / 2.05 ns |
| scratch w1, g5 | 1e-16 | 7 / 2 | gear | 5 / 100 ps | ran 20 ns, 13.5 k / 11.1 k iterations |
| scratch c1 | 1e-15 | 1 | trap | 100 ps | aborted at 0.52 ns |
| scratch c2, c3 | 1e-16 / 3e-16 | 1.5 / 1 | trap | 100 ps | ran 20 ns, 9.5 k / 8.1 k iterations |
| signoff sim P2 (whole bench, 111 cycles) | 3e-16 | 1 | trap | 100 ps | ss 1.0 GHz: aborted at 50.6 ns |
| signoff sim B (147 cycles) | 1e-16 | 1 | trap, xmu 0.45 | 30 ps | ss 1.0 GHz: ran, 18.6 M |
| signoff sim P1 (111 cycles) | 1e-16 | 1 | trap | 100 ps | ss 1.0 GHz: ran, 12.5 M; **ff 2.0 GHz: aborted at 10.54 ns** |
| signoff sim Q1 (P1 + wire on the loads' outputs) | 1e-16 | 1 | trap | 100 ps | ff 2.0 GHz: aborted at 31.24 ns |
| signoff sim R (Q1 with 5 ps) | 1e-16 | 1 | trap | 5 ps | ran at every point, 119 M for six |
| **signoff sim S10 (Q1 with 10 ps)** | 1e-16 | 1 | trap | 10 ps | **ran at every point, 101 M for six (doc/cost.md, "tctrl")** |
| signoff sim S20 (Q1 with 20 ps) | 1e-16 | 1 | trap | 20 ps | ff 2.0 GHz: ran, 16.3 M against 17.3 M at 10 ps; not taken (6 % at that point, nearer the 100 ps that aborted; the other points not run) |

**Cause.** The step is cut by eight down to 1e-22 s and never recovers, naming the first node of
the matrix (cn, the ck inverter's output, the DUT's first device): the Newton iterate has left
the range in which BSIM-CMG returns numbers, as in doc/failures/loop_ff_newton.md, and every
shorter step starts from it. The aborts came 7 to 70 ps after a ck edge, where a step grown to
2 to 5 ps in a quiet stretch met the start of a fast transition: at ff 2.0 GHz (P1) the open
output of smp_en's 1-fin load (nothing but its own drains on the node) fell 0.46 V in the last
1.9 ps step before the abort, as smp_en rose; with the loads' outputs on a wire (scratch f2, the
same deck at trtol 7), sample_range and TCTRL's node bd rose 0.25 to 0.4 V in the last 4.4 ps
step. The test judges a step after it is taken, so a looser test or a longer cap lets the first
step into such a transition grow past what Newton survives. The 1 ps cap of the former bench
never let it.

**Fix.** The tightest test (trtol 1) with chgtol 1e-16, steps of at most 10 ps, and every load
inverter's output on a wire's load (`{wire_ff*1e-15*c_spread}`, as every bench-driven net of the
deck): in the IP each of those inputs drives a gate and a wire, never an open node. It ran at
tt, ss and ff at 1.0 and 2.0 GHz with every figure where it was (doc/cost.md, "tctrl").

**What is left.** The margin is not large: 100 ps aborted at ff, and 3e-16 at ss. The doubled
wire loads ran through (ss, 2.0 GHz, `--at wire_ff=0.3`: 15.2 M at 5 ps, 13.8 M at 10 ps, figures
as in doc/tctrl_smp.md's wire x2 column), but a deck that changes may need a shorter cap; an
abort is an error of the bench, never a pass. Newton's iteration limit (itl4 4 and 6) changed nothing in the ff 2.0 GHz abort of
P1 (scratch ff2/i4, i6: the same abort at 10.54 ns), so the failing step goes wrong within its
first iterations.

**Runs.** Scratch: the bench's ss 1.0 GHz deck of base 51245c2 (147 cycles) cut at 20 ns, options
and `.tran` changed, one thread, build/scratch/*.sp, 2026-12-21 13:10 to 13:35; f2 is the ff
2.0 GHz deck of P1 with the loads' wire and trtol 7, i4 and i6 that of P1 with itl4 (14:00). signoff sim: `signoff sim signoff/boodle.toml
tctrl --corner C --at fin_ghz=F -j 1`, branch cost-tctrl's working tree before d54c308 with the
settings of the table (build/sim_B_ss1, sim_P1_ss1, sim_P1_ff2, sim_P2_ss1, sim_Q1_ff2,
sim_R1_ff2), 2026-12-21 13:10 to 13:40; R and S10 at the points of doc/cost.md, 13:42 to 14:11;
S20 in a copy of 3b59a8e's tree with the cap at 20 ps, 14:16.
