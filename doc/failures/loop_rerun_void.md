# The loop bench's rerun after an abort voided its ff runs

**What failed.** The CI of 5cd0317 (on record by `issues ci`, exit 2, and again on a clean clone
beside the shared folder, /work/cihead, 2026-12-21) ended SIGNOFF FAIL: `lock_cycles`,
`lock_periods` and `loop_tracks` gave no value at ff, 1.0 and 2.0 GHz. signoff named the bench's
own note of the first attempt ("# attempt 1 (3.0 ps, rshunt=1e9 xmu=0.45) aborted: loop: ngspice
exited 1: doAnalyses: TRAN: Timestep too small; ...") as what voided the run. The ff loop itself
had rerun with chgtol=1e-16 and locked, as in the CI of 60ce961.

**Cause.** The bench ran a cheap attempt with ngspice's default chgtol first and reran with
chgtol=1e-16 after an abort (failure note loop_ff_newton). At ff the first attempt always aborts.
signoff holds that any ngspice error voids a run, and the bench's output carried one. Under
60ce961 the bench printed only "ngspice exited 1; see LOG" for the abort, so the same abort went
unseen by signoff; 5e8fe64 made the error name the log's line, and the run was judged as it
should have been from the start: a run that contains an aborted simulation is not a clean run.

**Fix.** No rerun: the loop bench runs every corner once with chgtol=1e-16, the tolerance at
which the truncation-error test acts on this kit's femtocoulomb node charges (benches/loop.py,
CHGTOL). An abort is now an error of the bench, as in every other bench. This also ends the
ff attempt that was simulated twice. Cost: the tt and ss runs, which had met design review R13's
row of 125 M device evaluations with the default chgtol, now pay for the acting test: tt 241.2 /
161.9 M, ss 177.5 / 124.9 M, ff 285.8 / 230.1 M at 1.0 / 2.0 GHz, with lock, loop delay, phase
error and power within their limits at every corner (sign-off run c137e6d: `.ci/run` on a clean
clone, SIGNOFF OPEN). The row stays on the pending list.
