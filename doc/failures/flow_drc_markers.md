# The flow: the KLayout DRC deck marks the routed logic

**What failed.** Row `flow_drc` (markers of the flow's KLayout deck, $FLOW_HOME/platforms/asap7/
drc/asap7.lydrc, on the routed GDS: at most 0). The flow run (signoff sim 941fc56, flow) gives 116
markers, although OpenROAD's detailed router ends with 0 violations of its own rules.

**Cause.** Two kinds. 90 markers lie in the routing of the top cell: M1.S.2 (35), M4.S.5 (32,
parallel run length on adjacent M4 tracks), M1.S.6 (14, corner to corner), V1.S.4 (7) and M4.S.3
(2): rules of the deck that the technology LEF the router reads does not carry. 26 lie inside the
kit's own cells and via definitions, once for each master and orientation: TIEHIx1 (LIG.LISD.S.7
8, V0.S.1 2), DFFASRHQNx1 (V1.S.4 4, LIG.SDT.S.8 2, V0.S.1 2), AO211x2 (GATE.ACTIVE.S.4 2), and
the power grid's vias (V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2: 5). DFFASRHQNx1 is the library's
only register with asynchronous reset, which every register of the logic has, and the TIEHI cells
tie the unused set or reset pin of each of them (349).

**Attempts.**
1. The stock flow (RVT, 50 % utilisation, PLACE_DENSITY 0.65; build/flow, SDC of 66d15e2): 91
   markers (M4.S.5 20, M1.S.2 17, M1.S.6 16, V1.S.4 14, LIG.LISD.S.7 8, V0.S.1 4, and the same
   cell and via markers).
2. 40 % utilisation and PLACE_DENSITY 0.55 with gate-level adders (RVT): the DRC did not finish
   inside the bench's first 15 minutes; not counted.
3. The same with LVT cells (the kept flow; signoff sim 941fc56, flow): 116 markers, 90 of them in
   the routing.

**What is left.** The cell markers need another register (or the kit's cells corrected), which is
the RTL's choice of asynchronous reset; the routing markers need the deck's spacing rules in the
router (a run-time copy of the platform with a technology LEF that carries them), which was not
tried.
