# Doubled wire loads: the line bench's transient caps cut the slow corner's edge

**What failed.** The first doubled-wire-load run of the line bench (`signoff sim
signoff/boodle.toml line --corner ss -D wire=2`, 2026-12-21, the tree of 6ecbbfb before the fix)
stopped with "bench error: band 0 fb: no rise crossing of 0.333 V after 863 ps": every line row at
ss gave no value.

**Cause.** The cost cut of the line bench (docs/cost.md, line) caps each band's pass transient at
the slow corner's length at 1x wire loads with 5 % and 30 ps to spare (TSTOP_PASS, band 0: 930 ps,
fb 0.70 ns after the launch at 150 ps at 1x). A `stop when` on fb's crossing ends each transient; the cap is only there for
a run whose fb never crosses. At 2x the line is 17 % slower at ss (band 0, code 31: dl_out at 863
ps) and fb comes after the cap. The dcdl_cell bench has caps of the same kind (TSTOP, the last
crossing at 1x ss with 5 % and 30 ps); its band 3 would leave 120 ps for a 745 ps chain that grows
by about 17 %.

**Fix.** Both caps are multiplied by the run's wire-load factor (`Corner.wire_factor` in
benches/common.py, read from the header's spice/wire_xN.spice include; 1 in the sign-off): at 2x
the caps double, and the stop still ends each transient at its last crossing, so the count grows
only with the longer delays. At 1x the decks are unchanged: the decks the fixed benches write at
ss (header and netlist of CI run 2f992f8) equal that run's line_pass.sp and dcdl_cell.sp but for the
two lines run_ngspice appends.

**Run.** After the fix: signoff sim 6ecbbfb, line, ss, `-D wire=2`: every row at ss measured,
21.84 M evaluations (20.39 M at 1x).
