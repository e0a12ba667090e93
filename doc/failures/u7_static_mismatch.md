# Static phase error under mismatch: the range's worst frequency misses 6 %

**What failed.** Bench `static_mm` (signoff sim 9073196, static_mm, ss): 30 seeded draws at 15 mV
on every device of RX, TCTRL, SMP, OBUF, the spine and the replica, each draw's delays in the
model's table slots. Row `static_mm_worst` (1.767 GHz, the nominal table's worst of a 1 MHz sweep
of 1.000-2.000 GHz) is 10.43 % of T against 6 %: mean +0.15 %, σ 3.43 %. At 1.0 and 2.0 GHz the
rows are met (1.13 % and 3.48 %).

**Cause.** At the worst frequency the target (T + offset − replica) lies on a code boundary of
band 1, whose step is 38.3 ps at ss, 6.8 % of T there: that is what makes it the worst
frequency. The nominal table locks at R = 10, −3.76 %. The draws move the target by 3.1 ps (σ, ss,
band 1: replica 2.2, OBUF 1.6, spine 1.1, RX 0.5, aperture 0.5, decision edge 0.4), so 17 of 30
draws lock at R = 11 (+2.6 to +3.9 %) and 13 at R = 10 (−2.8 to −4.1 %). The error takes two
values one LSB apart, and max(|μ ± 3σ|) of such a set is about 3 × LSB / 2 ≈ 10 % of T, whatever
the mismatch's size, as long as it moves the target across the boundary.

**Attempts** (the model on this run's 30 draws: /work/runs/u7/analysis/whatif.py, the nominal
table and each draw's slots from the run's static_mm_table.json and static_mm_draws.csv; no cell
changed):

1. Sizing: every block's change per draw × 0.5 (4 × the device area) and × 0.25 (16 ×): 1.0 GHz
   0.79 / 0.62 %, 2.0 GHz 1.83 / 1.58 %, worst frequency 10.35 / 10.45 %. The replica and OBUF alone
   × 0.5: 0.96, 2.21, 10.48 %. Sizing helps the range ends, not the worst frequency.
2. Band search's probe code 26, 27, 28, 29 instead of 24 (blocks.BAND_CODE): the worst frequency
   moves to 1.655, 1.557, 1.557, 1.469 GHz (band 1, R 11 to 13) and the row is 9.77, 9.44, 9.44,
   8.72 %. Band 1's step is still the LSB there.
3. A finer band plan, each band's pass delay scaled to 18 / 22 / 27 / 33 ps at ss (the entry delays
   kept), probe 27 or 29: the worst frequency 1.314 / 1.015 GHz, the row 5.84 / 5.58 %, 1.0 GHz
   1.03 %, 2.0 GHz 2.15 %. Met in the model, but band 3 at 33 ps reaches about 1.0 ns at code 29 at
   ss, and at ff (whose code-31 bound model/tables.py puts at 0.65 of ss's) about 0.65 ns, short of
   the 0.9 ns that 1.0 GHz needs: an estimate, not run. Not a design.

**Fix.** None taken: the row is open (pending). A step of about 4 % of T or less over the whole
range is what meets it (3 × LSB / 2 + |μ| ≤ 6 %). That is the fine interpolating stage that design
review U8 names; the band plan cannot give it with 32 codes and ff's coverage.

**A bench failure on the way.** The first run (signoff sim of the tree before 9073196, static_mm,
ss) put SMP's 31 instances in one deck a halving: 5,621 iterations × 1,674 devices a round
(47.1 M in all), against 1,710 iterations a run for one sampler. Every sampler's own edges
refine the common step. One sampler a run (as tables.aperture) took 18.2 M for six halvings
instead of five. The OBUF, spine and replica deck keeps every draw in one deck (24.7 M), since
one ideal dl_out edge drives every instance and their edges fall together.
