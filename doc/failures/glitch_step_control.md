# glitch: an acting truncation-error test at line_mm's chgtol moved the line's delay by 10 ps

**What failed.** Cutting the glitch bench's cost (design review R13; 40.6 M device evaluations at
ss, band 0, signoff sim at 51245c2, every step 1 ps) with line_mm's step control (chgtol=1e-16, the
truncation-error test acting, 10 ps largest step, the supply ramped in ten pieces): scratch run
build/scratch/gl_ss0 (the bench's deck, ss, band 0, 2026-12-21) took 14.2 M evaluations, gave the
same edge counts (0 extra, 0 missing), but line_delay_ps 306.0 against 295.9 and line_power_uw
52.44 against 51.87 (1.1 %). Fixed 2 ps steps (default chgtol, scratch gl_v2) aborted at 16.55 ns,
"Timestep too small ... trouble with node vck#branch" (a clock edge).

Short runs of the same deck to 1.3 ns (scratch gx, dl_out's first two rising edges; 1 ps fixed:
620.88 and 1120.80 ps):

| step control | dl_out rises (ps) | Newton iterations |
|---|---|---|
| 1 ps fixed (before) | 620.88, 1120.80 | 3984 |
| 1 ps fixed, supply ramped in ten pieces | 620.88, 1120.80 | 4058 |
| 2 ps fixed | 621.67, 1121.59 | 2356 |
| chgtol 1e-16, 10 ps largest | 631.98, 1129.85 | 1285 |
| chgtol 1e-16 and trtol 1, 10 ps largest | 622.21, 1122.01 | 2544 |
| chgtol 1e-17, 10 ps largest | 622.89, 1122.54 | 2236 |

**Cause.** With chgtol below the node charges the test's tolerance is trtol x chgtol on every
node; at 1e-16 it lets the steps across each cell's edge grow until the trapezoidal rule's error
adds about 0.6 ps a cell (3 % of the delay, always late). The ten-piece ramp changes nothing. The
same step control in line_mm holds its figures because they are ratios of steps to the band's mean
step, in which a common 3 % cancels; it does not hold absolute delays.

**Fix.** chgtol 1e-17 with a 10 ps largest step (benches/glitch.py): 26.9 M evaluations at ss band 0
(scratch gl_v1), the same edge counts and hazard mask, the power within 0.3 %, the pulse widths
within 0.5 ps; the line's delay (not judged by a row) 1.9 ps longer. The line bench's pass and
entry transients, whose delays the rows judge to 1 ps and 0.2 % of T, keep their fixed 1 ps steps.
