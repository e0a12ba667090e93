# BOODLE datasheet: the delay line (dcdl_cell, dcdl, LDRV)

Section of the datasheet. Every figure names the bench and corner that made it; the benches are
`signoff sim signoff/boodle.toml BENCH --corner C` runs of the schematics (pre-layout), wire load
0.15 fF on every net (`wire_ff`), the corners of the specification. Delays are taken at vdd/2.

## Structure

**Cell (`cells/dcdl_cell.sch`, 16 devices).** The architecture's two AND and two NOR gates, built
as one AOI22 and one NOR2 (the form the architecture allows): `x = NOR(clk_edge*scode,
din*scode_bar)`, `dout = NOR(x, rcode)`. The pass path din -> x -> dout is two stages; the entry
path clk_edge -> x -> dout is two stages too. The band load sits on dout: per weight an NMOS switch
gated by the band bit (b0 weight 1, b1 weight 2) from dout to a node m, and an NMOS gate capacitor
on m; a 1 Gohm bleed parks each m at vss, where dout idles. Each net the cell drives carries its
wire load. The first build, two NAND+INV ANDs and two NORs, missed the band-0 step and the device
budget (failure note "The discrete cell ... misses the band-0 LSB and the device budget").

| device | gate | fins | why |
|---|---|---|---|
| Nnp1, Nnp2 | din, scode_bar | 3, 3 | pass pull-down (x falls on a rising edge): sets band 0 at 18 ps (ss), under the 20 ps step |
| Npp1 | din | 3 | pass pull-up (x rises on a falling edge) |
| Npe2 | scode | 5 | holds the pull-up stack's middle at vdd in pass cells |
| Nne2, Nne1 | scode (at x), clk_edge (at the foot) | 2, 2 | entry pull-down; scode next to x keeps the running clock's device off x in pass cells |
| Npe1, Npp2 | clk_edge, scode_bar | 2, 2 | entry pull-up; small beside Npe2 |
| Nnx | x | 3 | dout's fall |
| Npx, Npr | x, rcode | 6, 6 | dout's rise: two in series at twice Nnx, for equal rise and fall into the band load |
| Nnr | rcode | 2 | holds dout low in reset and in the unused cells above the entry |
| Ns1, Nc1 | b0; m1 | 20; 92 | weight-1 switch and capacitor: u = 20 ps a cell at ss, 12 at ff |
| Ns2, Nc2 | b1; m2 | 40; 184 | weight 2: twice weight 1 |

