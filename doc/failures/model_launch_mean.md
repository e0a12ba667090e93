# The model's launch delay was 1.3 ps late: a stimulus edge in the table's TCTRL run

**What failed.** The first tables at tt gave TCTRL's launch (ck rising to clk_edge rising) as
12.04 ps and the offset (decision edge less launch, plus SMP's aperture) as -1.58 ps, where the
tctrl bench has the decision edge matched to the launch within +0.25 ps. A 1.3 ps error in the
offset moves every decision of the model by as much (design review R12: a few ps flip a decision
near a code boundary). Scratch run of `model.tables.measure` at tt (07:33).

**Cause.** The table's TCTRL run reuses benches/replica.py's set-up, whose `track` source rises in
the middle of a cycle (2.2 T + 4 T after start); the one launch in that cycle came 19.9 ps after
ck, every other one 10.72 ps. The table took the mean of seven launches.

**Fix.** The table takes the median of the launches and of the decision edges and prints their
range (model/tables.py, `path_read`): launch 10.72 ps, offset -0.29 ps at tt.

**Run.** `model.tables.path_deck` at tt (scratch run of the same deck, 07:40).
