# The loop with the flow's logic delays: the model no longer agrees at ss 2.0 GHz

**What failed.** With the loop deck's logic delay taken from the routed logic (flow/logic_delays.json
of signoff sim 941fc56, flow: 256.35 ps at ss in place of the 150 ps budget), `signoff sim
signoff/boodle.toml loop --corner ss --at fin_ghz=2.0` (abfd3fa's tree) gives model_error_pct 48.56 %
(row model_agreement, at most 20 %) and R12's swept worst 50.76 % (row r12_step_sweep, at most
20 %). The loop still locks (26.62 cycles, 0.962 periods) and tracks (no failure); its static phase
error is 4.22 % (2.15 % in CI 8e38930) and its dither 9.49 % of T (3.67 %).

**Cause.** The code-path budget is broken (boodle:spec:flow_setup, docs/failures/
flow_code_output_delay.md): the code reaches the line about 335 ps after ck's fall (clk_sar 39 ps,
the logic 256 ps, LDRV about 40 ps), after the next launch at T/2 = 250 ps, so a decision's move
lands while the launched edge is in the line. The model moves the code before the launch.

**Fix.** None made: it is the flow's miss. Meeting the 150 ps budget (registers without
asynchronous reset on scode and band, or a design-review decision on the budget) would give the
loop back its settled code. The other loop points were not rerun with the flow's delays except tt
2.0 GHz (docs/flow.md).
