# OBUF's output duty misses 52 % at tt and ss; the sizing that met it made the model's ff runs abort

**What failed.** OBUF's out (into 20 fF and the spine stand-in, dl_out from the line's last two
cells, band 0) has a duty of 52.13 / 52.93 / 51.69 % at tt / ss / ff, 2.0 GHz (`signoff sim
signoff/boodle.toml obuf --corner C -j 1` at 2f992f8). The new row `obuf_duty` (48 to 52 %, every
corner, rx_duty's bar) misses at tt and ss. It stays a listed miss: the design is at 2f992f8's
OBUF (3998d11): `signoff sim signoff/boodle.toml obuf --corner ss -j 1` there: "row obuf_duty,
missed on the schematic: 52.9267 %"; `model --corner ff` at 3998d11 runs (relock_cycles 26.836,
15.92 M).

**Cause.** OBUF, not the line: dl_out's own duty is 50.4 to 50.6 %. The gate NAND is skewed
(PMOS 4 fins, NMOS 16 + 16) so that its low threshold takes dl_out's slow rising edge early. The
same threshold takes the falling edge late, and the 4-fin pull-up then lifts g slowly into the
driver's 64 fins: out falls 36.6 ps after in against 25.1 ps for the rise at ss, 11.5 ps (2.3 %
of T) of extra high time.

