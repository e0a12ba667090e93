# tctrl: no operating point at ff with dynamic storage nodes

**What failed.** The first TCTRL had dynamic (unclocked-feedback) slaves in every flop and dynamic
latches, to stay under 220 devices. Its delay-probe deck (scratch, tracking from release, 2 GHz)
solved at tt and ss but not at ff: "Timestep too small; initial timepoint: trouble with node
x1.cn", after gmin and source stepping had failed. A reduced deck (an off pass gate feeding an
inverter) failed the same way at ff only.

**Cause.** At -40 C the kit's devices leak almost nothing, so a node held only by an off pass gate
has no usable conductance in the operating point, and the kit's BSIM-CMG thermal nodes add
singular rows of their own. The node floats to mid-rail and the inverter behind it sits at its
highest gain: Newton does not converge. (`.option rshunt=1e12` did not help; 1e9 does.)

**Fix.** Every storage node that holds while ck is low is static: slaves with a keeper inverter
and pass gate, synchroniser flops fully static. Only the state flops' masters and two latches stay
dynamic, and those are driven whenever ck is low, which is how every bench starts the clock. A
clock stopped low keeps the state; a clock stopped high for more than about 10 ns (ss, 125 C) lets
a master drift and the open slave follow it, which the logic's no_clock restart covers. Benches that hold TCTRL or SMP use
`.option rshunt=1e9` (1 nA at 1 V: 2 mV/ns on a 0.5 fF dynamic node, against their 0.5 ns hold).
The device count went from 210 to 218.

**Run.** `signoff sim signoff/boodle.toml tctrl --corner ff` now solves and passes
(protocol_errors = 0).
