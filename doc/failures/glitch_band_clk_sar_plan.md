# glitch_band: the clk_sar plan went stale with U9's RX

**Seen.** After RX's input stage went from 4 / 4 to 16 P / 20 N fins (design review U9), glitch_band
at ss stopped with "clk_sar lies 6.30 ps from the sources' plan (limit 5 ps): D_CLK_SAR[ss] is
stale" (signoff sim f214165, glitch_band, ss). Its figures were printed, but the run was void.

**Cause.** The bench places the logic's output changes from a fixed source-fall-to-clk_sar delay
for each corner (D_CLK_SAR). The faster RX moved clk_sar 5.9 ps earlier at ss and 3.6 ps earlier
at ff. The run's own check (5 ps) caught the change at ss.

**Fix.** D_CLK_SAR at ss is now 50.6 ps, the measured clk_sar. The rerun gives an error of 0.40 ps,
and u3_min_pulse is 45.65 % of T (signoff sim c398fec, glitch_band, ss; 45.65 % in the clean-clone
CI of b3c2c56). ff keeps 33.8 ps: its check passed at 3.61 ps. tt was not run. The plan is still
a table typed by hand. Measuring clk_sar in a short run before the deck is written would remove
it, but that was not done.
