# Doubled wire loads: transient caps and ends set at 1x cut the slow corner's edges

**What failed.** The first doubled-wire-load run of the line bench (`signoff sim
signoff/boodle.toml line --corner ss -D wire=2`, 2026-12-21, the tree of 6ecbbfb before the fix)
stopped with "bench error: band 0 fb: no rise crossing of 0.333 V after 863 ps": every line row at
ss gave no value.

**Cause.** The cost cut of the line bench (doc/cost.md, line) caps each band's pass transient at
the slow corner's length at 1x wire loads with 5 % and 30 ps to spare (TSTOP_PASS, band 0: 930 ps,
fb 0.70 ns after the launch at 150 ps at 1x). A `stop when` on fb's crossing ends each transient; the cap is only there for
a run whose fb never crosses. At 2x the line is 17 % slower at ss (band 0, code 31: dl_out at 863
ps) and fb comes after the cap. The dcdl_cell bench has caps of the same kind (TSTOP, the last
crossing at 1x ss with 5 % and 30 ps); its band 3 would leave 120 ps for a 745 ps chain that grows
by about 17 %.

The model's tables (model/tables.py, benches model and logic) failed the same way
(signoff sim 8e4bea7, model, ss, `-D wire=2`: "code 0, band 3: fb: no rise crossing of 0.333 V
after 3127 ps"): the code-0 run ends C0_MEASURE (0.22 ns) after the last band's launch, set from fb
at 0.18 ns after the launch at ss, band 3, at 1x; its launches' high time (C0_HIGH, "past every
crossing measured") and tail are of the same kind.

**Fix.** Both caps are multiplied by the run's wire-load factor (`Corner.wire_factor` in
benches/common.py, read from the header's spice/wire_xN.spice include; 1 in the sign-off): at 2x
the caps double, and the stop still ends each transient at its last crossing, so the count grows
only with the longer delays. The model's code-0 plan multiplies C0_HIGH, C0_TAIL and C0_MEASURE by the same
factor (4df3dcc). At 1x the factor is 1 and the decks are unchanged: the decks the fixed benches write at
ss (header and netlist of CI run 2f992f8) equal that run's line_pass.sp and dcdl_cell.sp but for the
two lines run_ngspice appends.

**Runs.** After the fixes, every row of these benches was measured at 2x: signoff sim 6ecbbfb,
line, tt / ss / ff, `-D wire=2` (21.84 M at ss against 20.39 M at 1x); dcdl_cell at ss (6ecbbfb),
tt and ff (4df3dcc); model at ss (4df3dcc), tt and ff (066f19f). The other benches run at 2x so far
needed no change (doc/wire_loads.md lists them); oe_runt, logic and the loop at ff were not run
at 2x, and may hold windows of the same kind.
