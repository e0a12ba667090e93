# Band 0 did not reach 2 GHz at ss once the replica was measured

**What failed.** The first sized cell (band 0 at 16.3 ps, band 1 at 34 ps a cell at ss) met the
plan's targets, T - t_replica with the plan's replica of 170 ps at ss. The measured replica is
78-85 ps at ss (45-49 ps at ff), so the line must give 423 ps at 2 GHz and 915 ps at 1 GHz at ss.
The line bench (ss) then chose band 1 at 2 GHz (band 0 reached 418 ps at code 24) with a 33 ps
step, and band 2 at 1 GHz with a 52 ps step: LSB/2 of 3.3 % and 2.6 % of the period against the
2 % that the static phase error budget gives it.

**Cause.** The bands were sized from the plan's replica delay; the real target is 9-11 % of the
period larger.

**Fix.** Band 0 slowed to 18-19 ps a cell at ss (AOI pass devices 3 fins, the NOR at 3 and 6
fins, larger band switches whose open drains load band 0), the capacitor unit re-sized so that
band 1 reaches 1 GHz at ss at code 24 with margin and band 3 reaches 1 GHz at ff; the last sizes
(switches 20 and 40 fins, capacitors 92 and 184) came after the clock-dependence fix (failure note
"A pass cell's delay depended on the level of clk_edge"). The line bench at ss now picks band 0 at
code 20 for 2 GHz and band 1 at code 21 for 1 GHz; at ff band 3 at code 19 for 1 GHz; band 0's
step at ss is 17.9-18.2 ps.

**Run.** `line` through the bench script at ss before the re-size (cover_margin_pct 19.3, band
1 at code 10 for 2 GHz); `signoff sim signoff/boodle.toml line --corner tt,ss,ff` after.
