# BOODLE datasheet: the receiver, the output buffer, the replica and the spine stand-in

Four leaf cells (xschem schematics in `cells/`, netlisted by `make netlists`) and four benches
(`benches/rx.py`, `obuf.py`, `oe_runt.py`, `replica.py`). Every figure below names the bench and the
corner of the run that made it (`signoff sim signoff/boodle.toml BENCH --corner C`, at `fin_ghz`
2.0 unless named). Every net carries `{wire_ff*1e-15*c_spread}`; every ideal R and C its spread.

Conditions common to the benches:

- **The pad source** is ideal: 0 to vdd, 15 ps linear edges (0-100 %), 50 % duty, through
  `{50*r_spread}` ohm with `{30e-15*c_spread}` F at the pad (the loop bench uses the same edge).
- **dl_out** (OBUF's and the replica's `in`) is driven the way the line drives it: from an ideal
  source through the line's last two cells (the obuf, oe_runt and replica benches list
  `dcdl_cell`; the `band` parameter picks the band, 0 unless set). Without `dcdl_cell` in a bench's
  cells they fall back on a transistor stand-in of the cell's pass path at band 0 and say so on a
  `#` line; the figures in the tables below were first measured that way, and the sign-off run
  (README's results) measures them through the real cells.
- **Loads**: `ck` carries TCTRL (replica bench) or a stand-in inverter of 60 gate fins (rx bench,
  printed as `ck_load_ff`: 3.49 / 3.11 / 4.09 fF at tt / ss / ff, against TCTRL's own 3.45 / 3.12 /
  3.98 fF in the replica bench's `tctrl_ck_load_ff`; the 40-fin stand-in before b33fb84 gave 2.3 fF);
  `sample_range` and `fb` carry stand-ins of SMP's inputs (4-fin inverters); `out` carries
  `{20e-15*c_spread}` and the spine stand-in.
- **Start-up**: `.option method=trap rshunt=1e9 gminsteps=0` in the obuf and oe_runt decks, and
  `uic` in the replica's (see the failure notes on the operating point); the rx deck has no rshunt
  (its operating point solves at ff without it: doc/failures/cell_dc_paths.md); 1 ps time steps (oe_runt: the truncation-error test acting, trtol 2,
  10 ps largest step).
- Each block has its own supply in its bench, so its power is measured alone; the charge into the
  nets it drives (the 20 fF included for OBUF) is its power.

## rx: pad clock receiver (4 devices; ports `pad ck vdd vss`)

Two inverters: input 16 P / 20 N fins (2.1 fF on the 30 fF pad), sized so that a slow pad edge
moves the rising delay little (2.4 ps at ss from a 15 to a 60 ps 20-80 % edge, design review U9;
4/4 fins moved it 8 ps, doc/failures/u9_input_edge.md), output 12/12 fins into TCTRL's ck (3.1 to 4.0 fF over the corners, a fan-out near 3). Equal P and N fins put
both switching thresholds near vdd/2 and make rise and fall delays equal, which keeps ck's duty
cycle at 50 % (the step timing uses ck's falling edge).

The table below is from the 60-fin stand-in (signoff sim b33fb84, rx, each corner, 2.0 GHz). The
40-fin stand-in of earlier runs gave 12.15 / 14.94 / 10.08 ps of rising delay, 5.26 / 7.27 / 4.11 ps
of slew and 4.69 / 4.00 / 5.88 uW at tt / ss / ff; the rows at 1.0 GHz and the duty and pad-load
rows were measured with it and were not rerun.

| figure (bench rx) | tt | ss | ff | budget |
|---|---|---|---|---|
| rx_delay_ps, source 50 % to ck 50 %, rising | 13.11 | 16.25 | 10.88 | ≤ 25 (ss) |
| rx_slew_ps, 20-80 % at ck, slower edge | 6.76 | 9.32 | 5.26 | ≤ 20 |
| rx_power_uw, 2.0 GHz | 5.85 | 4.92 | 7.39 | ≤ 60 (tt) |
| ck_load_ff, the stand-in's load | 3.49 | 3.11 | 4.09 | TCTRL's 3.45 / 3.12 / 3.98 |
| rx_power_uw, 1.0 GHz (40 fins) | 2.3 | 2.0 | 2.9 | |
| rx_duty_pct, 2.0 GHz / 1.0 GHz (40 fins) | 50.13 / 50.07 | 50.22 / 50.11 | 50.10 / 50.05 | 48 to 52 |
| rx_pad_load_ff (40 fins) | 0.47 | 0.41 | 0.54 | |

The figures are measured over four cycles once the start-up has settled. `rx_delay_fall_ps` is the
same as `rx_delay_ps` for falling edges, `rx_duty_pct` is ck's high time at vdd/2 in % of the
period, and `rx_pad_load_ff` is RX's input charge over a rising edge divided by vdd. `ck_load_ff` is
the stand-in's charge over a rising ck edge divided by vdd, measured as the replica bench measures
`tctrl_ck_load_ff` on TCTRL itself. The stand-in sits on the bench's supply, so RX's power holds
the charge into the ck load but not the stand-in's own switching.

## obuf: output buffer with retimed enable (52 devices; ports `in oe oe_clr out vdd vss`)

- **Retiming**: two static master-slave flops (transmission-gate latches with clocked-inverter
  keepers) clocked on the falling edge of `in`: the masters are open while `in` is high, the slaves
  while it is low. Their clock is `in` through two 2/2 inverters (0.25 fF on dl_out). `oe` goes to
  flop 1, flop 1 to flop 2, flop 2 gives `en`. A metastable flop 1 has a full period to settle
  before flop 2 takes it; `en` moves only just after a falling edge of `in`, while `in` is low.
- **Clear**: `oe_clr` forces both slaves' output NORs low and both masters' NANDs to "stored 0"
  at once, asynchronously. Flop 2's output NOR drives the gate's en devices (28 N, 6 P fins): a
  4-fin pull-down from its data input and a 6-fin one from oe_clr, so that oe_clr shuts the gate fast.
- **Gate and driver**: `out = in AND en` as NAND2 + inverter. The NAND's pull-ups are 8 fins
  (in) and 6 fins (en); its NMOS stack is 20 fins (in, next to the output) over 28 (en). The
  stack keeps the threshold low enough for dl_out's slow rising edge, the edge aligned to the
  input, and the 8-fin pull-up makes the fall nearly as fast as the rise (duty). A 1-fin PMOS tie,
  gated by en, holds the stack's middle node gx at vdd while the gate is shut. The driver is
  32/32 fins into 20 fF and the spine (fan-out about 6). All other devices are minimum.

| figure (bench obuf) | tt | ss | ff | budget |
|---|---|---|---|---|
| obuf_delay_ps, in 50 % to out 50 %, rising | 16.00 | 23.58 | 11.26 | ≤ 30 (ss) |
| obuf_delay_fall_ps | 19.58 | 27.66 | 14.32 | |
| obuf_power_uw, 2.0 GHz, 20 fF included | 28.39 | 28.18 | 29.14 | ≤ 60 (tt) |
| obuf_gate_ok | 1 | 1 | 1 | 1 |
| obuf_clr_ps, oe_clr 50 % to out 50 % falling | 27.18 | 36.73 | 20.94 | ≤ 60 (the bench's "at once") |
| out_duty_pct, 2.0 GHz (row `obuf_duty`) | 51.09 | 51.38 | 50.94 | 48 to 52: met |
| spine_delay_ps (the stand-in) | 27.92 | 37.77 | 21.58 | |

`signoff sim signoff/boodle.toml obuf --corner C -j 1` at 8c9fe2f (2026-12-22; 3.97 / 4.08 /
3.97 M evaluations). The 1.0 GHz power was not rerun with this gate.

`obuf_gate_ok` runs oe through opening in `in`'s high phase, closing, opening in the low phase and
an `oe_clr` in the middle of a pulse, and checks that out carries exactly the expected pulses
(from the second falling edge after `oe` moves), each whole (≥ 0.45 T wide at vdd/2, peak ≥ 0.9
vdd), and that oe_clr takes out low within 60 ps and keeps it low. A short first run finds how late
in's edges come, and every event is placed inside in's phases (in's k-th pulse is the one the
source starts at k T). oe_clr is high until the low phase after pulse 1. oe rises 40 % into pulse 4
(out from pulse 6), falls 40 % into pulse 12 (out ends with pulse 13) and rises in the low phase
after pulse 16 (out from pulse 19). oe_clr rises in the middle of pulse 22 and falls in the low
phase after pulse 24 with oe still high (out from pulse 27), and the run ends after pulse 28. The
steady-state figures are taken over cycles 8 to 11. In band 3 (the slowest dl_out edge,
`signoff sim ... obuf --corner ss --at band=3 -j 1` at 8c9fe2f): obuf_delay_ps 27.19 (the
architecture's 30 ps budget; 29.0 ps with the skewed gate it replaced), falling 48.92 ps, gate_ok
1, clear 36.56 ps, out duty 49.49 %; 4.81 M evaluations. The rising edge is the one the loop aligns.

**Duty (row `obuf_duty`, 48 to 52 %, every corner, 2.0 GHz; met).** Measured at OBUF's `out`,
which drives 20 fF and the spine stand-in, with `in` (dl_out) from the line's last two cells
(band 0, code 1) fed by an ideal 15 ps source: 51.09 / 51.38 / 50.94 % (tt / ss / ff, the runs
above), with `in` itself at 50.4 to 50.6 %. The gate skewed for the rising edge (4 P / 16 + 16 N)
gave 52.13 / 52.93 / 51.69 % (2f992f8); this balanced gate was first reverted because the model's
line runs at ff aborted on it, which the 1 ps step at ff fixed (doc/failures/obuf_duty_skew.md,
model_tables_step.md).

### Runt pulses when oe races dl_out (design review R2; bench oe_runt)

OBUF and the spine stand-in, each case an OBUF with its own line drive in a deck of its own, at
T = 0.5 ns and 1 ns, opening and closing, the race at cycle 2 (oe_clr released at 0.3 T). `oe`
is moved within ±20 ps of `in`'s falling edge (the edge the retiming flops sample) and of its
rising edge: every 4 ps from -20 to +20 ps around the falling edge (11 cases), at -20, 0 and +20
ps around the rising edge (3), and, in the 4 ps bracket in which flop 1's decision flips, a
bisection of 16 halvings whose every step is a case, the last within 6.1e-17 s of the flip (the
metastable case): 30 cases a period and direction, 120 in all. Far from the flip point a case is
a plain open or close with the pulses of every other one, so the sweep is fine only where the
first flop is slow to resolve (doc/cost.md, "oe_runt"). Every pulse at
the spine's output must be ≥ 0.45 T wide and reach 0.9 vdd, and every case must open or close.

A runt could only come from the first flop. Far from its decision point it takes `oe` cleanly one
way or the other, `en` then moves a whole period later just after a falling edge of `in`, and the
pulses are those of any other open or close. The coarse falling-edge cases must bracket the flip
point with exactly one change from "taken at the race edge" to "taken a cycle later", or the bench
fails. Each case has a deck of its own so that the bracket, the bisection and the metastable case
are found in the same deck and steps: in one 16-case deck a coarse case at +4 ps read late where the
single-case deck read early, and the bisection found no flip. The truncation-error test acts
(chgtol 1e-16, trtol 2, a 10 ps largest step), because with trtol 7 and 5 ps a pulse's sampled peak
fell up to 0.4 % of vdd short of the 1-2 ps runs' (doc/failures/oe_runt_trtol.md). The bench
prints `min_pulse_pct`, `min_high_pct`, `oe_runt_cases` and `oe_runt_bad` (cases with a runt or a
gate that did not open or close).

| figure (bench oe_runt) | tt | ss | ff | limit |
|---|---|---|---|---|
| min_pulse_pct (narrowest pulse, % of T) | 50.45 | 50.65 | 50.33 | ≥ 45 |
| min_high_pct (lowest peak, % of vdd) | 104.04 | 103.15 | 104.75 | ≥ 90 |
| oe_runt_cases / oe_runt_bad | 120 / 0 | 120 / 0 | 120 / 0 | bad = 0 |

`signoff sim signoff/boodle.toml oe_runt --corner C -j 1` at 8c9fe2f (2026-12-22; OBUF's balanced
gate and the spine's balanced pre-drivers; 45.85 / 42.04 / 51.50 M evaluations). Flip points at
ss: oe -4.08 ps (opening) and +5.36 ps (closing) from in's falling crossing at T = 0.5 ns, -4.05
and +5.25 ps at 1 ns (tt: -2.93 / +4.28, -3.00 / +4.05 ps; ff: -2.64 / +3.41, -2.74 / +3.22 ps).
The narrowest pulses are now 50.3 to 50.7 % of T. The runs below are of the cells before (OBUF's
skewed gate, the spine's 4 P pre-drivers):

`signoff sim signoff/boodle.toml oe_runt --corner C -j 1` on those cells, the bench of 9b84caa (branch cost-oe,
2026-12-21; the review's rows name ss only); the 172-case bench before it gave 54.37 / 101.87 (ss)
and 53.05 / 102.26 (tt) at 51245c2 (ff not rerun at 51245c2; at d3b5906, on the design of that time,
52.3 / 102.5). The flip points at ss: oe -4.58 ps (opening) and +4.17 ps (closing) from in's falling
crossing at T = 0.5 ns; -4.50 and +4.01 ps at 1 ns (tt: -3.30 and +3.17 ps, -3.39 and +3.03 ps; ff:
-2.95 and +2.52 ps, -3.15 and +2.31 ps). The narrowest pulses are 52 to 54 % of T, not 50 %: OBUF's
skewed gate and the spine stand-in widen the high phase; peaks above 100 % are the edges' overshoot.
A run takes about 2 minutes (two ngspice processes, 40.75 M device evaluations at ss). The checker
was tried on an OBUF without retiming (en tied to oe, a scratch run at tt, the earlier bench): `oe`
rising 16 to 20 ps before in's falling edge then leaves pulses of 7.6 to 9.2 % of T at the spine
output, which the bench reports as runts.

### The spine's pulses through an announced retune (design review S2; bench s2)

The whole loop on transistors (the loop bench's deck, cells and cost settings; benches/s2.py),
ss, 1.0 GHz: release, acquisition and lock, then `retune_pin` high for 6 input cycles from 0.4 T
into C1 of step 10 (the second tracking step), relock, and three tracking steps. Six cycles show
what a 200 ns hold does: TCTRL's synchroniser (2), the two hold cycles in which OBUF's flops shut
the gate, and held flush cycles with the line reset and the gate shut; a longer level adds only
held flush cycles (below). Every whole pulse at `spine_out` from one period
before the pin's rise to the run's end (and at `clk_out`, printed) is measured: each high and low
pulse's width at vdd/2 and each high pulse's peak; an excursion past 0.1 vdd (or under 0.9 vdd)
that misses vdd/2 counts as a runt of width 0.

A 6-cycle hold shows what a 200 ns hold does. TCTRL reads `retune` through two ck flops, raises
`restart` on the synchronised rise (the logic's `oe` falls with it) and runs H1 and H2, in which
OBUF's falling-edge flops shut the gate. The flush is held while the synchronised `retune` stays
high and ends one cycle after the first flop reads its fall. Six cycles cover the synchroniser,
H1, H2 and at least one held flush cycle besides the last, so everything at the gate happens before
the held flush. The pin is used rather than CTRL.RETUNE, because a register level lasts at least
one pclk period (10.3 input cycles at 1 GHz) and both reach TCTRL as the same logic output. The
deck takes the loop bench's cost settings from benches/loop.py (`TMAX_PS`, `CHGTOL`, `XTRTOL`,
`OPTIONS`, `loopdeck.START`) rather than copying them. Step 9 has opened OBUF's gate, so the spine
carries pulses when the pin rises, and the run ends three tracking steps after the latest relock.
`--at retune_cycle=K` moves the pin's rise to t0 + K T; the rows take the default.

Besides the table's figures the bench prints each pulse on a `#` line and the loop figures of
`loopdeck.report`. `gate_shut` is 1 when no spine pulse rises from the flush's clk_sar edge (where
the logic sends the code to band search's start) to the relock, and `gate_reopened` is 1 when at
least two whole high pulses follow the relock. The bench fails when the loop does not lock or
relock, or when no pulse can be judged.

| figure (bench s2, ss, 1.0 GHz) | value | row |
|---|---|---|
| min_pulse_pct, narrowest spine pulse, high or low, % of T | **45.52** (a low pulse) | ≥ 45: met |
| min_high_pct, lowest spine high peak, % of vdd | 103.03 | ≥ 90: met |
| min_high_width_pct / min_low_width_pct | 50.59 / 45.52 | |
| pulses (high), pulses_before (to the flush's clk_sar), pulses_after (after the relock), runts | 11, 4, 7, 0 | |
| gate_shut / gate_reopened | 1 / 1 | |
| shut_margin_ps, the flush's clk_sar less the last spine pulse's fall | 1026.2 | |
| clk_out_min_pulse_pct / clk_out_min_high_pct | 45.51 / 100.52 | |
| relock_cycles (from retune's fall) / relock_track_failures | 26.15 / 0 | |
| lock_cycles | 26.31 | |

`signoff sim signoff/boodle.toml s2 --corner ss --at fin_ghz=1.0 -j 1` at 8c9fe2f (2026-12-22,
97.39 M device evaluations, 1026 s), with OBUF's balanced gate and the spine stand-in's balanced
pre-drivers: the row is met by 0.52 % of T. The runs below are of the cells before (OBUF's skewed
gate, the spine's pre-drivers at 4 P fins), where it missed at 41.61 %.

`signoff sim signoff/boodle.toml s2 --corner ss --at fin_ghz=1.0 -j 1`, the bench of 92c8b71
(branch s2), 2026-12-21, 97.05 M device evaluations, 1112 s; plot `doc/plots/s2_retune_ss_1g.png`
(plots/s2.py from the same run). A second phase, the pin's rise 0.4 T into C3 of step 10
(`--at retune_cycle=33.4`, the bench of 0874d06, 101.29 M, 1120 s): step 10 decides late and the
code steps down just before TCTRL's hold, and the low pulse before the moved edge, 41.61 % of T,
now lies between the pin's rise and the shut; the rest as above (min_high_pct 101.85, narrowest
high 54.47 %, 12 pulses, 5 before the flush and 7 after the relock, no runt, gate_shut and
gate_reopened 1, shut_margin_ps 1028, clk_out 44.57 / 100.52, relock 26.15 cycles, no tracking
failure). The retune itself cuts no pulse: the last four before the
shut are 54.48 to 54.54 % high and 45.44 to 49.29 % low, the gate stays shut from 34.81 ns (the last
fall) through the flush's clk_sar at 35.80 ns and the whole reacquisition, and reopens 3.3 ns
after the relock with a 54.51 % high pulse. The miss is the tracking dither: the spine's high phase
is 54.55 % of T in steady tracking (dl_out 49.25 %, OBUF +2.35 %, the spine stand-in +2.95 %), so a
steady low pulse is 45.45 %, and a step of the code down, one LSB of about 38 ps, shortens the low
pulse before the moved edge to 41.61 % (doc/failures/s2_low_pulse_dither.md, with the ways out).
Not run: tt, ff, 2.0 GHz, a retune by CTRL.RETUNE (the same `retune` output of the logic), and
a rise in C2 or a metastable sample in TCTRL's synchroniser. The pulse checker (s2.pulses) was tried on made-up
waveforms (a scratch script, not kept): a 50 % pulse, a 30 % one, a high runt peaking at 40 % of
vdd, a pulse peaking at 85 %, a dip to 60 % inside a long high pulse and a 40 % low pulse each came
out as such (the runts with width 0); on behavioural blocks (a scratch run at ss delays) the bench
ran through and read 46.4 % as its narrowest pulse, a low one after a code step.

## spine: the clock-spine stand-in (12 devices; ports `in out vdd vss`; bench part only)

Three repeaters of OBUF's driver: each a pre-driver inverter of 9 P / 8 N fins (rise and fall
equal at tt; 4 P fins, OBUF's old skewed drive, widened the high phase by 2.95 % of T at ss, 1.0
GHz: doc/failures/s2_low_pulse_dither.md) and a copy of the 32/32 driver; the last drives 5 fF
(`{5e-15*c_spread}`, inside the cell). The 20 fF at clk_out is the bench's, at OBUF's out (the
spine's `in`). Delay in the obuf bench: 27.92 / 37.77 / 21.58 ps (tt / ss / ff; 8c9fe2f).

## replica (40 devices; ports `in trim[1] trim[0] fb vdd vss`)

The loop locks where `clk_edge` plus the line plus the replica reach the decision edge,
`sample_range` falling d_sr after ck rises, one period later. With t_rx from the ideal source to
ck, the spine's output lines up with the source when

    replica delay = t_rx + t_obuf + t_spine + d_sr

(TCTRL's `clk_edge` delay appears on both sides and cancels). The replica chains copies of those
stages, each fed the edge its original sees in the main path:

1. OBUF's gate and driver at 1/4 (NAND 2 P / 5 + 7 N fins with the enable devices tied on, driver 8/8) on
   dl_out, as OBUF is: both see the line's slow edge.
2. The spine at 1/4 (pre-drivers 2/2, drivers 8/8) on the OBUF copy's output.
3. The pad's R and C scaled by 40 (2 kohm x r_spread, 0.25 fF x c_spread; the RX copy's input
   adds 0.8 fF) on the spine copy's output: a sharp edge, as RX has from a fast source.
4. RX at 1/2 (input 8 P / 10 N, output 6/6), with a dummy 5/5 inverter for the rest of TCTRL's ck
   load (halved).
5. TCTRL's path from ck to sample_range's falling edge, copied from cells/tctrl.sch at full size:
   ckc = INV(ck) 3/3, z = NOR2(ckc, hs) (NMOS 2, PMOS stack 6), sample_range = NOR2(z, c1bs)
   (NMOS 4, PMOS stack 6), with hs and c1bs held low.
6. An output inverter (4/4): fb rises when the copy of sample_range falls (SMP samples on fb's
   rising edge). The main path has no such stage; it and the extra wire load of the 1/4 copies are
   paid for by a lighter OBUF-copy load (0.5 fF against 20 fF / 4 = 5 fF) and the spine copy's own
   last load (0.35 fF besides the pad copy): gate delay against gate delay, so the balance holds
   at every corner.

**Trim.** `trim[1:0]` is a two's-complement step count: 00 (reset, used by every bench) 0, 01 +1,
11 -1, 10 -2. Two NMOS switches (4 fins) to ideal capacitors on fb: 0.45 fF closed by trim[0]
(+1), 1.4 fF closed while trim[1] is 0 (-2, through a 1/1 inverter), each plate held by
1 Gohm x r_spread.

| figure (bench replica) | tt | ss | ff | limit |
|---|---|---|---|---|
| replica_delay_ps (in to fb, trim 00) | 67.92 | 92.91 | 51.76 | |
| main_path_ps | 68.14 | 92.61 | 52.29 | |
| t_rx_ps / d_sr_ps / t_obuf_ps / t_spine_ps | 13.23 / 10.67 / 16.31 / 27.93 | 16.46 / 14.40 / 23.97 / 37.78 | 10.89 / 8.32 / 11.50 / 21.58 | |
| replica minus main, ps | -0.21 | +0.30 | -0.53 | |
| replica_error_pct (% of 500 ps) | 0.042 | 0.061 | 0.106 | ≤ 2 |
| replica_error_pct at 1.0 GHz (earlier run) | 0.06 | 0.02 | 0.12 | ≤ 2 |
| replica_power_uw, 2.0 GHz / 1.0 GHz (1.0 GHz: earlier run) | 16.76 / 8.5 | 15.69 / 8.3 | 19.35 / 9.8 | ≤ 60 (tt, 2 GHz) |
| replica_trim_p1_ps (01) | +2.16 | +3.41 | +1.42 | |
| replica_trim_m1_ps (11) | -1.18 | -2.08 | -0.65 | |
| replica_trim_m2_ps (10) | -2.73 | -4.48 | -1.74 | |
| tctrl_ck_load_ff | 3.45 | 3.12 | 3.98 | |

2.0 GHz: `signoff sim signoff/boodle.toml replica --corner C -j 1` at 8c9fe2f (2026-12-22; OBUF's
balanced gate and the spine's balanced pre-drivers, with their copies; 6.88 / 7.05 / 6.92 M
evaluations); the bench is that of 26c2de2 (branch cost-oe, 2026-12-21): the main path and the trim-00 replica in a deck of 9.4
periods, the trim replicas in a deck of their own (doc/cost.md, "replica"); the bench before it
(51245c2) gave errors of 0.0150 / 0.1423 / 0.0951 % on the cells of that time, and 26c2de2 0.010 / 0.156 / 0.090 %. The 1.0 GHz figures are
from earlier runs of the bench on the design of that time, not rerun here (no row asks for
them); those runs gave tctrl_ck_load_ff 2.39 / 2.18 / 2.75 fF.

The main path is measured on the real blocks: t_rx with ck loaded by TCTRL itself, d_sr as the mean
over the run's decision edges with TCTRL released and track high, t_obuf with `in` from the line's
last two cells, and t_spine from `out` to the stand-in's output. The trim-00 replica hangs on the
same `in`, and fb carries a stand-in of SMP's fb input. The trim deck gives each of the replicas at
trim 01, 10 and 11 its own copy of the line's last cells and an OBUF, so that their `in` is the one
the trim-00 replica sees. The two decks share only ideal sources. The first deck runs 9.4 periods
from 0 V (`uic`, failure note `replica_op_ff`): TCTRL is released at 2.2 T, its decision edges fall
at 5.33 T (acquisition) and 8.33 T (tracking), and every edge from 3 T to 8.4 T is measured, after
OBUF's gate has opened at 2.5 T. The trim deck opens its OBUFs at 1.5 T and measures in's rising
edge at 2.21 T, because once the gate is open the delays repeat to 0.005 ps from cycle to cycle.
The bench fails when its cells lack `tctrl` or `dcdl_cell`.

With dl_out from the real last two line cells in band 3 (slowest dl_out edge; scratch run of the
replica bench with dcdl_cell in its cells, ss): replica 97.8 ps, main 96.5 ps, error +1.35 ps
(0.27 %): the OBUF copy on dl_out follows OBUF's slowdown.

## Decisions where the conventions are silent

- The pad source's edge (15 ps, 0-100 %), as the loop bench has it.
- OBUF's delay is quoted on the rising edge (the aligned one); the falling edge is printed beside.
- oe_runt also sweeps `oe` around `in`'s rising edge (the edge an un-retimed gate would race), and
  adds the bisected metastable case.
- The replica's trim code is two's complement with 00 as the nominal (so a later trim can move
  both ways); every bench and the loop tie it to 00.
- The replica error is quoted in % of the 2 GHz period (500 ps) at every `fin_ghz`.

## Not done here

- No jitter figure for these blocks (the `jitter` bench is not built yet); OBUF's share of the
  supply-ripple figure is in doc/line.md, "Supply ripple" (0.05 ps/mV at ss); no mismatch run
  of the replica (15 mV a device; its 40 devices against the 60 of the path it copies).
- The cell lists of obuf, oe_runt and replica in signoff/boodle.toml hold no dcdl_cell, so signoff
  runs use the pass-path stand-in; with `dcdl_cell` added to them, the benches use the real cells.
