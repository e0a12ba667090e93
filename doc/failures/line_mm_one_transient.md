# line_mm: one transient a sample cost as much as eight

**What failed.** Cutting the mismatch bench's cost (design review R13) by running a sample's eight
measurements (entry and pass edge in each of four bands) in one transient, so that the supply
ramps once instead of eight times. Between two measured edges every cell was cleared at once by
rcode (as rst_dcdl clears the line), clk_edge fell while the cells were held, and the ports' mode
(entry or code 31) and the band changed while every dout was low. Scratch runs of the bench's
decks at ff, samples 0 to 2 (build/scratch/lmn_ff, lmn2_ff, 2026-12-21), against the bench as it
was (lmo_ff, same seeds):

| version | Newton iterations, sample 1 | nominal band-0 largest step (LSB) | max / min step over samples 1-2 (LSB) |
|---|---|---|---|
| eight transients (before) | 5857 | 1.0271 | 1.1282 / 0.8297 |
| one transient, clears in five steps (rcode up, ck down, mode, rcode down, 40 ps apart) | 6188 | 1.0178 | 1.1249 / 0.8299 |
| one transient, each clear in one step (all sources at once, rcode down 60 ps later) | 5598 | 1.0176 | 1.1351 / 0.8191 |

**Cause.** A ramp in ten pieces and its settling cost 222 Newton iterations (76 time points); a
clear, in which all 32 cells switch at once and every source corner is a breakpoint, cost 188 to
195 in five steps, and about 130 in one. Three quarters of a sample's iterations are the pass
edges themselves (about 25 iterations a cell), which one transient does not shorten. The one-step
clears saved 4 % and moved the smallest step by 0.011 LSB.

**Fix.** Not taken. The eight transients stay; each now starts from the line's static state
(uic with .ic at the full supply, first edge at 150 ps) instead of the ramp, which saves 15 %
(doc/cost.md, line_mm). A looser test (chgtol 3e-16) aborted at ff at the clock driver's edge
("Timestep too small ... xdrv.mid"), in the old decks as in the merged one.
