# A pass cell's delay depended on the level of clk_edge

**What failed.** The line bench's per-cell table at ss, band 3, showed two pass delays for the
rising edge: 77.0-77.3 ps for cells 30 to 24 and 73.3 ps for cells 23 to 0. The edge crossed cell
24 at about 0.9 ns, when the bench's clk_edge pulse fell: a pass cell was 5 % slower while
clk_edge was high. In tracking clk_edge is the running clock, so the delay of a code would have
depended on how much of its path lies in the first half-cycle after the launch, and the table
(measured with one pulse) would not be the line's delay in the loop.

**Cause.** The entry pull-down was `x - Nne1(clk_edge) - ne - Nne2(scode) - vss`. In a pass cell
scode is low and Nne2 off, so ne floats; with clk_edge high Nne1 joins ne (its channel, Nne2's
drain, a wire load) to x, and x falls more slowly.

**Fix.** The stack's order reversed: `x - Nne2(scode) - ne - Nne1(clk_edge) - vss`. In a pass cell
Nne2 is off at x whatever the clock does. The band load was re-sized after it (the rising pass
delay fell by about 1.5 ps a cell in every band): band switches 20 and 40 fins, capacitors 92 and
184 fins.

**Run.** `signoff sim signoff/boodle.toml line --corner ss` (line_table.csv, band 3, before the
change); dcdl_cell at tt, ss, ff and line at tt, ss, ff after it.
