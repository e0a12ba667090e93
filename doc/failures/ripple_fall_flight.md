# The ripple bench's second falling edge flew across the supply's next step

**What failed.** The first cut of the stepped stimulus (benches/ripple.py) held each of the eight
supply points for three cycles, moved the supply in the source's low phase half a period before a
point's first launch, and measured the rising and the falling edges of the point's first two
launches. At ss, 2.0 GHz, band 0, code 19 the bench stopped: "launch 5 (fall): the supply left its
level during the edge's flight (1.2728 mV)". The falling delay, source to the spine's output, is
502.7 ps there: the second launch's falling edge (1.5 T after the point's start) was still in the
spine stand-in when the next move began (2.5 T after it).

**Cause.** The plan placed the moves for the rising edges (flight about 0.9 T) and took the falling
edges at the same launches; a falling edge leaves half a period later and, at the lock code, flies
for about one period (the duty moves the falling edge by 50 ps at ss).

**Fix.** One launch a point, two cycles a point, the move ending 0.15 T before the point's launch:
the launch's rising edge stays on its level for a delay up to 1.85 T less the move's 50 ps, its
falling edge for up to 1.35 T less 50 ps. The bench still checks the supply over every measured
flight (1 uV on a stepped level) and fails when an edge left its level. The rising edges of the
first cut (two a point) agreed within 0.025 ps, which is why one a point is enough.

**Run.** `signoff sim signoff/boodle.toml ripple --corner ss -j 1 --out build/sim_ripple_try1`
(a19d4e6, the first cut), 2026-12-21.
