# The replica was 11 to 21 ps slow because its copies saw the wrong edges

**What failed.** The first replica (dl_out -> pad R-C copy -> RX copy at 1/4 -> OBUF gate and driver
copy at 1/4 -> spine copy at 1/4 -> sample_range gate (a NAND2 stand-in) -> inverter -> fb) was
slower than the main path by 12.3, 21.2 and 7.2 ps at tt, ss and ff (2.5 to 4.2 % of T at 2 GHz;
the limit is 2 %), and the error grew faster than the delays over the corners. Scratch prototype
/tmp/boodle-rx/proto/rep2.py.

**Cause.** Per stage at ss: the RX copy's one-fin input inverter, fed by dl_out's slow edge through
5 kohm, took 18.8 ps against RX's 7.4 ps from the ideal source's sharp edge, while the OBUF copy,
fed by RX's sharp output, was 4 ps faster than OBUF on dl_out. Each copy saw the other's edge. The
wire loads of the 1/4 copies and the output inverter (the main path has no stage for it) added the
rest.

**Fix.** The copies in the order of the edges they see in the main path: OBUF's gate copy first, on
dl_out as OBUF is; the spine copy on the OBUF copy's output; the pad R-C copy (2 kohm, 0.75 fF) and
the RX copy (1/2) on the spine copy's output, a sharp edge as RX has; TCTRL's sample_range path on
the RX copy. The output inverter and the copies' wire loads are paid for by a lighter OBUF copy load
(0.5 fF for 20 fF / 4 = 5 fF): gate delays paid with gate delay, so the balance holds over the
corners.

**Run.** Scratch, with the NAND2 stand-in: +1.0, +1.1, +1.0 ps (tt, ss, ff). `signoff sim
signoff/boodle.toml replica` with TCTRL's own gate copied: -0.33, +0.11, -0.58 ps (0.07, 0.02,
0.12 % of T at 2 GHz).
