# line_mm: longer steps aborted at ff until the supply ramp got breakpoints

**What failed.** Cutting the mismatch bench's cost (design review R13; the bench took 6.05 M device
evaluations a sample at ff, 194 M a corner) by longer time steps, scratch runs of the bench's decks at
ff (the first three seeds, build/scratch/lm_*, 2026-12-21) aborted with "Timestep too small":

| attempt | result |
|---|---|
| the truncation-error test made to act (chgtol=1e-16; also 1e-15, and with rshunt=1e9), largest step 20 ps, the supply's one-piece ramp from 0 over 100 ps | aborted 33 ps in, "trouble with node xdrv.mid" (the bench's clock driver), vdd at 0.24 V |
| the same with the ramp in 4 pieces (breakpoints every 25 ps) | aborted 36 ps in, after six singular-matrix notes |
| chgtol default (the test inert), largest step 4 ps in every band | ran seeds 0-2 once; with 4, 6, 8 ps in bands 1-3 and other transient lengths, seed 1's band-1 entry transient aborted at the clock edge (319 ps, xdrv.mid) |
| no ramp: an operating point at the full supply, first edge at 40 ps | gmin and source stepping failed in bands 1 and 2 (also with rshunt=1e9) |

**Cause.** With the test inert every step is the largest one, and at ff a 4 ps step across the
clock driver's edge leaves a Newton iterate that BSIM-CMG cannot evaluate (the mechanism of
failure note loop_ff_newton): the line benches' 2 ps (linelib.TMAX_LINE_ONLY) was already the
largest step that holds. With the test acting, the steps grow fast while nothing moves; during the
supply's ramp, at a quarter of vdd, they grow past what Newton converges from, and every retry
starts from the failed attempt. The band capacitors' MOS devices (source and drain tied) have no
DC path, so the operating point needs stepping, which fails in some bands.

**Fix.** The test acting (chgtol=1e-16) with a largest step of 20 ps, and the supply, static levels
and band sources ramped in 10 pieces (a breakpoint every 10 ps, linelib.ramp_points): seeds 0 to 2
ran at 3.42, 3.02 and 3.01 M evaluations (6.05 and 6.10 M before for seeds 1 and 2), every step
within 0.03 LSB of the 2 ps run's (rms 0.004 to 0.013 LSB a band; doc/cost.md). The ramp's 64
points a transient cost 17 % of a sample's iterations.