**Attempts** (each `signoff sim ... obuf` at tt, ss, ff on branch cells; band 3 with `--at
band=3`; scratch sweeps of the bench's deck in /tmp/cells_duty):
1. Pull-up 4 -> 8 fins (a299b36): duty 50.59 / 50.74 / 50.53 %, but the higher threshold waits
   longer on the slow edge: in band 3 (the slowest dl_out edge, ss) out rose 33.54 ps after in,
   over the 30 ps budget (28.93 ps at 2f992f8).
2. NMOS stack 20 + 28 with the 8-fin pull-up (5335cf1): band 3 27.06 ps, duty 51.09 / 51.39 /
   50.95 %, but obuf_gate_ok 0 at ss: oe_clr shut the gate in 50.3 ps and out was above 10 % of
   vdd 60 ps after oe_clr (flop 2's NOR pulls en low through 4 fins against 32 gate fins).
3. The clear path at 6 fins (NOR's clear pull-down, gate's en PMOS; dedcf71): every OBUF row met
   at tt, ss, ff (obuf_delay 15.90 / 23.45 / 11.17 ps, obuf_clr 28.73 / 38.91 / 22.11 ps, duty
   51.10 / 51.39 / 50.95 %), oe_runt at ss 53.56 % / 101.80 %, 0 bad of 120; the replica's 1/4 copy
   (2 / 5 + 7) kept replica_error_pct at 0.0062 / 0.158 / 0.079 %; model at ss and tt: every row
   met. But `model --corner ff` aborted in its band-1 line run `mline1`: "Timestep too small;
   time = 1.048e-09 ... trouble with node xrep.g". At that instant OBUF is still shut (en low)
   and dl_out rises: gx, between the gate's `in` and `en` devices, climbs towards vdd less a
   threshold through a device going sub-threshold, a node without a DC path.
4. A 1-fin PMOS tie from gx to vdd gated by en (956ffb3; off while en is high, so the NAND is
   unchanged): mline1 then ran, in every variant that had aborted without it, but `mcode0` (code 0,
   bands stepped 0 to 3) aborted at 3.12 ns (trouble with node xl.x0.x, in band 3 as dl_out rises).

**Why it was reverted.** On scratch copies of those two runs (/tmp/cells_ff_model), whether a run
aborts depends on the sizes by chance: with the tie, NMOS 20 + 32 passed mcode0 and aborted mline1
(1.748 ns); 16 + 28 and 20 + 24 aborted mcode0 at 0.378 ns; 2f992f8's OBUF runs both. The named
node moves (xrep.g, xdrv.mid, xl.x0.x) and the instant too. Both runs pass with a 1 ps largest
step (8599 and 5678 iterations, about 1.7 times the 2 ps runs), which would take the model bench
at ss from 24.3 M past its 32 M row (`model_cost`). With the truncation-error test acting
(chgtol=1e-16 added, 2 ps) mcode0 still aborted for two of the sizes and mline1 ran for the third. A sizing chosen because it happens to pass is
not a fix, so OBUF and the replica are back at 2f992f8 and `obuf_duty` is open.

**What is left.** The model's line runs at ff are near an abort at any change of the cells on
dl_out (model_tables_step.md has the same step history); a robust step control for them at ff,
or cells without weakly driven nodes on the line's path, must come first. Then attempt 4's
sizing is the candidate (its figures above).

**Restored (design review U10).** The model's line runs at ff now take a 1 ps largest step
(model_tables_step.md, "At ff"): with it the ff table decks ran on this OBUF and on the three
variants that had aborted (16 + 28, 20 + 24, 20 + 32), and at 0.5 ps the figures agree within
0.73 ps. Attempt 4's sizing (956ffb3, restored on main at ec52c7c) stays, with the spine stand-in
balanced for s2 (s2_low_pulse_dither.md, fourth attempt: pre-drivers 9 P / 8 N, replica copies
2 / 2; 8c9fe2f). `signoff sim signoff/boodle.toml obuf --corner C -j 1` at 8c9fe2f (2026-12-22),
tt / ss / ff, 2.0 GHz, band 0: every OBUF row met; obuf_delay 16.00 / 23.58 / 11.26 ps, falling
19.58 / 27.66 / 14.32 ps, obuf_clr 27.18 / 36.73 / 20.94 ps, gate_ok 1, power 28.39 / 28.18 /
29.14 uW, spine stand-in 27.92 / 37.77 / 21.58 ps, **out_duty_pct 51.09 / 51.38 / 50.94**
(`obuf_duty` met at every corner); 3.97 / 4.08 / 3.97 M evaluations. `model --corner ff` at
8c9fe2f: every row met, 24.95 M.

**The loop on the final cells** (`signoff sim signoff/boodle.toml loop --corner C --at fin_ghz=F
-j 1` at 8c9fe2f, 2026-12-22; the loop's deck and settings are benches/loop.py's, not changed
here): tt 1.0 GHz every row met but the two already pending (lock 26.23 cycles, phase error 2.05 %,
model_error 5.09 %, dither_stretch 4.27 %, r13_loop_cost 159.67 M); ff 2.0 GHz the same (lock
26.34 cycles, phase error 1.16 %, model_error 2.24 %, dither_stretch 4.27 %, r13_loop_cost
137.22 M, of which the table 9.86 M at the 1 ps step). ss 1.0 GHz the same (lock 26.31 cycles, phase error
0.10 %, model_error 3.70 %, dither_stretch 3.87 %, r13_loop_cost 158.15 M). tt 2.0 GHz not run. **ff 1.0 GHz aborted** in the transistor
run: "Timestep too small; time = 8.28554e-09" (the loop's chgtol 3e-16 at ff, xmu 0.45, 30 ps).
Scratch runs of that deck to 14 ns (/tmp/obuf/lscr): with the spine stand-in's old 4 P
pre-drivers (and their replica copies) it aborts at 8.2856 ns too, so the cells of main's ec52c7c
abort the same; with chgtol 1e-16 it runs through 14 ns (21776 iterations). The loop's step
control at ff is the other half of design review U10 (benches/loop.py, not this branch's); by
the rule, the abort is a failed run, not a reason to take the gate back.

**ss, 2.0 GHz on the final cells: a tracking regression (open).** The same bench at ss, 2.0 GHz
(8c9fe2f, 111.67 M): lock 26.62 cycles at band 0, code 19; phase error 3.70 % (static_phase_error
met), but the locked row `model_agreement` **missed** at 48.17 % (1.57 % at 9a5f2e1, before
ec52c7c), `r12_step_sweep` 50.36 % (missed; 6.88 % before) and the dither 9.68 % of T (3.67 %
before). The spine output's skew to the source, cycle by cycle over the window (15.4-24 ns, read
from the run's waveforms): -17.1, -17.1, -18.6, -35.2, -35.2, +11.3, repeating every two tracking
steps; dl_out's own high phase moves with it (47.4 to 53.4 %), so the line's edges move, not OBUF's
or the spine's. One cycle in six comes 46 ps late (2.5 LSB), which the model (an edge in flight
keeps its launch code) does not have. A scratch run of that deck to 24 ns with the spine stand-in's
old 4 P pre-drivers and their old replica copies (/tmp/obuf/lscr/ss2old) gives the same pattern
(-19.0, -19.0, -20.3, -37.0, -37.0, +9.4 ps; dl_out 47.6 to 53.4 %), 1.9 ps earlier: the spine
change is not its cause, and a second one with OBUF and the replica as at 3998d11 (2f992f8's
skewed gate; /tmp/obuf/oldob) gives it too (-17.6, -17.7, -19.0, -35.8, -35.7, +10.6 ps; dl_out
47.7 to 53.4 %). So neither OBUF's gate nor the spine stand-in causes it; it comes with something
else between 9a5f2e1 and this tree (the loop deck, the other cells or the logic). Not found.
