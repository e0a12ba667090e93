# OBUF was slower than 30 ps from a weak line output

**What failed.** The first OBUF (gate NAND2 with 8 P and 12 N fins, driver 32/32) measured from a
stand-in of the line's output (a NOR2 of 2 fins, the first cell drawn) took 31.7 ps at ss from
dl_out's 50 % crossing to out's, and 35.2 ps when dl_out also carried the replica's pad R-C copy
(1.2 fF): the budget is 30 ps. dl_out's rise at ss was 37 to 59 ps (20-80 %), and a gate with
a mid-rail threshold waits for it. Scratch sweeps in /tmp/boodle-rx/proto (t9.py).

**Cause.** OBUF's input must be about 1 fF for two stages to drive 20 fF in 30 ps at ss (a
four-stage buffer from a small input is 32 ps or more), and the line's output gate is weak.

**Fix.** Two stages kept, the gate NAND skewed: 4 P fins, 16 N fins a device in its stack, so it
switches low early on a slow rising `in` (the aligned edge); the falling edge pays (35 ps at ss; out's
duty 52.7 % at ss). The replica takes dl_out through its copy of this gate at 1/4 (5 fins) and not
through a pad R-C copy, so dl_out carries OBUF's 24 fins and 5 more. The line's last cell was later
sized up by its designer (NOR2 PMOS 8 + 8, NMOS 4).

**Run.** `signoff sim signoff/boodle.toml obuf --corner ss`: obuf_delay_ps = 24.1 from a stand-in of
the cell's pass path in band 0; 29.0 ps from the real last two cells in band 3 (slowest dl_out edge;
a scratch run of the obuf bench with dcdl_cell in its cells and band = 3).
