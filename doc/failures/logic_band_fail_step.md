# A slowing step during band search halted the logic in BAND_FAIL at a frequency in range

**Failure.** Found while sweeping the position of an unannounced step for logic_r1_sar_step.md. With
the input stepping from 2.0 to 1.0 GHz after band search's second launch, or from 1.5 to 1.0 GHz
after the SAR's first launch, the SAR ended at R = 31 (every code early at the new, slower
frequency) in band 0 or 1, F = 30 was BAND_FAIL, and the logic halted with `range_err` high at 1.0
GHz. Nothing restarted it: the monitor restarts only from TOO_SLOW or TOO_FAST or while locked, and
loss of lock needs tracking. Cocotb cases added for it (`unannounced/r1_band_2p0_to_1p0`,
`r1_sar3_1p5_to_1p0`) on the logic of 51245c2: "not locked 8 us after the step" for both at tt, for
the first at ff (development runs, cocotb only, on the tables of signoff sim 51245c2 at tt and ff);
logic_tb's new check fails on it (2 failures; Icarus, outside signoff). On the model's tables, of
the 110 ordered pairs of the 1.0 to 2.0 GHz grid with the step after launch 1 to 7 (770 cases), 19
end in this halt at tt and 48 at ff (band 1), 20 at ss (band 0), all slowing steps (a script on the
tables of signoff sim 51245c2 at tt and ff and 68bfb94 at ss, not committed).

**Cause.** Band search leaves the loop in band 0, 1 or 2 only after it has judged code 24 late in
that band (band 1 at step 1, or band 0 or 2 at step 2). At one frequency the SAR then ends below 24;
R = 31 in such a band can come only from an input that slowed after band search. BAND_FAIL (a range
error) treated it as an input out of range.

**Fix** (commit 68bfb94). F = 30 in band 0, 1 or 2 counts as a failed verify: acquisition restarts
at step 1 (a second failure is BAND_FAIL, so the retries are bounded). No constant frequency takes
this path (it needs code 24 late and code 31 early in one band, seven codes apart), so at one
frequency the acquisition's steps and codes are the same as before, in cocotb and in the transistor
loop's co-simulated logic (by this argument; no transistor loop run was made). Planted fault
`band_fail_no_retry` (the retry tests band 3 instead of bands 0 to 2) fails logic_tb's check. Runs
at 68bfb94: signoff sim `logic` at tt, ss and ff: 155 cases, 1, 0 and 1 failures (the R1 SAR-step
case of logic_r1_sar_step.md at tt and ff), both new cases passing at every corner
(r1_band_2p0_to_1p0 takes the retry on all three tables, r1_sar3_1p5_to_1p0 at tt only: at ss and ff
its first acquisition locks within the case's 0.5 to 1.5 periods), every other figure as at 51245c2
(tt and ff) and as the cocotb chapter's ss figures; `logic_tb`: 0 failures of 221,999 checks. The 12
planted faults of tests/faults apply to the new logic (git apply and patch) and each fails logic_tb
(a copy compiled with Icarus, outside signoff).
