# Doubled wire loads: the band-0 step passes 20 ps at ss (line_lsb0, r6_cell_lsb0)

**What failed.** With every wire load doubled (`-D wire=2`, 0.3 fF x c_spread on every net), the
band-0 step at ss is over its 20 ps bar:

| row (bench) | 1x, ss (CI run 2f992f8) | 2x, ss (signoff sim 6ecbbfb, -D wire=2) | bar |
|---|---|---|---|
| line_lsb0 (line: mean band-0 step over codes 2-29) | 17.96 ps (17.94-18.22) | 21.09 ps (21.00-21.30) | <= 20 |
| r6_cell_lsb0 (dcdl_cell: band-0 pass delay) | 18.02 ps | 21.12 ps | <= 20 |

At tt and ff the step stays under the bar at 2x (line: 15.03 ps tt, 11.09 ps ff). Every other
line row holds at 2x at all three corners (range_cover 17.37 % of T at ss, band_overlap 88.8 %
and more, b3_c24 1166 ps at ff). At 2x the 2 GHz lock at ss is in band 0 at code 16 (code 20 at 1x):
LSB/2 = 2.1 % of T against the 2 % that the static phase error budget gives the step.

**Cause.** The band-0 step is the cell's pass delay with the band switches open: two stages (the
AOI's pull-down into x, the NOR into dout), each driving a wire load besides its gates. Doubling
the wire adds 0.17 fF at ss on both nets and 3.1 ps (17 %) to the step; the bands' capacitors are
not wire, so band 3's step grows 8 % only (78.2-79.6 -> 84.7-85.9 ps).

**What a fix costs (estimates from the two runs, not simulated).** The step at ss is held from
both sides: at 1x band 0 must reach the 2 GHz target at the band search's code 24 down to 1.95 GHz
(design review R6's sweep): d_b0(24) >= 1000/1.95 - 90.1 = 422.7 ps. With d(24) = 25.55 x the step
at 1x (63.7 ps at code 2, 17.96 ps a step), that is a step of at least 16.5 ps at 1x ss. At 2x the
step must be at most 20 ps, 1.174 x the 1x step: at most 17.0 ps at 1x ss. The cells can be
resized into a window of 16.5 to 17.0 ps (3 %; now 17.96): the first sized cell (4-fin pass
devices, a smaller NOR and band switches) gave 16.3 ps at ss (failure note line_replica_band0),
just under it. Inside the window there is no margin left for mismatch (line_step 1.22 LSB) or for
the replica's own growth at 2x (doc/failures/wire2x_replica_tracking.md). Moving the band search from code 24 to 26 widens the window to 15.3-17.0 ps (d(26) = 27.55
steps) at the cost of two codes of headroom at the top of each band (R8's drift runs to re-run),
the logic, the model's tables and cocotb's cases. No fix is made on this branch (cells are on
branch cells).

**What holds meanwhile.** The locked row static_phase_error (at most 6 % at ss) is judged by the
loop bench, not by this budget row: at ss, 2.0 GHz it is 4.04 % of T at 2x (signoff sim b3dd75e,
loop, `-D wire=2`; 2.149 % at 1x, CI run 2f992f8), lock at 26.43 cycles, no tracking failure. Most
of the rise is the replica's (doc/failures/wire2x_replica_tracking.md), not the step's.
