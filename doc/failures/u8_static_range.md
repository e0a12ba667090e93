# U8: the static error worst over the range, with the mismatch and edge terms, can pass 6 %

**What failed.** The model bench's sweep of 1.000 to 2.000 GHz in 1 MHz steps (signoff sim
7c2c550, model, tt, ss and ff; `make worst`, build/worst/CORNER/model) gives the static error
worst over the range as 2.81 % of T at tt (1.258 GHz, band 2, R 15), 3.76 % at ss (1.767 GHz,
band 1, R 10) and 2.73 % at ff (1.624 GHz, band 2, R 15); every input locked. The transistor loop
at ss, 1.767 GHz gives 3.85 % (signoff sim 7c2c550, loop, `make worst`). With design review
U7's mismatch term (up to 1.5 % of T at ss, 2.0 GHz) and U9's input-edge term (1.6 to 2.0 %)
added, 3.85 + 1.5 + 2.0 = 7.35 % against the specification's 6 %. Taken as fixed ps, the two terms
are 1.33 and 1.41 to 1.77 % of T at 1.767 GHz, and the sum is 6.59 to 6.95 %.

**Cause.** Band search takes the coarser band wherever the finer one needs a code above 24
(`BAND_CODE`, R8's headroom for a 15 % drift). Right after such a switch the loop tracks the
coarser band at a low code: at ss, band 1 at R 10, where one LSB is 38.3 ps, 6.8 % of T at
1.767 GHz. The mean over the dither R / R + 1 lies anywhere within half an LSB of the target, so
LSB/2 alone is 3.4 %. The worst LSB over the period comes at the switch from band b, code 24, to
band b + 1: it scales with the ratio of the two bands' cell delays (2.13 from band 0 to band 1 at
ss).

**Attempts.** In the model only, on the tables of signoff sim 7c2c550, model (tt, ss, ff): the
bench's own scenarios (the U8 sweep, R6, R4's range sweeps, R8's drift at the grid and at every
10 MHz, R3's announced and R1's unannounced steps, V4) with a changed probe code
(`blocks.BAND_CODE`) or edited tables. The cells, the logic and the committed model are unchanged.
"Sum" is the worst static error plus 3.5 % (both terms at their upper ends); "scaled" is the
worst over the range of |error(f)| + 3.5 % x f / 2.0 GHz.

| attempt | worst \|error\| tt / ss / ff (% of T, at GHz) | worst dither tt / ss / ff | rows in the model | sum | scaled tt / ss / ff |
|---|---|---|---|---|---|
| as built (`BAND_CODE` 24) | 2.81 (1.258) / 3.76 (1.767) / 2.73 (1.624) | 5.53 / 6.87 / 5.54 | every one met | 7.26 | 6.14 / 6.85 / 5.57 |
| 1: probe code 25 | 2.78 (1.920) / 3.52 (1.655) / 2.73 (1.624) | 5.53 / 6.66 / 5.35 | every one met; 0 drift losses at 10 MHz steps | 7.02 | 6.14 / 6.42 / 5.57 |
| 1b: probe code 26 (the bound) | 2.78 / 3.52 / 2.58 (1.542) | 5.53 / 6.45 / 5.17 | r8_drift_losses 1 at ss; at 10 MHz steps 1 / 4 / 2 losses | 7.02 | 6.14 / 6.42 / 5.56 |
| 2: geometric band plan | 3.06 (1.013) / 3.03 (1.147) / 2.99 (1.308) | 6.00 / 5.72 / 6.06 | every one met | 6.56 | 5.70 / 5.88 / 6.06 |
| 3: both 1 and 2 | 3.06 (1.013) / 3.03 (1.147) / 2.99 (1.308) | 5.79 / 5.53 / 5.85 | every one met | 6.56 | 5.70 / 5.60 / 6.06 |

Attempt 2 scales band 1's and band 2's line delays (every code, both edges) so that the delay of
24 cells, band 0 to band 3, forms a geometric ladder (ratio 1.63 at tt, 1.64 at ss, 1.65 at ff:
band 1 x 0.77, band 2 x 0.83); bands 0 and 3, the replica and the path are as measured. It moves
the worst from ss to tt and ff rather than removing it. R8's supply ramp (ss, 1.39 GHz) needs a
table at 0.735 V and was not run again: with probe code 25 the lock there is the same (band 1,
R 15, F 14), so attempt 1 leaves it unchanged; for attempts 2 and 3 it is not checked. The scripts
and each attempt's figures are in the helper's run folder, /work/runs/u8/attempts/ (attempts.py,
compose.py).

**Result.** No attempt holds the sum under 6 %, and none was taken. The probe code gains 0.24 %
at ss and nothing at ff, and gives up a code of R8's headroom; 26 loses lock under R8's drift.
A geometric band plan gains 0.7 % at ss and loses 0.25 % at tt and ff: with four bands spanning the
corners, the band ratio cannot fall far enough for LSB/2 to leave 2.5 % for the other terms. The
design review's fix stands: the fine interpolating stage (a finer LSB than the line's cell), the
first work after the specification. The row `u8_static_worst` (the model alone, 6 %) is met at
every corner; the composition stays open in `signoff/pending` (U8).

**Also seen at the worst frequencies** (`make worst`, signoff sim 7c2c550, loop). At ff,
1.624 GHz the transistor loop's tracking visits codes 15, 16 and 17 of band 2: one decision does
not alternate (`loop_tracks` missed, 1 decision) and the dither is two LSBs, 10.67 % of T. The
target lies about 1 ps from code 16, which SMP judges late at a margin of +0.9 ps (loopdeck's
margin, without SMP's aperture; pending `decision_flag_aperture`). Its static error there is
1.77 %. At all three points `model_agreement` misses (51.81 / 84.75 / 37.09 % at tt / ss / ff),
as at ss 2.0 GHz with the flow's late code outputs. Neither is fixed here.
