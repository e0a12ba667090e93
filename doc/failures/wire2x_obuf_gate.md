# Doubled wire loads: obuf_gate read the cleared pulse's falling tail as a rise

**What failed.** `signoff sim signoff/boodle.toml obuf --corner ss -D wire=2` (6ecbbfb, 2026-12-21)
gave obuf_gate_ok = 0 ("# gate: out rose while oe_clr was high"); every other gate test passed
(the expected pulses, each whole, nothing between them; out fell through vdd/2 48.1 ps after
oe_clr's rise, within the 60 ps CLR_PS).

**Cause.** The bench checked "out stays low" as "out under 10 % of vdd at every point from
CLR_PS (60 ps) after oe_clr's rise until oe_clr falls". At 2x the cut pulse's fall is slower
(obuf_clr_ps 48.1 against 45.3 at 1x), and its tail was still at 0.086 V (13 % of vdd) 60.4 ps after
oe_clr, falling: 0.020 V at 70 ps, 0.005 V at 80 ps, 0 from 200 ps (replayed from the run's
obuf.dat). At 1x the same tail is at 0.060 V (9 %) at 60 ps. Nothing rose: the check measured the
fall's tail, not a rise.

**Fix.** benches/obuf.py: once out's fall has passed 10 % of vdd, it may not come back above it
until oe_clr falls; a fall that never reaches 10 % fails. "Shuts at once" stays the vdd/2 crossing
within CLR_PS, as doc/rx_obuf.md says (the obuf section). The bench prints the time to 10 % as a comment. The
check starts where out first reaches 10 %, so where that comes before CLR_PS it starts earlier
than before.

**Runs.** Before: the 2x run above. After (signoff sim c72bd84, obuf, 2.0 GHz): ss at 1x,
obuf_gate_ok 1, out under 10 % of vdd 60.0 ps after oe_clr, every figure as in CI run 2f992f8
(obuf_delay_ps 25.0725, obuf_clr_ps 45.3265, 4.07393 M evaluations); ss at 2x, obuf_gate_ok 1,
63.2 ps, obuf_clr_ps 48.06; tt at 2x, obuf_gate_ok 1, 44.0 ps.

**The fix was an eased check, and is undone.** The mended check ("once out has passed 10 % of
vdd it may not come back") no longer bounded when out must be under 10 %: a tail at 13 % of vdd
60 ps after oe_clr, or one that took 200 ps, passed. That loosened an assertion of the row
obuf_gate, so benches/obuf.py is back to the original bound (under 10 % of vdd from CLR_PS, 60 ps,
after oe_clr's rise until oe_clr falls) and only prints the time out first reaches 10 %. With it
(signoff sim f24eb5a, obuf, ss, 2.0 GHz): at 1x obuf_gate_ok 1,
out under 10 % 60.0 ps after oe_clr (no margin to the 60 ps bound), every other figure as in CI
8e38930; at 2x (`-D wire=2`) obuf_gate_ok 0, 63.2 ps: **obuf_gate misses at doubled wire loads at
ss**. The 2x table (doc/wire_loads.md, from the whole 2x run of 8e38930) was made with the eased
check and shows obuf_gate met at 2x; that entry is wrong, and the datasheet's wire-load section says
so. What a fix costs: the clear path of OBUF's gate (oe_clr's pull-down and the gate's en pull-up,
4 fins each) at 6 fins brought out's fall to 50.3 ps at ss at 1x on a larger gate (failure note
obuf_duty_skew, dedcf71); not tried on the present gate.