The pass devices are 1.5 times the logic minimum of 2 fins, not the twice that design review R11
suggests: 4-fin pass devices made band 0 too fast for the measured replica (failure note "Band 0
did not reach 2 GHz at ss once the replica was measured"). Jitter follows the drive current that
charges the band load for a given delay (sigma^2 ~ D kT / (I V)): the line's share should come out
about 15 % above a 4-fin design. The remedy, if the jitter bench asks for it, is every pass-path
and band device doubled (same delays, about twice the line's power). The jitter bench was not run.

**Line (`spice/dcdl.spice`, 32 cells, 512 devices).** Cell 31's din is vss; cell i's din is cell
i+1's dout; cell 0's dout is dl_out. Code k (scode[i] = 1 for i >= k) enters at cell k and passes
cells k-1 .. 0: delay(k) = entry(k) + pass(k-1) + ... + pass(0). The subcircuit has 102 ports:
instantiate it with a supply net that is not named like a parameter (`vdd_line` in the benches;
failure note "The line's supply port read as a parameter").

**LDRV (`cells/ldrv.sch`, 192 devices: 6 a bit).** `scode_bar[i] = NOR2(scode[i], rst_dcdl)` (NMOS
2, PMOS 4 with scode next to the output); `rcode[i] = INV(scode_bar[i-1])` for i >= 1 (NMOS 2,
PMOS 4); `rcode[0] = rst_dcdl` through an always-on transmission gate (4 + 4 fins), which gives the
port its own net at two devices where a buffer would exceed the budget.

Ordering. A tracking step moves one scode bit. The bit reaches cell k's entry gate directly;
scode_bar[k] follows after the NOR and rcode[k+1] after the inverter (LDRV settles in 23 ps at ss,
below). Up (k -> k+1): cell k's entry input drops before its pass input opens and before cell k+1
leaves reset, so with clk_edge high at cell k its output could dip; down (k+1 -> k): the entry input
opens first, then the pass input closes, then cell k+1 is reset: no dip. The glitch bench sweeps
the step over the whole cycle (below). At `rst_dcdl` every cell is cleared by rcode and scode_bar
together; at its release (end of C2) clk_edge is low and the line empty, so nothing leaves.

A decoded binary code would not be safe: 15 -> 16 is 01111 -> 10000, and with the bits skewed the
thermometer passes through other codes, 0 among them (entry at cell 0: dl_out follows clk_edge at
once, a pulse out of turn) or 31 (entry at the top: the edge in flight is cut and the next comes a
line later). The logic's 32-bit thermometer register changes one bit a step, so only one cell
changes its role.

## Cell figures (dcdl_cell bench)

A chain of nine cells (entry at the top, pass delays of the middle five, both edges), the bench's
clock driver into the clk_edge load of 32 cells. Mean of rise and fall, ps:

| corner | pass b0 | b1 | b2 | b3 | entry b0 | b1 | b2 | b3 | u | b3/b0 | entry + 24 passes, b3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.2 | 28.1 | 43.0 | 57.7 | 20.8 | 30.2 | 43.3 | 55.4 | 14.8 | 4.37 | 1441 |
| ss | 18.0 | 38.5 | 58.9 | 79.1 | 29.0 | 43.8 | 61.2 | 78.0 | 20.3 | 4.39 | 1976 |
| ff | 10.1 | 22.0 | 33.9 | 45.6 | 15.5 | 22.9 | 33.2 | 42.8 | 11.8 | 4.52 | 1137 |

Targets (design review R6, R7): band-0 step at ss at most 20 ps: 18.0 ps, met; band 3 at ff
reaches 905 ps at code 24 with margin: 1137 ps from the cell figures, met. Rise and fall differ by
at most 2.8 ps a cell (ff, band 3). The slow-to-fast ratio is 1.79 (band 0) to 1.73 (band 3).
Bands step by u = 20.3 ps at ss (20.5, 20.3, 20.2): d_b = d_0 + b u within 1 %.

The chain is nine cells as in the line: cell 8 enters, cells 7 to 0 pass and one more cell loads
cell 0. The clock driver carries the gate load of the 23 cells that are not in the chain, and each
transient starts with the supply ramping up (`uic`). Pass delays are taken on cells 6 to 2, so that
their input slews are the line's own. The four bands run in one ngspice session (`alter` of the
band sources). The bench prints `d_pass_b<n>_ps` and `d_entry_b<n>_ps` (means of rise and fall),
`d_pass_b<n>_rise_ps` and `_fall_ps`, `lsb0_ps` (the band-0 pass delay), `line_b3_c24_ps` (entry
plus 24 passes in band 3), `ratio_b<n>_b0` and `unit_ps` (the band step u).

## Line figures (line bench)

LDRV, the 32-cell line and the replica (trim 00) at every band; pass delays from one pulse at code
31, entry delays with every cell entering at once (the line's ports driven directly), rising edges
(the edge the loop aligns; the falling edge is no longer measured here, doc/cost.md, line). Run:
`signoff sim signoff/boodle.toml line --corner tt,ss,ff`. Reruns of the bench as it is now
(signoff sim ef95836, 2026-12-21) give the figures below within 0.012 % of T and 0.08 ps, LDRV's
settling within 0.34 ps (doc/cost.md, line).

The bench runs three ngspice sessions. The pass run (A) holds code 31 with LDRV forming scode_bar
and rcode, sends one clk_edge pulse, and ends each band's transient once the rising edge has left
the replica. The entry run (B) drives every scode high with scode_bar and rcode low, so every cell
enters at once. A and B start from the line's static state (`uic` with `.ic`). The reset run (C)
starts with the supply ramping up and launches one 1 GHz edge in band 3 at code 31, then holds
rst_dcdl high over the next cycle as in C2: `rst_clears` is 1 when every cell's dout is low within
the cycle and dl_out stays low after the release. LDRV's settling after rst_dcdl and after one
scode bit (scode[15] up, then down) is measured in the same run. The table is
delay(k, b) = entry(k, b) + pass(k-1, b) + ... + pass(0, b), and `cover_margin_pct` and
`band_overlap_pct` come from linelib's band search and SAR on it, with the target T - t_replica of
each band. The run folder keeps `line_table.csv` (per cell) and `line_codes.csv` (per code) for the
tuning plot. Without the replica in `$SIGNOFF_NETLIST` the plan's replica delays (95, 125 and
170 ps at ff, tt and ss) stand in and `replica_measured = 0` is printed.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| cover_margin_pct (worst over 1.0-2.0 GHz, 0.02 GHz grid) | 19.1 (1.32 GHz) | 17.6 (1.84 GHz) | 19.4 (1.72 GHz) | >= 0 |
| band_overlap_pct (least adjacent pair) | 88.4 | 88.1 | 88.0 | >= 10 |
| final codes outside 2-29 (cover_final_out) | 0 | 0 | 0 | |
| 1 GHz: band, final code | 2, 19 | 1, 21 | 3, 19 | |
| 2 GHz: band, final code | 1, 13 | 0, 20 | 1, 18 | |
| lsb0_ps (band 0, mean step over codes 2-29) | 13.1 | 18.0 | 9.9 | ss: <= 20 |
| band-0 step, least to largest (ps) | 13.1-13.2 | 17.9-18.2 | 9.9-9.9 | |
| band-1 step (ps) | 27.4-27.9 | 38.1-38.8 | 21.0-21.4 | |
| b3_c24_ps (band 3, code 24) | 1427 | 1973 | 1106 | ff: >= 905 |
| delay at codes 2 and 29, band 0 (ps) | 46-401 | 64-549 | 35-303 | |
| delay at codes 2 and 29, band 3 (ps) | 171-1712 | 236-2366 | 133-1327 | |
| replica delay dl_out -> fb, band 0 .. 3 (ps) | 66-72 | 90-97 | 50-55 | |
| rst_clears | 1 | 1 | 1 | 1 |
| clearing time after rst_dcdl (ps; band 3, 1 GHz launch) | 71 | 92 | 58 | < 1000 |
| LDRV settling after rst_dcdl / after scode (ps) | 18 / 18 | 24 / 23 | 15 / 14 | ss: <= 40 |

The targets T - t_replica run from 410 ps (2 GHz) to 906 ps (1 GHz) at ss and from 450 to 945 ps
at ff. Static phase error: at ss the 2 GHz lock is in band 0 (step 18.2 ps at most: LSB/2 =
1.8 % of T) and the 1 GHz lock in band 1 (step 38.8 ps at most: 1.9 %), inside the 2 % the budget
gives the step. At tt and ff the 2 GHz lock lands in band 1 (no phase-error limit there). The
plan's replica delays (95/125/170 ps) were not used: the replica was measured in every run.

![tuning curves](plots/tuning.png)

`doc/plots/tuning.png`: `python3 plots/tuning.py` from the three run folders above.

## Tracking step (glitch bench)

The line with LDRV, clk_edge running at 2 GHz, rst_dcdl low; the code steps between 15 and 16 by
scode[15] alone (a bench source with a 20 ps edge; LDRV makes scode_bar[15] and rcode[16]); 16
steps in one transient, eight each way, at eight phases across the cycle. dl_out's rising edges
are counted in each input cycle's window.

Each input cycle n owns the window [t_n + D - T/2, t_n + D + T/2) at dl_out, with t_n clk_edge's
rising crossing and D the line's delay over the first two cycles. `extra_edges` is the worst count
beyond one and `missing_edges` the count of windows with none. The `_low` figures count only the
steps whose bit changes in clk_edge's low half-cycle, where the architecture lands the code.
`hazard_phases` is a bitmask over the eight phases where a 15 -> 16 step gave an extra or a missing
edge (bit k for phase k/8). `SIGNOFF_BAND` and `SIGNOFF_FIN_GHZ` pick another band and input
frequency.

| figure | ss, band 0 | tt, band 1 (`--at band=1`) | limit |
|---|---|---|---|
| extra_edges (worst, all 16 steps) | 0 | 0 | 0 |
| missing_edges | 0 | 0 | 0 |
| extra / missing, steps in clk_edge's low half only | 0 / 0 | 0 / 0 | 0 |
| line delay at code 15 (ps) | 296 | 445 | |
| dl_out high / low in steady cycles (ps) | 256 / 244 | 233 / 267 | |
| narrowest pulse after a step (ps) | 220 (low) | 192 (high) | |
| step_pulse_loss_ps | 30 | 41 | |
| line power (uW; code 15/16, 2 GHz) | 52 | 117 | tt: <= 250 |
| LDRV power (uW) | 1.0 | 0.4 | tt: <= 20 |

No step at any phase gives an extra or a missing edge (design review R9). A step narrows the
neighbouring pulse by one step of delay (18 ps at ss band 0, 27 ps at tt band 1) as the edge moves;
a 15 -> 16 step whose bit changes just after clk_edge rose (phase 0.08 T at tt) cuts the running
high pulse by 41 ps in all (dl_out high for 192 ps, 0.38 T), because cell 15's entry input drops
before its pass input takes over (see Ordering). The architecture lands the code while ck is low,
where no step narrows a pulse beyond its one step. The run takes 3 minutes (17.8 ns of
transient, 35 input cycles, with an acting truncation-error test: 163 s at ss, 176 s at tt band 1,
signoff sim 377802f; the figures above came from 1 ps steps over 36 cycles; the edge counts and
the powers are the same within 0.3 %, the line's delay 1.9 ps longer at ss: doc/cost.md, glitch).

## Mismatch (line_mm bench)

Each sample is the line with its own threshold offsets: 32 copies of the cell, `delvtrand` on all
16 devices of every cell (512) from a seeded normal of 15 mV (numpy's default generator, seed
1000 x SIGNOFF_SEED (1 when unset) + sample); the line's ports driven directly (LDRV holds static
levels and carries no delay). Two transients a band, as in the line bench, rising edges; a step is
delay(k+1) - delay(k) for k = 0 .. 30 over the band's mean step. Sample 0 (no mismatch) sets the
transients' lengths. The runs in the table went through a scratch stand-in of the bench (before
it was in signoff/boodle.toml) that set the same SIGNOFF_ variables and the same netlists as
`signoff sim`; the bench as it is now (acting truncation-error test, every transient from the
line's static state) gives at ss 1.214 and 0.804, at ff 1.208 and 0.827, at tt 1.222 and 0.769 (signoff sim
51c955f, 2026-12-21; doc/cost.md, line_mm).

