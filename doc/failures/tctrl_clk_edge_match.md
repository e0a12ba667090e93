# tctrl: clk_edge over budget at ss, and a decision edge that did not track it

**What failed.** The first sizing (clock-gate NAND 4/3 fins, driver 8/12 fins into the 32 line
entries, 128 fins) gave, in the scratch delay-probe deck (tracking, 2 GHz): clk_edge 19.8 ps at tt
and 25.4 ps at ss (budget 20 ps at ss), with the decision edge 5.6 to 6.2 ps ahead of it at every
corner. A driver of 14/24 fins brought clk_edge to 16.9 ps at ss, but the gap between the two
edges then moved over corners: -1.8, -1.4 and -2.2 ps (tt, ss, ff), and with the wire loads
doubled (wire_ff = 0.3) at ss it grew by 2.2 ps (scratch deck, the later netlist: +0.31 -> +2.52 ps).

**Cause.** The decision path (ckc inverter, NOR z, NOR sample_range) was built from 1 to 6-fin
gates whose nodes carry as much wire capacitance (0.15 fF, scaled by c_spread 0.85 to 1.15) as
device capacitance, while the clk_edge path drives 8 fF of gates. Its delay therefore scaled with
c_spread on top of device speed (x1.76 from ff to ss against x1.50 for clk_edge) and with the wire
load.

**Fix.** Both paths are sized so that device capacitance dominates every node: pass gate 12/12,
NAND 20/12, driver 16/32 on the clk_edge side; ckc 6/6, z 4/12, sample_range NOR 8/12 on the
decision side. The two paths keep one N stack and one single P (clk_edge) against one P stack and
one single N (sample_range), and the pass gate partners the ckc inverter as a phase splitter.

**Run.** `signoff sim signoff/boodle.toml tctrl` at tt, ss, ff (2 GHz) and at ss with
`--at wire_ff=0.3`, final netlist: sr_match_signed_ps = +0.25, +0.74, -0.15 ps (tt, ss, ff) and
+1.80 ps at ss with doubled wire loads (it was +2.52 ps before); clk_edge_delay_ps = 13.48 ps at ss.
