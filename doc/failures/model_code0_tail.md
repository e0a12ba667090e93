# Code 0's launches too close together moved cell 0's entry delay by 0.7 ps

**What failed.** The tables' code-0 run (model/tables.py, `code0_deck`: one launch a band at code 0,
the band levels moved between launches) was shortened by letting each band's levels move 60 ps
after the previous pulse's fall (C0_TAIL) and the warm-up launches follow each other 100 ps after
their falls, where 250 ps had been used. Scratch run at ss (build/scratch/ss2, 2026-12-21 14:10),
against the base's line runs (signoff sim model at ss, 51245c2): entry0 31.64 / 48.32 / 64.59 /
81.25 ps in bands 0-3 against 31.85 / 48.39 / 64.73 / 81.97 (band 3: -0.72 ps), and the replica
behind code 0 93.26 against 93.58 ps in band 0; 3950 iterations against 5023 with 250 ps.

**Cause.** Cell 0's entry delay depends on how long ago its previous pulse ended (its inner nodes
recover over some hundred ps); in the line runs the code-0 launch came at least 0.4 T after the
code switch and a whole period after the previous launch.

**Fix.** 250 ps after each fall (C0_TAIL, C0_WARM_TAIL): entry0 within 0.07 ps, OBUF, the spine and
the replica behind code 0 within 0.02 ps of the base's (scratch run ss2 before the change, and
signoff sim model at ss, b7f4d9f).
