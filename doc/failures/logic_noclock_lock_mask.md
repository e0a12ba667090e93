# The clock's return: lock held low until pclk saw the restart

**Failure.** Testbench, part "monitors" (branch logic, before commit bafc5bc): the input stopped
2 µs while tracking at 1.5 GHz and came back at 1.8 GHz; the logic restarted and its sequencer
locked at the eighth `clk_sar` after the restart edge, but the `lock` pin rose at the thirteenth
(53.9 input cycles after the clock's first edge).

**Cause.** NO_CLOCK masked `lock` (and held `range_err` and `oe_clr`) until the `pclk` domain
cleared it, and it cleared only when the acknowledge of the clock's return had come back through
two `pclk` flops: about three `pclk` cycles (26 ns) after the `clk_sar` domain had taken the return,
longer than a whole acquisition at 1.8 GHz (14 ns).

**Fix.** The `clk_sar` domain takes the return itself (NO_CLOCK's toggle through two `clk_sar`
flops; the second edge after the return raises the one-shot and drops `lock` and `oe`), and the
pins see NO_CLOCK only until that edge: `nocl_live = nocl_q & (nc_ack_q ^ nc_tgl_q)`. The two
flops change in turn and rarely, and `lock` is low when the comparison moves, so the pins do not
glitch. The STATUS bit still clears in `pclk` a few cycles later. Lock now comes at the eighth
`clk_sar` after the restart edge (37.3 cycles from the clock's first edge at 1.8 GHz, commit
bafc5bc).
