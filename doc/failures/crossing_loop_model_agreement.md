# Crossing A: the model no longer agrees with the loop at 2.0 GHz

**What failed.** The loop at crossing A (ss devices at -40 °C, 0.665 V, spreads 1.15; `signoff sim
signoff/boodle.toml loop --corner ss --at temp=-40 --at vdd=0.665 --at r_spread=1.15 --at
c_spread=1.15`, run by `make crossings` on c8e67ce, whose cells and benches are ec52c7c's) gives at
2.0 GHz model_error_pct 59.95 % (row model_agreement, at most 20 %) and R12's swept worst 62.98 %
(row r12_step_sweep, at most 20 %). The loop locks (26.61 cycles, 0.955 periods) and tracks with
no failure. Its static phase error is 4.72 % of T (at most 6 %) and its dither 11.57 % of T.

**Cause.** It is the miss listed as boodle:spec:model_agreement at ss (48.56 %, signoff sim
abfd3fa; doc/failures/loop_flow_delays.md), with the same cause. The loop deck takes the logic's
output delay by the corner's name, so crossing A has the slow Liberty corner's 256.35 ps
(flow/logic_delays.json; `delay=2.4785e-10` in the run's loop.sp). The code then reaches the line
after the next launch at T/2, while the model moves the code before the launch. After the phase
step the transistors go back to codes 11/12 (margins -10.8 and +20.6 ps, as before the step), and
the model settles on 12/13. The two differ by one code of band 1 all through the 8 decisions
(margin differences -23.5 to +35.7 ps against a 50 ps step). At A the band search takes band 1 at
2.0 GHz (code 11, steps 29.9 to 30.5 ps; line bench, crossing A). At ss the loop stays in band 0
(datasheet, section 12), whose step is 17.96 ps (line_lsb0, CI 8e38930). A one-code gap is
therefore a larger share of the step at A.

At crossing B (ff devices at 125 °C, 0.665 V) the fast corner's 136.46 ps logic delay lands before
the launch. There the model agrees: 4.42 % at 1.0 GHz and 3.43 % at 2.0 GHz, swept worst 11.54 %.

**Fix proposed.** No cell is changed. The fix is the one of boodle:spec:flow_setup: code outputs
within the architecture's 150 ps after `clk_sar` (doc/failures/flow_code_output_delay.md), and no
sizing of an analog block moves this row. Note that the deck's logic delay at A is the slow Liberty
corner's (0.63 V, 100 °C), not that of logic at -40 °C, so the run is pessimistic on the late code.
A loop deck that took the logic delay at the run's own temperature and supply would need a Liberty
corner at 0.665 V and -40 °C. The ASAP7 Liberty files on this machine are at SS, TT and FF only.
