# A drift of fixed span at a fast rate is a pulse the loop never sees

**What failed.** The first drift measure of the tracking modes (benches/modellib.py) ramped the
line's and replica's delay 1 → 1.15 → 0.85 → 1 at a constant rate with no holds, and searched the
fastest rate that kept lock and the phase error within 6 %. Every mode, mode 2 aside, "tracked"
100,000 %/µs at ss (scratch run on the ss table of CI run 2f992f8, 14 runs a point).

**Cause.** At that rate the whole excursion lasts 0.6 ns, less than a step: the delay is back to
1 before the next launch, and the 10-step mean of the phase error sees nothing. A fixed span at
a growing rate turns into a shorter pulse, not a harder drift, so the pass/fail was not monotonic
in the rate.

**Fix.** Each end of the span is held 64 steps (`drift_profile`): a fast drift is then at worst a
step of 15 % or 30 % of the delay that the loop must settle from before the next ramp, and the
search finds a finite rate for every mode that tracks (mode 0 at ss 2.0 GHz: 1,898 %/µs; a scan of
25 rates from 10 to 100,000 %/µs passed up to 2,154 and failed from 3,162 on).