| corner | max_step_lsb | min_step_lsb | samples | worst (sample, band, code) | step sigma (LSB) | nominal max step | time per transient | wall |
|---|---|---|---|---|---|---|---|---|
| tt | 1.21 | 0.79 | 30 | 26, 1, 10 | 0.055 | 1.02 | 7.5 s | 31 min |
| ss | 1.21 | 0.77 | 30 | 30, 0, 21 | 0.057 | 1.02 | 9.0 s | 37 min |
| ff | 1.20 | 0.81 | 30 | 26, 1, 10 | 0.053 | 1.01 | 6.5 s | 27 min |

Limits: largest step at most 1.5 LSB, met at every corner (1.21); the line monotonic (smallest
step above 0), met (0.77). The plan's estimate was a step sigma of 4 % of an LSB and a worst of
1.2 LSB; measured 5.3-5.7 % and 1.20-1.21. A run is 31 samples x 8 transients: 6 to 8 minutes a
corner on one core now (27-37 minutes with 2 ps steps and a ramp from 0 each transient).

The bench writes 32 copies of the dcdl_cell subcircuit from `$SIGNOFF_NETLIST`, each device line
with its own `delvtrand`, and a line with cell i on copy i. A band's LSB is its mean step
(delay(31) - delay(0)) / 31. Sample 0 runs each transient 1.15 times its line delay and prints the
nominal steps. The bench prints `max_step_lsb` and `min_step_lsb` (worst over every band, step and
sample), `samples` (30 unless `SIGNOFF_MM_SAMPLES` says more), the worst sample and band, the
steps' spread and the time per transient. The run folder keeps every step of every sample and band
in `line_mm_steps.csv`.

