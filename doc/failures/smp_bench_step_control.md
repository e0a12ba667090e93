# smp bench: an acting truncation-error test moves the flip point by tens of femtoseconds

**What failed.** Cutting the smp bench's cost (design review R13), with the aperture bisection
run one sampler a run and the step control of the other cost cuts applied to every run
(`signoff sim signoff/boodle.toml smp --corner ss`, branch cost-small before df1b7f4, 2026-12-21
13:17, build/sim_smp_ss_a, _b, _c):

| step control (every run) | result at ss |
|---|---|
| chgtol=1e-16, trtol 7, 5 ps cap | bench error: "resolution runs: early did not rise on the early side" |
| chgtol=1e-16, trtol 1, 5 ps cap | the same bench error |
| chgtol=1e-16, trtol 2, 2 ps cap | ran: aperture_ps -0.7019 (before -0.7263), early_valid_ps 47.47 (47.27), tau_ps 4.94 (6.57), meta_window_fs 0.33 (0.94); 3.07 M evaluations |

**Cause.** With the test acting, each deck's steps follow its own edges, so a deck of one sampler
and the resolution deck of five put the flip point tens of femtoseconds apart (24 fs between the
old and the new bisection at trtol 2). The resolution run reads early 1 fs to 100 fs from the flip
point (tau_ps): with the 5 ps cap the sampler 1 fs on the early side resolved late, and with the
2 ps cap the femtosecond readings moved tau_ps by a quarter. With the fine fixed steps (0.5 ps cap,
the default chgtol, at which the test does not act) every deck puts the flip point in the same
place: one sampler a run gave aperture_ps, early_valid_ps and tau_ps to five digits as before.

**Fix.** The aperture and resolution runs keep their fine steps and are cut in count and length
instead (benches/smp.py, "Cost"); only the one-step run, which reads no femtosecond skew, takes an
acting test (chgtol=1e-16, trtol 1, 2 ps cap).
