# The model's loss of lock came one decision later than the logic's

**What failed.** model/loop.py started tracking with no run of equal updates (`run = 0`), so a
loop that only ever read early after lock lost lock at its 8th tracking decision. The logic
(rtl/boodle_ctrl.sv, S_VERIFY) counts the verify's move F → R as the first update of the run
(`run_d = 1`, `last_d = 1`; doc/registers.md, "the verify's move counts as the first") and loses
lock at the 7th. Found by reading the two side by side while adding the tracking modes (issue 7,
part 2); no bench had compared the two on a run that loses lock right after the verify.

**Cause.** The model's TRACK step counted decisions from the first tracking step; the logic's
choice ("Decisions taken where the project conventions are silent", doc/logic_loop.md) was not
carried over.

**Fix.** The verify's early decision sets `run = 1`, `last = up` (and a new MODE 1 window), and the
run now counts code updates, as the logic's does in modes 0 and 1 (`loop.track_update`). On the
tables of CI run 2f992f8 the model bench's announced, unannounced, range, R6 and R8-drift figures
are unchanged at tt, ss and ff (scratch runs at commit cb6a5cb); the cocotb group `modes` checks the
model's tracking against the logic's code at every launch.
