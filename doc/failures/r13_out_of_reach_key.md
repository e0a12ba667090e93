# r13_loop_cost's out_of_reach written as text: an error item in the sign-off run

**What failed.** CI 8e38930 (`.ci/run` on a clean clone) printed "error r13_loop_cost:
out_of_reach of r13_loop_cost: there is no file 1: trtol 4 ..." instead of the row's figures. The
verdict stayed SIGNOFF OPEN only because the row is on signoff/pending.

**Cause.** 0729a15 gave the project row `r13_loop_cost` an `out_of_reach` list of three sentences,
one per recorded attempt. signoff's spec page says "out_of_reach = [three attempts' records]";
signoff reads each entry as the path of a file that holds an attempt's record, not as the record's
text.

**Fix.** The key is removed (42366d8), so the row stands as a plain pending row with its reason,
as it did in CI 2f992f8. The attempts stay in failure note loop_cost_trtol. Giving the row its
`out_of_reach` again needs one record file per attempt; that is left for the release, where only
such rows may stand.
