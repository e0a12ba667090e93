# oe_clr did not shut OBUF's gate at once at ss

**What failed.** `signoff sim signoff/boodle.toml obuf --corner ss`, first version: obuf_gate_ok = 0.
oe_clr, raised in the middle of an output pulse, took out below vdd/2 62.2 ps later (the bench's
limit is 60 ps), and out was still above 0.1 vdd 60 ps after oe_clr, so the bench also read "out
rose while oe_clr was high".

**Cause.** The second retiming flop's output NOR (minimum, one fin a device) drives the gate's
enable: 20 fins of NAND gate (4 P + 16 N). The clear path is that NOR's pull-down.

**Fix.** The second flop's output NOR has 4-fin pull-downs (the oe_clr one and the data one) and a
2-fin PMOS stack (en rises after in falls, with half a period to do it). The first flop stays at
minimum.

**Run.** obuf after the fix: obuf_clr_ps = 45.4 (ss), 33.3 (tt), 25.5 (ff); obuf_gate_ok = 1 at each.
