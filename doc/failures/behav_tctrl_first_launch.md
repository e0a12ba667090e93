# Behavioural TCTRL launched no edge in step 1

**What failed.** loop_behav at 1.0 GHz (first runs): decision 1 (band 1 at code 24) read late with
no fb edge at all, so band search took band 0, then band 1, and the loop locked at code 30 of band
1 (two codes below the top) instead of code 20 of band 2. At 2.0 GHz the same missing launch went
unseen, because band 1 at code 24 is late there anyway.

**Cause.** The behavioural TCTRL gated `clk_edge` with `q3n`, the falling-edge flop of C3 that also
makes `clk_sar`. Before the first C1 there is no C3, so the gate was shut for step 1's launch.
Opening `q3n` before step 1 would have raised an extra `clk_sar` edge before step 1, and the logic
would then have taken a decision that was never made.

**Fix.** A separate falling-edge flop `cen` gates `clk_edge`: `cen <= p3 & ~rise | fl | s2 & ~started`,
which is high before the first C1 too, while `clk_sar` stays on `q3n` alone. The transistor TCTRL
must do the same: its bench (tctrl) checks that step 1 launches (`protocol_errors`).

**Run.** `signoff sim signoff/boodle.toml loop_behav --corner tt`, loop_1g: after the fix, decision 1
is early by 167 ps and the loop locks in band 2 at code 20 (F = 19 verified).
