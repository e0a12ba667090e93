# The loop with the flow's logic delays: the model no longer agrees at ss 2.0 GHz

**What failed.** With the loop deck's logic delay taken from the routed logic (flow/logic_delays.json
of signoff sim 941fc56, flow: 256.35 ps at ss in place of the 150 ps budget), `signoff sim
signoff/boodle.toml loop --corner ss --at fin_ghz=2.0` (abfd3fa's tree) gives model_error_pct 48.56 %
(row model_agreement, at most 20 %) and R12's swept worst 50.76 % (row r12_step_sweep, at most
20 %). The loop still locks (26.62 cycles, 0.962 periods) and tracks (no failure); its static phase
error is 4.22 % (2.15 % in CI 8e38930) and its dither 9.49 % of T (3.67 %).

**Cause.** The code-path budget is broken (boodle:spec:flow_setup, doc/failures/
flow_code_output_delay.md): the code reaches the line about 335 ps after ck's fall (clk_sar 39 ps,
the logic 256 ps, LDRV about 40 ps), after the next launch at T/2 = 250 ps, so a decision's move
lands while the launched edge is in the line. The model moves the code before the launch.

**Fix.** None made: it is the flow's miss. Meeting the 150 ps budget (registers without
asynchronous reset on scode and band, or a design-review decision on the budget) would give the
loop back its settled code. The other loop points were not rerun with the flow's delays except tt
2.0 GHz (doc/flow.md).

**A trial that did not serve.** The model in the loop bench's agreement was given the deck's logic
delay (256.35 ps at ss, through model.loop.simulate's logic delay) in place of its 150 ps, a
scratch change on bdb96c7's tree: `signoff sim signoff/boodle.toml loop --corner ss --at
fin_ghz=2.0` then gave model_error_pct 57.97 % and the sweep 59.82 %, worse than 48.56 %. The
transistors' decisions still alternate one code a step (margins -11.1 and +19.4 ps), while the
model with a late code lags a step; the late code does not simply wait for the next launch in the
transistors. Reverted. The other five loop points were later run by CI ef6fbd8 with the flow's
delays: 3.69 to 5.09 %.