## Supply ripple (ripple bench)

The specification's `ripple.delay_change_pct` (locked row `supply_ripple`: at most 5 % of T at ss,
2.0 GHz, 20 mV peak-to-peak at 10 MHz). Bench `benches/ripple.py`:

1. **The lock code at the bench's own corner.** `model/tables.lock_search`: the model's band
   search and SAR (`model.blocks.acquire`, the loop's decisions with the decision edge's offset
   and SMP's aperture) on the bench's own measurement: the input path run, SMP's aperture, and the
   line's code-31 run with the clock running (`tables.line_deck`) in each band the search reads,
   no other (bands 1 and 0 at 2 GHz, ss). The bench prints every decision and its margin. The line
   is frozen at F = R - 1, the code the loop holds after acquisition.
2. **The ripple run.** The line (spice/dcdl.spice) with LDRV, the code held by static levels on
   scode[31:0] and rst_dcdl low; the bench's clock driver (TCTRL's clk_edge driver stand-in)
   running the clock at 2 GHz from an ideal source (15 ps edges); OBUF open, 20 fF on its output
   and the spine stand-in behind it. The IP's supply (line, LDRV, OBUF, the clock driver) is the
   clean supply plus a ripple source in series; the spine stand-in and every stimulus level stay on
   the clean supply (an ideal source: no supply impedance, no decoupling). Every net carries
   `wire_ff` from the header; ripple_mvpp, ripple_mhz and fin_ghz come from the row's `at`.
   An edge's delay is the source's vdd/2 crossing to the spine output's vdd/2 crossing.

   The line is frozen at F because tracking then dithers F / F + 1, and the figure is a delay
   change at one code, which the dither does not enter. `delay_change_pct` is (largest - least
   rising delay over the ripple period) / T x 100.

