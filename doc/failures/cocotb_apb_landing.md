# cocotb: a CTRL write aimed at band search landed in tracking

**What failed.** In the first runs of the cocotb bench's `retune` group (development runs of
tb/test_logic.py on the logic of branch `logic` 7c1ebd1, before the bench's first commit of record)
the cases `reg_band` and `reg_sar` reported "the hold interrupted track (step 13), not band" and
"... verify (step 8), not sar": the CTRL.RETUNE write meant for step 2 or 5 of the first
acquisition landed many steps later.

**Cause.** The harness released the loop first and then started the APB write. An APB transfer
needs its set-up phase, one and a half pclk cycles (15 ns) before the edge that writes; from the
release to step 2's C1 there are only about eight input cycles (4 to 8 ns). The write could not
land before the step it aimed at.

**Fix.** The harness plans the landing before the release (Env.release with land_step and
land_word): the pclk edge is chosen first, ck is restarted at the phase that puts that step's C1
0.2 to 0.8 T before it, and the write's set-up phase starts while rstn is still low, with presetn
released up to two pclk cycles before rstn (far inside the activity monitor's 16 pclk cycles). Each
case checks the phase that TCTRL's hold actually interrupted (`hold_step`), so a harness that
misses its aim reports a miss instead of a pass.
