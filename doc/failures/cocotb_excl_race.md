# cocotb: "lock and range_err both high" from a race of the watcher

**What failed.** The cocotb bench's `clock_stop` cases reported "lock and range_err both high" at
the instant the activity monitor cleared NO_CLOCK (development run, logic 7c1ebd1, the model's
tt table).

**Cause.** The logic drives both outputs from one flop (`lock = lock_q & ~mon_err`, `range_err =
... | mon_err`): they change in the same time step. The watcher read `range_err` inside the
value-change callback of `lock`, before the simulator had updated `range_err` in that step, so it
saw the old value.

**Fix.** tb/loopenv.py's Watch judges the pair after `ReadOnly()`, when the time step has
settled. A real overlap (two outputs high across a time step) is still reported.
