# The co-simulated logic started unreset

**What failed.** A first d_cosim deck held `presetn` low from t = 0: every output of boodle_ctrl
stayed at its simulator start value (scode all 0, band 0) and never showed the reset state
(band 1, code 24).

**Cause.** The logic's flops reset asynchronously on `negedge presetn`. Icarus inside d_cosim sees
an input that is low from the start as 0 with no event, so no negedge ever happens. (The same holds
for an Icarus testbench that declares `presetn = 0`.) Silicon resets on the level; the event-driven
simulation needs the edge.

**Fix.** The loop decks drive `presetn` high for 20 ps at t = 0 and then low (a power-on edge) and
release it with `rstn`; TCTRL's `rstn` is low from t = 0. The testbench starts `presetn` at 1 and
drops it in its reset task. The RTL is unchanged (no simulation-only initial values).

**Run.** /tmp scratch deck t_cosim.sp (not kept); every loop deck since shows code 24, band 1 from
150 ps on.
