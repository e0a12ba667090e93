# U6: an unannounced step just after the verify holds lock at two periods

**Failure.** Row `u6_wrong_lock_hold` (at most 9.3 cycles) missed at every corner: the model's
sweep of unannounced steps during acquisition (110 grid pairs, 24 step positions) holds `lock` at
a wrong period past the bound in 21 / 23 / 29 of 2,640 runs at tt / ss / ff, to the run's end
(11,383 cycles) in the worst (signoff sim b8aeeef, `model`, tt, ss, ff).

**Cause.** Two kinds. A step from 1.0 to 1.2 GHz up to 1.8 to 2.0 GHz that lands in the verify
step's C2 or C3, after its decision, leaves `lock` rising at 1.5 to 1.84 periods of the new
frequency; tracking walks to two periods, a stable lock of the DLL, and the frequency monitor
takes its reference from the first clean window at the new frequency, so nothing restarts it.
Steps landing in the SAR's last step or the verify's C1 give wrong locks held 24 to 27 cycles:
the model's tracking window (from the falling `ck` of C1) sees the first decisions alternate, so
MODE 0's four equal updates after lock do not come. cocotb's TCTRL stand-in decides on the loop
delay alone and shows 9.0 cycles for `unannounced/r1_sar_2p0_to_1p0`.

**Fix.** None yet; the row is on `signoff/pending` (`boodle:spec:u6_wrong_lock_hold`) with one
attempt, the rule itself. Candidates: a check of the band and code at lock against the first clean
window's count (band search picks band 3 only below about 1.3 GHz), or a reference taken across
the acquisition. The input contract puts these steps outside the IP's use (datasheet, section 19).
