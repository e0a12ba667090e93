# The loop bench's rerun after an abort never started

**What failed.** The first ff runs of the loop bench with its rerun ladder (commit 3d194a6, signoff
sim at ff, 1.0 and 2.0 GHz) stopped after the first attempt with "ngspice exited 1" instead of
rerunning with a tighter chgtol.

**Cause.** The bench looked for "timestep too small" in the error's text. ngspice ends a deck with a
.control block with exit code 1 on the abort, and common.run_ngspice then raised "ngspice exited 1;
see LOG" without the reason, which stood only in the log.

**Fix.** First in benches/loop.py (commit 69f3c0f: read the log again on an error), then at the
shared depth (commit 5e8fe64): common.first_fatal gives the log's first fatal line that the
operating-point rule does not clear, and run_ngspice names it in its error whatever the exit code,
so every bench reports why ngspice stopped and the loop bench reads the abort from the error.

**Runs.** /tmp/v-loopff1 and /tmp/v-loopff2 (first attempt only, 2026-12-20); after the fix the
ff loop at both frequencies reran and locked (datasheet, loop results; final CI of 60ce961).

**Later.** Naming the abort in the error made signoff see it in the bench's output, which voids
the run; the rerun itself went (failure note loop_rerun_void).
