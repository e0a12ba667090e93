# tctrl_cases: the stopped clock aborted at long steps, and a settle counted as a runt

**What failed.** The clock-stop case of the tctrl_cases bench runs the 1 us with ck held high as a
run of its own (node voltages carried over by `wrnodev` and `.ic`), at steps of up to 1 ns, since
the tctrl bench's 10 ps would cost about 50 M evaluations for the stop alone. At tt it aborted
("timestep too small ... xdut.cn") 221.7 ns into the stop at 1 ns and at 300 ps; with the stop
begun one cycle earlier (C2 of the tracking step) it aborted at 198.3 ns at 100 ps, 50 ps and with
Gear at 100 ps. In the first ss run, clock_stop_errors was 1: smp_en, left at 0.44 V by
the stop, fell at the return past 50 % and 25 % of vdd without having crossed 75 %, which the
tctrl bench's runt rule counts.

**Cause.** While ck is stopped, the dynamic masters drift. Near 198 ns at tt, R's master stood at
0.35 V and the nodes hs and z of the output gates were moving through their thresholds (hs 0.20
to 0.36 V, z 0.70 to 0.58 V in the last 7.5 ns). A gate tipped over by the drift regenerates from
rest, and the first long step into that fails Newton, as in tctrl_cost_steps. The abort time did
not move with the step, so the step was not what set it. The runt was the first movement of an
output that the stop had left between the rails, not a pulse.

**Fix.** The stop runs in 25 ns segments at steps of up to 100 ps, and a segment that aborts is run
again at the tctrl bench's 10 ps (the aborted run's evaluations are counted). At tt two of 40
segments did, at ff one, at ss none (signoff sim 0d08f77, tctrl_cases). The runt check between the
return and the first clk_sar starts at each output's first rail after the return. The levels at
the end of the stop are printed (smp_en 0.44 V at ss), and the protocol check from the first
clk_sar on is the tctrl bench's, unchanged.
