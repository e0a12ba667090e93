# A 10 % input phase step placed between steps does not reach the loop

**What failed.** The first loop_behav runs moved the source edges 10 % of T later from C1 of step
20 on: the decisions after the step were identical to those before (1.0 GHz: +35.4 / -2.8 ps, code
20/21), so the phase-error trajectory that the model is to be compared with (loop.model_error_pct)
was flat.

**Cause.** The loop compares its own delay (line plus replica) with one input period: the launch in
C1 and the decision edge at the start of C2 both come from `ck`. A phase step moves both together,
unless it falls between a launch and its decision edge, where it lengthens that one period. Placed
at C1 of step 20 it lengthened the last cycle of step 19 (C3 to C1), which no decision measures.

**Fix.** The phase step now moves the edges from C2 of step 20 on (the rising edge that makes step
20's decision edge): step 20 reads the 10 % longer period, early by 97 ps at 1.0 GHz (normally
-2.8 ps at code 21), the code overshoots by one, and the dither resumes two steps later. This is the
only placement the loop can see; for this architecture the step response is one decision wide.
Report to the model's owner: a phase step is a weak probe of model agreement here; a delay step
(supply or temperature) or a period step exercises the loop over several decisions.

**Run.** `signoff sim signoff/boodle.toml loop_behav --corner tt`, loop_1g and loop_2g decisions
20 to 27; on transistors, `signoff sim signoff/boodle.toml loop --corner tt --at fin_ghz=1.0`
(18:49): step 20 early by 92 ps at code 21 (normally -7.6 ps), back to the dither two steps later.
