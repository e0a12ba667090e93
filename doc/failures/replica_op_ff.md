# replica: the fast corner's operating point failed after TCTRL's held-flush change

**What failed.** `.ci/run` on a clean clone of 7411c33 (the merge of issue 6), empty HOME:
SIGNOFF FAIL with one error outside the pending list. The replica bench at ff, 2.0 GHz, exited
with 1: "singular matrix: check node n.xlc0t01.nc2#di", source stepping failed, "Transient op
failed, timestep too small" (the bench runs with gminsteps=0). The same bench had passed at ff on
the branch before TCTRL changed (branch cost, 09:33) and passes at tt and ss in that CI run.

**Cause.** The bench's deck holds the line's cells, whose MOS-capacitor band loads have internal
nodes with no DC path (pending `cell_dc_paths`). The operating point at ff converges or not with
the Newton path, which TCTRL's eight new devices changed. Re-enabling gmin stepping did not help:
dynamic gmin, true gmin and source stepping all failed at ff (`signoff sim ... replica --corner ff`,
the lead's run).

**Fix.** The replica bench now skips the operating point (`.tran ... uic`), as the startup bench
does: every node starts at 0 V with the supplies and sources at their t = 0 values, and the
bench's edges come after TCTRL's release, many cycles later. The cells' own DC paths
(`cell_dc_paths`) remain the real fix.

**Runs after the fix** (`signoff sim signoff/boodle.toml replica --corner C --at fin_ghz=2.0`, the
lead's runs on the merge with this change): ff replica_error_pct 0.095 %, power 19.5 uW (met);
tt 0.01495 % and 17.01 uW, ss 0.1423 % and 16.25 uW, the same to four digits as the operating-point
runs of the failing CI (0.01495 %, 0.1423 %).
