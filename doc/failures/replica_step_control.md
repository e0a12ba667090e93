# replica: an acting truncation-error test moved the replica's delay

**What failed.** To cut the replica bench's cost (design review R13), its deck (base 51245c2, ss,
2.0 GHz, the deck of `signoff sim signoff/boodle.toml replica --corner ss --at fin_ghz=2.0`) was
run as scratch runs (build/exprep, 2026-12-21 13:45) with the truncation-error test acting
(chgtol=1e-16) in place of fixed 1 ps steps:

| setting | iterations | replica_delay_ps | main_path_ps | replica_error_pct | replica_power_uw |
|---|---|---|---|---|---|
| fixed 1 ps (base) | 27108 | 93.052 | 92.340 | 0.1423 | 16.249 |
| trtol 7, 5 ps largest step | 12124 | 93.716 | 92.456 | 0.2520 | 16.372 |
| trtol 2, 10 ps largest step | 18760 | 92.979 | 92.209 | 0.1540 | 16.280 |

At trtol 7 the replica's delay moved 0.66 ps and the error 0.11 % of T; at trtol 2 the stages
moved by up to 0.13 ps (t_obuf) for a third fewer iterations.

**Cause.** The deck switches TCTRL, RX, OBUF, the spine and four replicas every period; with the
test acting, steps grow where the measured edges are slow (dl_out, the replica's copies), and the
delays read at vdd/2 move with them. doc/line.md already keeps 1 ps in decks with the replica
(a 2 ps step aborted at ff there).

**Fix.** Not taken: the bench keeps fixed 1 ps steps. Its cost is cut by the deck's size and
length instead (benches/replica.py: the trim replicas in a short deck of their own, 9.4 periods
for the main path; doc/cost.md).
