# startup bench: the power-up state was not applied

**What failed.** The first startup bench runs: (1) with `.ic` on SMP's storage and an ideal delay
made of a lossless line, ngspice stopped at 3.3 ns at tt ("Timestep too small ... efb2#branch");
(2) with `.nodeset` instead of `.ic`, the bench passed at tt (startup_wrong = 0) but printed
"early at t=0: 0" for the two cases meant to power up at 1, so it checked nothing of them;
(3) back to `.ic`, at ff the operating point failed ("Dynamic gmin stepping failed").

**Cause.** (1) The line's breakpoints and an ideal source driving a capacitor; (2) a nodeset only
seeds Newton, and gmin stepping restarted from scratch and lost it; (3) the forced nodes against
their drivers at -40 C.

**Fix.** fb is an XSPICE delay (clk_edge taken at vdd/2, delayed, rebuilt with 15 ps edges; every
bridge delay set), and the transient starts with `uic` from the `.ic` state and every other node
at 0 V with the supply on: a power-up. The bench prints early at t = 0 for every case, so a lost
state shows.

**Run.** `signoff sim signoff/boodle.toml startup` at tt, ss, ff: early at t = 0 equals the forced
state in all four cases, startup_wrong = 0.