**The stimulus.** One ripple period is 200 input cycles, and the run with the sine over a whole
period costs 132.7 M evaluations (171844 Newton iterations of 772 devices). An edge crosses the
path in under a period (451 ps), in which the 10 MHz sine moves by at most 2 pi f A t = 0.28 mV,
so each edge's delay is that of the supply's value at its launch. The bench therefore holds the
supply at 8 points of the sine's period, vdd + A sin(2 pi j / 8), two cycles a point (a 50 ps move
ending 0.15 T before the point's launch), and measures each point's launch, rising and falling
edge, after three warm-up launches: 9.8 ns of transient, 12.6 M evaluations. The bench checks
the supply over every measured edge's flight (1 uV of its level, or the sine's movement in the
reference run) and fails when an edge left its level (failure notes `ripple_fall_flight`,
`ripple_sine_check`). Both
were run once at ss (`--at ripple_full=1` runs the sine over one period, 200 edges):

| ss, 2.0 GHz, band 0, code 19 | sine, one period (200 edges) | stepped, 8 points (the bench) |
|---|---|---|
| delay_change_pct (% of T) | 3.0270 | 3.0177 |
| delay_change_ps | 15.135 | 15.089 |
| largest / least rising delay (ps) | 458.748 / 443.613 (at -9.999 / +9.999 mV) | 458.799 / 443.710 (-10 / +10 mV) |
| sens_ps_per_mv | -0.7566 | -0.7522 |
| fall_change_pct | 3.041 | 3.052 |
| device_evals_m (lock search included) | 140.66 | 20.63 |
| run | signoff sim f5ed18b, ripple, ss, `--at ripple_full=1` | signoff sim 384babe, ripple, ss |

![supply ripple](plots/ripple.png)

`doc/plots/ripple.png`: `python3 plots/ripple.py` on the two run folders of the table.
The two agree within 0.0093 % of T (0.047 ps), inside the 0.1 % the stepped stimulus was held to.
What the stepped stimulus leaves out is a term in the supply's slope: in the sine run the delay
near a zero crossing lies about 0.1 ps (at most 0.15) below a quadratic fit of delay against
supply while the supply rises (0.63 mV/ns) and as much above it while it falls (read from the run's
edges); it vanishes at the sine's extremes, where the peak-to-peak is set.

**Figures** (rising edges, source to the spine's output; the line, clk_edge to dl_out; OBUF,
dl_out to out; the slopes are least-squares fits over the 8 points):
`sens_ps_per_mv` is negative when the delay falls as the supply rises; `fall_change_pct` is the
falling edges' peak-to-peak and is not judged; `lock_band`, `lock_code` (F) and `lock_r` (R) name
the lock.


