# Relock after retune took a cycle more than planned

**What failed.** loop_behav retune runs (first version): relock_cycles = 29.53 at 1.0 GHz and
29.42 at 2.0 GHz, against the conventions' 2 + 2 + 1 + 23.5 = 28.5 cycles and the 30-cycle limit
(model.relock_cycles counts the same sequence).

**Cause.** The behavioural TCTRL raised `restart` one cycle after the synchronised `retune` rose:
after the two synchroniser flops r1, r2 it registered the edge again (h1 <= r2 & ~r3), so the
hold started three rising edges after retune instead of two.

**Fix.** `restart` and the first hold cycle come straight from the synchronised edge,
`rise = r2 & ~r3` (r3 only remembers r2); h2 <= rise, fl <= h2. The ÷3 counter stops at the same
edge, and `q3n <= p3 & ~rise | fl` keeps any `clk_sar` edge out of the hold cycles.

**Run.** loop_behav after the fix: relock_cycles_retune_1g = 28.53, relock_cycles_retune_2g = 28.42.
The margin to 30 is 1.5 cycles; a transistor TCTRL that adds a flop in this path spends it.
