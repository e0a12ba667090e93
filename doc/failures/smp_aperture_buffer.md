# smp: aperture offset of +16.8 ps with a buffered data input

**What failed.** `signoff sim signoff/boodle.toml smp --corner ss` gave aperture_ps = 16.83 ps
(budget |3| ps) and early_valid_ps = 83.3 ps with the first netlist.

**Cause.** That netlist fed sample_range to the flop's master through two inverters (meant to match
the clock gate's NAND and inverter). But a falling data edge is blocked by the master's N pass
device, whose gate is gclkb, the clock-gate NAND's output: one gate after fb. The data path was
two gates longer than the closing edge, so fb could come 17 ps after the decision edge and still
read early.

**Fix.** sample_range drives the master's pass gate directly: the data path is the pass gate and
the master node, the closing path one NAND; the two nearly cancel at every corner. Four devices
fewer (52).

**Run.** `signoff sim signoff/boodle.toml smp --corner ss`: aperture_ps = -0.20 ps,
early_valid_ps = 64.8 ps (tt +0.09 ps, ff +0.16 ps).