| figure | ss | ss, wire_ff = 0.3 (doubled wire loads) | limit |
|---|---|---|---|
| lock search: band, R, F | 0, 20, 19 (code 21 late by 1.31 ps) | 0, 16, 15 (code 17 late by 4.37 ps) | |
| delay_change_pct | **3.018** | 2.910 | <= 5 (ss) |
| delay_change_ps | 15.09 | 14.55 | |
| delay_ps (mean) | 451.2 | 436.2 | |
| sens_ps_per_mv (source to output) | -0.752 | -0.726 | |
| line_sens_ps_per_mv / obuf_sens_ps_per_mv | -0.672 / -0.051 | -0.642 / -0.050 | |
| fall_change_pct (not judged) | 3.052 | 3.009 | |
| device_evals_m | 20.63 | 20.11 | |
| run | signoff sim 384babe, ripple, ss | signoff sim 384babe, ripple, ss, `--at wire_ff=0.3` | |

The row is met with 2 % of T to spare. The architecture's budget is not: it takes line + OBUF at
about 420 ps and 0.9 %/10 mV, 7.6 ps or 1.5 % of T; the path measured is 451 ps at 1.67 %/10 mV
(0.75 ps/mV), 15.1 ps or 3.0 % of T. The line carries 0.67 ps/mV (1.8 %/10 mV of its 372 ps at code
19), OBUF 0.05, the clock driver stand-in and the spine's input the remaining 0.03. At doubled wire
loads the lock moves to code 15 (each cell slower), the path is 15 ps shorter and the change 0.1 %
of T smaller. The line bench's own search (single-pulse table, target T less the replica, no
decision-edge offset) gives band 0, final code 20 at ss (the table above); the model's search on the clock-running table
gives F = 19, with R = 20 one LSB inside the boundary (code 21 late by 1.31 ps).

Not run: other corners and 1.0 GHz (the row names ss at 2.0 GHz; the bench runs at any corner and
`fin_ghz`); the ripple on RX, TCTRL's own cells, SMP and the logic (the bench puts it on the blocks
the specification names, with the clock driver stand-in); a supply with impedance or decoupling.

## Loads the line puts on its drivers

- clk_edge (TCTRL): 32 x (Nne1 2 fins + Npe1 2 fins) of gate, about 6 fF, plus TCTRL's wire.
- b0, b1 (the logic's band bits): 32 switches of 20 and 40 fins: about 30 fF and 60 fF of gate.
  The bits change only in acquisition (band search, at `clk_sar`), and must settle before the
  next launch, T/2 after `clk_sar` less the logic's delay; a minimum flop will not do that at
  2 GHz at ss: the logic should drive them through a strong buffer.
- rst_dcdl (TCTRL): LDRV's 32 NOR2s (4 + 2 fins each) and cell 0's rcode pair through the
  transmission gate: about 10 fF.
- scode[i] (the logic's flops): one NOR2 of LDRV and one cell's entry pair: 13 fins, under 1 fF.

## Simulating the line

The benches start a transient without an operating point (`uic`): ngspice's operating point of
these circuits needs gmin stepping, during which the MOS capacitors (source and drain tied) report
singular internal nodes (failure note "The open band capacitor's node stopped the operating
point"). dcdl_cell, glitch and the line bench's reset transient ramp the supply from 0 over 100 ps
and launch the first edge at 300 ps; line_mm and the line bench's pass and entry transients start
from the line's static state with the clock low (`.ic` on every cell's x, pm, pr and dout, the
supply at its value from t = 0) and launch at 150 ps. Largest time step 1 ps with the replica in
the deck (2 ps aborted at ff in the replica), 2 ps for the line alone; line_mm, glitch and the
reset transient let ngspice's truncation-error test choose the steps (chgtol 1e-16, 1e-17, 1e-17;
doc/cost.md). The pass transients of line and line_mm and the dcdl_cell transients stop at the
first step past their last measured crossing (ngspice `stop`). Run times, one core: dcdl_cell
about 15 s a corner; line 1.5 to 2 minutes a corner (pass transients 60-90 s for four bands, entry
9-11 s, reset 8-12 s); glitch and line_mm above.

## Not done

- The jitter bench (design review R11) was not built; see the sizing note above.
- The line's power was measured at code 15/16 in band 1 at tt, 2 GHz (117 uW, glitch bench),
  next to the 2 GHz lock there (band 1, code 13); not at the lock code itself, nor in the loop.
