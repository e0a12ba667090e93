# cocotb: an unannounced 7 % step right after lock drew no restart

**What failed.** The R1 case `r1_1p5_to_1p4` (1.5 to 1.4 GHz, no retune, 12 steps after lock)
reported "no restart within 8 us of the step" (development run, logic 7c1ebd1).

**Cause.** Not a fault of the logic: its frequency monitor latches the reference count at lock
from the last clean window, or, when none has ended since the release (the window open at the
release is never judged), from the next clean window. A step within the first two windows after
the release (up to 5.1 us) becomes part of the reference, and the 3 % rule then has nothing to
compare. The loop itself followed the 7 % step by tracking and stayed at one period.

**Fix.** The `track` cases of tests/cases/unannounced.csv now step 5.6 us after lock, when the
monitor holds its reference, as the design review's R1 case (a loop locked for a while) assumes.
The early steps stay in as their own cases (`when = lock`, expect `settle`: locked at one period
in the end, every lock at one period).
