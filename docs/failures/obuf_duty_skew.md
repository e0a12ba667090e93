# OBUF's output duty was 52.9 % at ss, and the first two fixes broke another figure

**What failed.** OBUF's out (into 20 fF and the spine stand-in, dl_out from the line's last two
cells, band 0) had a duty of 52.13 / 52.93 / 51.69 % at tt / ss / ff, 2.0 GHz (`signoff sim
signoff/boodle.toml obuf --corner C -j 1` at 2f992f8): above the 52 % that rx_duty allows, at tt and
ss. The new row `obuf_duty` (48 to 52 %, every corner) would have failed.

**Cause.** OBUF, not the line: dl_out's own duty is 50.4 to 50.6 %. The gate NAND was skewed
(PMOS 4 fins, NMOS 16 + 16) so that its low threshold takes dl_out's slow rising edge early. The
same threshold takes the falling edge late, and the 4-fin pull-up then lifts g slowly into the
driver's 64 fins: out fell 36.6 ps after in against 25.1 ps for the rise at ss, 11.5 ps (2.3 % of
T) of extra high time.

**First fix, failed.** Pull-up 4 -> 8 fins alone (a299b36): duty 50.59 / 50.74 / 50.53 %, but the
higher threshold waits longer on the slow edge. With dl_out from band 3 (the slowest edge,
`--at band=3`, ss) out rose 33.54 ps after in, over the 30 ps budget (28.93 ps before); its duty
47.78 %, since dl_out's own duty there is 45.2 %.

**Second fix, failed.** NMOS stack 16 + 16 -> 20 + 28 with the 8-fin pull-up (5335cf1): band 3
rising 27.06 ps, band 0 duty 51.09 / 51.39 / 50.95 %, but `obuf_gate_ok` 0 at ss: oe_clr shut
the gate in 50.3 ps (45.5 before) and out was still above 10 % of vdd 60 ps after oe_clr.
flop 2's NOR pulled en low through its 4-fin clear device against 32 gate fins instead of 20, and
the 4-fin `en` PMOS lifted g against the larger stack.

**Fix** (dedcf71). The clear path sized for the larger gate: the NOR's clear pull-down 4 -> 6
fins, the gate's `en` PMOS 4 -> 6 fins. At ss obuf_clr_ps 38.91, obuf_gate_ok 1; obuf_delay_ps
15.90 / 23.45 / 11.17, out_duty_pct 51.10 / 51.39 / 50.95 (tt / ss / ff); band 3 at ss 27.06 ps and
49.50 %; oe_runt at ss 53.56 % / 101.80 %, 0 bad of 120. The replica's 1/4 copy of the gate
follows (PMOS 2, NMOS 5 + 7). dl_out carries 8 more gate fins (28) and the replica's copy 3 more.

**Runs.** Scratch sweeps of the obuf bench's deck (its cells with OBUF's fins changed, tran cut
to 6.2 ns for the duty, whole for the clear) in /tmp/cells_duty, ss band 0 and band 3, ss3 for
the clear; then `signoff sim` of obuf at tt, ss, ff at a299b36, 5335cf1 and dedcf71.
