# The table's line run aborted at its last time point when it ran longer

**What failed.** To take the falling delay of code 0, the line run of each band (model/tables.py,
`line_deck`) was lengthened from half a period after the code-0 launch to 0.85 T, then to T after
it. At tt, band 3 both aborted at exactly the run's end time ("Timestep too small; time =
5.15e-09" and "time = 5.3e-09", trouble with a 0 V source's branch, 202 iterations at the last
time point); a run to 1.5 T after the launch did not. Scratch runs of `tables.line_deck` at tt.

**Cause.** Not found: the circuit is quiet at those times (the code-0 pulse has left the line and
the replica); the step collapses at the final time point only. The replica's MOS trim capacitors
have aborted this kit's runs with a 2 ps largest step before (linelib, TMAX).

**Fix.** The run ends half a period after the code-0 launch, as in the runs that passed at every
corner and band, and the table leaves code 0's falling delay unmeasured (NaN; the loop never
locks or tests at code 0). The falling delays of codes 1-31 come from the first pulse's fall,
inside phase A.

**Run.** `signoff sim signoff/boodle.toml model --corner tt, ss, ff` at the commit named in
doc/model.md.
