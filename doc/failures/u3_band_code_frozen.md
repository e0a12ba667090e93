# glitch_band: a manual band change at ss 2.0 GHz missed the 45 % with the code kept at 21

**What failed.** The first runs of the transistor bench of design review U3 (benches/glitch_band.py,
doc/u3_band_change.md), signoff sim of the working tree on 9fce7c3, glitch_band, ss
(`signoff sim /work/runs/u3/boodle_u3.toml glitch_band --corner ss -j 1 --out
/work/runs/u3/sim_ss`, 2026-12-22): MODE 3, band 0 -> 1 at 2.0 GHz while tracking at code 20/21,
the code kept at 21 through the change as rule U3 then read (the code froze at e0 and walked to
MAN_CODE one bit a step after e3). Row `u3_min_pulse` missed: **42.31 % of T** (>= 45), every
high pulse at the spine after the gate reopened (42.31 to 42.36 %). The order itself held: the
gate shut 0.81 ns before the band bits moved, no runt reached `clk_out` or the spine, and the
first pulse after the reopening was as wide as the ones after it. The ff point (sim_ff, 1.0 GHz,
band 3 -> 0) met with 46.30 %.

**Cause.** The line, not the order. Band 1 at code 21 is 849.5 ps at ss (the bench's own figure;
line + replica 948.8 ps from model.tables' band-1 line run, 1.9 T): a delay near two periods.
Each cell's larger load narrows the 250 ps high phase a little, and over that many cells it
reaches `dl_out` at 39.36 % of T (band 0 at the same code: about 50 %); OBUF and the spine stand-in
add about 3 %. The longer the band, the worse: band 2 at code 21 (sim_ss_b2) 16.84 % at the
spine, 14.20 % at `dl_out` with a peak of 79 % of vdd; band 3 (sim_ss1) no pulse out of the line
at all (the high phase dies out in the line by cell 6). The same order with the code at 8/9, where
band 1 is 391.6 ps (sim_ss_b1_c8), met with 46.31 %, 48.58 % after the reopening. A rule that
reopens the gate on the old code in the new band reopens it on a line that may not carry the
clock; the code's walk to MAN_CODE afterwards runs with the gate open.

**Fix.** The logic loads MAN_CODE together with MAN_BAND at e1 (rtl/boodle_ctrl.sv, S_MB_OFF:
band and code load whole while the acquisition step's `rst_dcdl` empties the line and the gate is
shut); nothing walks after e3. The bench follows: the code at e1 changes to a chosen MAN_CODE
(`code_to`) as one thermometer change with the band bits; at ss it is band 1's code 9 (line +
replica 489.0 ps, nearest 500 ps). Run again as signoff sim of b8aeeef's working tree,
glitch_band, ss (/work/runs/u3/sim2_ss): 45.57 % of T, met; the narrowest pulse is steady
band-0 tracking's low phase before the change, and after the reopening the pulses are 48.56 to
48.61 % high. A MAN_CODE far past a period in its band narrows the clock whatever the order: the
(band, code) region MODE 3 can promise is still to be mapped (doc/u3_band_change.md, "What is left
open").
