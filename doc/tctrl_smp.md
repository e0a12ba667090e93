# BOODLE datasheet: the timing controller (TCTRL) and the sampler (SMP)

Both blocks are xschem leaf schematics (`cells/tctrl.sch`, `cells/smp.sch`, with symbols in the
architecture's port order), ASAP7 low-threshold FinFETs at l = 20 nm, every net with its wire load
`{wire_ff*1e-15*c_spread}`. Their benches are `benches/tctrl.py`, `benches/smp.py` and
`benches/startup.py`; every figure below names the run (`signoff sim signoff/boodle.toml BENCH
--corner C`, 2 GHz unless an `--at` is named).

## TCTRL

Ports: `ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vdd vss`.
226 transistors, 102 wire-load capacitors.

### Structure

- **Clocks.** `cn = !ck` and `cp = !cn` (3 fins) clock every flop and latch. The two outputs that
  must match come from a phase splitter fed by `ck` itself: `ckt`, ck through an always-on pass
  gate (12/12 fins), and `ckc = !ck`, an inverter (6/6).
- **Flops on the rising ck.** `rs1 rs2`: the `rstn` synchroniser (`run = rs2`); `rt1 rt2`: the
  `retune` synchroniser; `ST = rt1 & !rt2` is its rising edge, `rt2` the level read through
  both flops. All four are static master-slave
  transmission-gate flops (regenerative in both halves). The state `R a b` uses the same flop with
  a dynamic master (it holds only over a high half, at most 500 ps; the kit's leakage at ss, 125 C
  moves such a node by about 10 mV) and a static slave. A clock stopped low keeps the state; one
  stopped high for more than about 10 ns lets a master drift and the open slave follow, and the
  logic's no_clock path then restarts acquisition (the next-state logic leads every code,
  011 and 111 included, within a cycle to C1 or H1, or 111 to the held F while rt2 is high). Its master (M, the next state) moves only
  while ck is low, its slave (S, the state) only while ck is high; the output gates use M where
  they must be steady across a rising ck and S where they must be steady across a falling ck.
- **State.** C1 000, C2 001, C3 010 (the ÷3 counter), H1 100, H2 101 (the two hold cycles of a
  retune), F 110 (the flush; also the state held while rstn is low, and while the synchronised
  retune is high). 011 and 111 are never held.

      R_D = !run + ST + R (!a + rt2)        a_D = !run + !ST !a b + R a rt2        b_D = run !ST !a !b

  The flush hold (design review T3) is the term `R a rt2` of a_D and `R rt2` of R_D (in H1 and
  H2, `R !a` already keeps R): F stays F while `rt2` is high, and the cycle in which `rt2` reads
  low is the last flush. The level is taken from `rt2`, not `rt1`: the architecture's two-cycle
  synchroniser ("Errors and restarts") then stands before the level reaches the state, a
  metastable `rt1` has a whole cycle to resolve in `rt2`'s master, and the release comes
  synchroniser 2 + last flush 1 after retune's fall, as the conventions count (2 to 3 cycles
  with the phase). `rt2` is high from H1 on, so the hold never acts before F; `ST` and `rt2` are
  never high together, so a new rising edge after a fall (`ST` in a held F) starts H1 again.
  Cost: 8 transistors (1 fin each: the next-state gates have half a period to settle) and four
  wire loads. `ST` itself still reads `rt1`, one flop after the pin, as before this change.

  `R = 1` exactly in H1, H2, F, so `restart = run & R` is a single flop output gated by run and
  cannot glitch; the ÷3 counter's two-bit step (C2 -> C3) never reaches an output that is not
  masked by the clock phase at that moment.
- **Outputs.**

  | output | gate | equation |
  |---|---|---|
  | clk_edge | NAND2 (ckt next to the output, 20/12) + driver 16/32 | `ckt & !(R_M a_M) (clk_sar + track)` |
  | sample_range | NOR2 (8/12) of z and not-C1 | `C1_S & (ckc + acq clk_sar)`, z = `!(ckc + acq clk_sar)` (4/12) |
  | smp_en | one complex gate (2/3) | `!(rst_dff + track (a_M + !b_M))` |
  | rst_dcdl | complex gate (3/3) + driver 8/12 | `acq !R_M b_S (ckc + b_M) + a_S R_M a_M` |
  | rst_dff | one complex gate (2/2) | `R_M + !ck a_S` |
  | clk_sar | latch transparent while ck is low (1 fin) + driver 2/2 | `run a_S !b_S` (C3 or F) |
  | restart | NOR2 | `run R_S` |

  `track` is taken by a latch transparent while ck is low (so at every rising ck; the logic moves
  it only after clk_sar, in C3's low half), `acq = !track`. The clk_edge gate's enable moves only
  while ck is low (latch-based clock gate: clk_sar is the C1 enable, the masters the tracking one;
  `!(R_M a_M)`, the flush, masks both, because clk_sar stays high through a held flush and would
  otherwise launch in every F after the first: a rewiring of the enable gate, no new device);
  sample_range's low-half term is the mirror gate on `ckc`, whose enable (C1 of the slave) moves
  only while ck is high.
- **Decision-edge matching.** The launch (clk_edge rising) goes through the pass gate, an N stack
  and a single P; the decision edge (sample_range falling) through the inverter `ckc`, a P stack
  and a single N. Every node of both paths is sized so that device capacitance outweighs the
  0.15 fF wire (failure note "tctrl: clk_edge over budget at ss, and a decision edge that did not
  track it"): the two edges then move together over
  corners and wire load.

### Timing (project conventions, "Timing of a step")

The tctrl bench checks every output edge against the table, the start-up paragraph and the retune
paragraph over 111 cycles (release, 2 acquisition steps, 5 tracking steps and six retunes back to
back: three 3-cycle levels, in tracking and in acquisition after a C2 and after a C3; the logic's
one-shot, from a C3's clk_sar to the flush's; one held 20 cycles in tracking and one in
acquisition; 147 cycles up to commit 51245c2, with 8 acquisition steps and steps between the
retunes: doc/cost.md, "tctrl"), with the IP's loads: 32 line entries on
clk_edge (128 fins), LDRV on rst_dcdl (196 fins), SMP's inputs, a 2-fin clock input on clk_sar
(each load's own output on a wire's load).
Where the conventions leave a choice, TCTRL does this:

- **Reset.** rstn is synchronised (rs1, rs2); while run is low the state is held at F. The outputs
  take their reset values (clk_edge, sample_range, smp_en, clk_sar, restart low; rst_dcdl, rst_dff
  high) by the third rising ck after rstn falls (rst_dff already from the falling ck before it),
  not asynchronously. A release needs rstn low across one rising ck: rs1 then reads 0, run stays
  low for a cycle and the state reaches F before run rises. The loop bench's rstn, low for 1.75
  cycles from power-up, is enough (startup runs below start the same way).
- **Release flush.** The cycle in which run rises is a flush like a retune's F: rst_dcdl over its
  first half, rst_dff, restart high, and one clk_sar edge at its falling ck, at which the logic
  starts band search (the logic's rule for restart). C1 of step 1 follows at the next rising ck,
  two cycles after the release, as the conventions count.
- **Retune.** `rt1` is taken at the first rising ck after retune rises; the next rising ck starts
  H1 (restart rises). From the falling ck before H1, rst_dff is high and smp_en low; rst_dcdl is
  low in H1 and H2, so in tracking the line keeps running (clk_edge = ck in H1 and H2) while the
  logic's oe shuts OBUF; the high half of H1 follows what the cycle before set (after a C3 its
  clk_sar launches it, as in acquisition's C1). F: clk_edge low, rst_dcdl high over the first half
  only, so that LDRV has released the line half a period before step 1's launch (rst_dcdl falling
  at C1's rising ck would delay the launch by LDRV's 40 ps), rst_dff high, one clk_sar edge at its
  falling ck. restart falls at the end of F.
- **Held flush.** F lasts while `rt2` is high: the second rising ck that reads retune low starts
  the last flush, and C1 of step 1 follows, 2 to 3 cycles after retune's fall. In every held F
  clk_edge is low, rst_dcdl, rst_dff and restart high, smp_en and sample_range low, and clk_sar
  high from the first F's falling ck (its one rising edge, where the logic sees restart) until
  C1's falling ck; the last F releases rst_dcdl at its falling ck, as a single F does. A level
  longer than two cycles therefore flushes more than once: a 3-cycle level gives two F, the
  logic's one-shot (which lasts to the flush's clk_sar once the hold has begun) three, and a
  level of two cycles or less the one F of the rise. Each gives one restart sequence: one
  restart pulse and one clk_sar rise.
- **sample_range's rise** in acquisition follows the state flops (72 ps after ck at ss, 85 ps with
  doubled wire loads);
  only its fall, the decision edge, is matched to clk_edge. The earliest fb edge comes at least
  120 ps after the launch (line at code 0 plus replica, ff).

Runs: `signoff sim signoff/boodle.toml tctrl --corner C --at fin_ghz=F` (wire x2: also
`--at wire_ff=0.3`), the schematic and bench of branch tctrl, commit c2ab903, 2026-12-21. The
bench of branch cost-tctrl (111 cycles, the step control of doc/cost.md, "tctrl") reads the same
figures within 0.21 ps and 0.16 % of power at every corner and both frequencies, at about a
quarter of the count (doc/cost.md, "tctrl", the before and after table).

| figure (tctrl bench) | tt | tt, 1 GHz | ss | ss, 1 GHz | ff | ff, 1 GHz | ss, wire x2 | budget |
|---|---|---|---|---|---|---|---|---|
| clk_edge_delay_ps | 10.91 | 10.91 | 13.50 | 13.48 | 9.11 | 9.11 | 14.08 | <= 20 at ss |
| sr_match_ps (signed) | +0.25 | +0.25 | +0.75 | +0.75 | -0.15 | -0.14 | +1.80 | within 3 |
| clk_sar_after_ck_fall_ps | 30.9 | 30.9 | 39.4 | 39.1 | 25.1 | 25.1 | 47.3 | |
| power_uw (tracking) | 23.1 | 11.6 | 20.2 | 10.4 | 28.5 | 14.3 | 22.8 | <= 80 at tt, 2 GHz |
| protocol_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| held_flush_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| retune_to_flush_cycles | 3.45 | 3.45 | 3.45 | 3.45 | 3.45 | 3.45 | 3.45 | <= 4 |
| retune_fall_to_step1_cycles (latest) | 2.45 | 2.45 | 2.45 | 2.45 | 2.45 | 2.45 | 2.45 | <= 3 |
| retune_fall_to_step1_min_cycles | 2.15 | 2.15 | 2.15 | 2.15 | 2.15 | 2.15 | 2.15 | >= 2 |
| retune_to_step1_cycles (3-cycle level) | 5.45 | 5.45 | 5.45 | 5.45 | 5.45 | 5.45 | 5.45 | |

The retune figures in cycles, per retune (every run alike): the bench's retunes rise 0.45 T
before the rising ck that first reads them (the logic's one-shot 0.15 T), and fall as far before
one. Rise to the first flush 3.45 (one-shot 3.15): over all phases 3 to 4 cycles, two for the
synchroniser and the two hold cycles. Fall to step 1 2.45 (one-shot 2.15): over all phases 2 to 3,
the second flop reading the level low, then the last flush, as the conventions count. Flush cycles
seen: 2 for each 3-cycle level, 3 for the one-shot, 19 for each 20-cycle level, as planned, with
one clk_sar rise in each flush. retune_to_step1_cycles is the first 3-cycle level's rise to step 1:
4.45 before the hold (one flush), 5.45 now (failure note "tctrl: the retune row missed once the
flush was held").

The bench's reference is a per-cycle model of the conventions with the cycle kinds RST (rstn held
low), RF (the release cycle), C1, C2 and C3 of a step (track as taken at the step's rising ck of
C1), H1, H2 and F. Each output has a value for the high and the low half of every cycle, and each
change must show as one crossing of vdd/2 within a window after the ck edge that causes it. A
crossing with no expected change, a missing crossing, a crossing outside its window or a runt
(crossings of 25 % and 75 % of vdd that do not pair with those at 50 %) counts in
`protocol_errors`. The stimulus is ideal sources with 15 ps edges: ck at `fin_ghz` starting low,
rstn released at a falling ck after 5.5 cycles, and track raised 0.35 T after the clk_sar of
acquisition step 2 and lowered after the flush's clk_sar of a restart, as the logic does.
`sr_match_ps` is the decision-edge delay of sample_range less the clk_edge delay of the launch it
judges (worst magnitude, `sr_match_signed_ps` its sign). `held_flush_errors` counts, for each
retune, flush cycles other than the plan's, clk_sar rises in the flush other than one, any output
off its level (above 10 % or below 90 % of vdd) 0.45 T into each half of every F, and the protocol
errors between the first F and step 1's launch. `retune_to_step1_cycles` has no row, because the
conventions count relock from retune's fall. Each load inverter's output carries a wire's load,
as in the IP, because an open output let the first step into a fast transition take Newton where
BSIM-CMG returns NaN (doc/failures/tctrl_cost_steps.md).

Per-edge delays after their ck edge at ss, 2 GHz (tctrl bench log): clk_edge rise 13.5 ps, fall
17.4 ps; sample_range fall 14.2 ps, rise 18 to 72 ps; smp_en 21 to 71 ps; rst_dcdl 62 to 98 ps;
rst_dff 13 to 38 ps; clk_sar 36 to 39 ps; restart 42 to 52 ps. With doubled wire loads the
slowest, rst_dcdl's rise, is 115 ps.

Start-up: `signoff sim signoff/boodle.toml startup --corner ss` with this TCTRL (commit c2ab903):
startup_wrong = 0 of 4 cases.

The whole loop on transistors with this TCTRL, `signoff sim signoff/boodle.toml loop --corner tt
--at fin_ghz=2.0` (commit c2ab903; no retune in that stimulus): lock_cycles 26.38, lock_periods
1.008, phase_error_pct 0.69, power_uw 190.5, track_failures 0; device_evals_m 162.8 (R13's row,
125, is on the pending list), wall 2143 s.

The plot tctrl_timing.png (doc/plots, `python3 plots/tctrl.py RUN_FOLDER`) shows the
outputs of the tt, 2 GHz run (signoff sim, branch cost-tctrl at 3b59a8e, 2026-12-21 14:10):
release and acquisition, tracking into a 3-cycle retune (and the next retune's rise in its step
1), and the retunes held 20 cycles in tracking and in acquisition.

## SMP

Ports: `fb smp_en sample_range rst_dff early vdd vss`. 52 transistors, 22 wire-load capacitors.

- **Clock gate.** A static latch transparent while fb is low stores smp_en; `gclkb = NAND(fb,
  latch)` (fb next to the output, 2 fins) and `gclk = !gclkb`. smp_en may move while fb is high.
- **Sampling flop.** Master open while gclk is low: sample_range drives its pass gate directly (N
  2 fins, P 1), and the N device, which passes the falling decision edge, closes one NAND after fb:
  data and clock paths are both about one gate, so the aperture offset is a fraction of a
  picosecond at every corner (failure note "smp: aperture offset of +16.8 ps with a buffered
  data input"). The regenerative loop and the
  slave are 2 fins so that device capacitance, not wire, sets the time constant.
- **Reset.** rst_dff through three inverters reaches the keeper NANDs of master and slave (q = 0,
  late). The first of those inverters also closes the output latch (transparent while rst_dff is
  low), so the latch holds early before the flop resets, at every corner: early holds the decision
  from its resolution, past clk_sar and the logic's clock tree, until rst_dff falls at the next C1.

| figure (smp bench) | tt | ss | ff | ss, wire x2 | budget |
|---|---|---|---|---|---|
| aperture_ps | -0.26 | -0.73 | -0.06 | -0.56 | within 3 at ss |
| early_valid_ps (fb 1 ps before the flip) | 34.2 | 47.3 | 25.8 | 64.3 | <= 100 at ss |
| early_valid_20ps_ps | 14.5 | 26.5 | 6.4 | 42.1 | |
| tau_ps | 3.3 | 6.6 | 3.1 | 6.6 | |
| meta_window_fs (not settled 100 ps after the decision edge; no longer measured, see below) | 0.76 | 0.94 | 1.16 | 13.3 | |
| early_hold_ps (from clk_sar's rise) | 268.6 | 274.4 | 264.6 | 282.3 | >= 250 (T/2) |
| early_errors | 0 | 0 | 0 | 0 | 0 |
| power_uw (tracking step) | 2.36 | 2.28 | 2.65 | 3.31 | 10 at tt, 2 GHz (plan) |

The aperture is the skew of fb after the decision edge (both 15 ps edges, at vdd/2) at which the
stored decision flips; negative means fb must lead by that much. The metastable window is the span
of skews, both sides, in which early has not reached within 10 % of its rail 100 ps after the
decision edge (bisection in the log of the distance to the flip point).

Since df1b7f4 (design review R13, doc/cost.md "smp") the bench finds the flip point with one
sampler a run (15 halvings, the same 2.4 fs interval), ends its aperture and resolution runs
sooner, and no longer measures the metastable window, which no row judges and which lay within
that interval; the other figures of the table are unchanged to every printed digit at tt, ss and
ff, except early_hold_ps (within 0.07 ps) and power_uw (within 0.3 %)
(`signoff sim signoff/boodle.toml smp --corner C` at 51245c2 and df1b7f4: tt -0.26001 ps,
34.174 ps, 268.56 ps, 2.3661 uW; ss -0.72632 ps, 47.274 ps, 274.47 ps, 2.2802 uW).

The bench drives ideal sources with 15 ps edges, and early drives a 1-fin logic input. The
aperture search starts with one run of two samplers at -40 and +40 ps, which must read early and
late, then halves the interval 15 times with one sampler a run. The resolution run puts fb at the
flip point less d (20 ps down to 1 fs): `early_valid_ps` is early's rise from the decision edge at
d = 1 ps, `early_valid_20ps_ps` at 20 ps, and `tau_ps` the slope of that delay against -ln d from
1 fs to 100 fs. The aperture and resolution runs keep their fine steps (a 0.5 ps cap at the
default chgtol), because an acting truncation-error test moved the flip point by 24 fs and tau_ps
from 6.6 to 4.9 ps at ss. The one-step run takes the table's windows at `fin_ghz` (t = 0 at the
rising ck of C1): rst_dff over [-T/2, 0] and [5T/2, 3T], smp_en over [0, 5T/2] in acquisition or
[T/2, 3T/2] in tracking, and sample_range over [0, T] or [T/2, T]. fb comes 20 ps before or after
the decision edge, and in tracking a fb pulse comes every cycle, which the windows must reject.
`early_errors` counts cases where early does not take the true value within 100 ps of the decision
edge and hold it with no other crossing until rst_dff falls at 3T. `early_hold_ps` runs from
clk_sar's rise at 5T/2 to early leaving its value and must reach the next C1.

## Start-up (design review R14)

startup bench, TCTRL and SMP from power-up with rstn low (uic: every node at 0 V with the supply
on, SMP's storage forced to 0 or 1), fb an ideal copy of clk_edge 0.7 T (early) or 1.3 T (late)
later, four cases: startup_wrong = 0 of 4 at tt, ss and ff with the TCTRL before the held
flush, and 0 of 4 at ss with the held flush (commit c2ab903; tt and ff not rerun). In every case
the release flush's clk_sar comes with restart high and step 1's decision is the true one.
Since df1b7f4 (doc/cost.md, "startup") the transient ends just past step 1's decision read and
takes the loop bench's step control (trtol 1 at ff, where 2 aborted): startup_wrong = 0 of 4 at
tt, ss and ff (`signoff sim signoff/boodle.toml startup --corner C` at df1b7f4), every clk_sar,
restart, early and rst_dff edge within 0.93 ps of 51245c2's.

SMP's storage nodes (clock-gate latch, master, slave, output latch and early) start in the
power-up state through `.ic`, and TCTRL's own flops start wherever power-up takes them. rstn is
released at the falling ck of cycle 5. The logic takes early and restart at each rising clk_sar
after its 40 ps clock tree, and the first decision read is early at the first clk_sar edge with
restart low. `startup_wrong` counts cases whose first decision is wrong or that give a clk_sar edge
before step 1 which the logic would read as a decision. The transient ends 0.5 T after step 1's
decision edge plus the clock tree, because nothing later can change `startup_wrong`. Each case
keeps a TCTRL of its own, so that every SMP loads its own TCTRL's nets as in the IP (SMP's
power-up state moves rst_dff's first edge by 1.5 ps).

## Benches and their limits

- All decks carry `.option rshunt=1e9` (failure note "tctrl: no operating point at ff with
  dynamic storage nodes"): without it the operating
  point at ff does not solve. A deck of the whole IP that holds TCTRL and SMP needs the same.
- The loads are the IP's as built when these runs were made (dcdl_cell: 2 + 2 fins of clk_edge per
  cell; ldrv: 4-fin P and 2-fin N per bit on rst_dcdl, plus its 4 + 4-fin pass gate).
- Mismatch: TCTRL's decision-edge matching is measured in the static_mm bench (section "Decision-edge
  matching under mismatch"). SMP's aperture under mismatch was run only as scratch decks at ss,
  2 GHz: 16 samples, mean -1.02 ps, sigma 0.52 ps, worst -1.92 ps (1 % of T = 5 ps in the static
  phase-error budget); the smp bench does not loop over seeds.
- Not measured: the noise of TCTRL's clock path for the jitter bench. The retune cases that the
  tctrl bench leaves out, and a stopped clock, are in the tctrl_cases bench (section "Retune cases
  and a stopped clock").

## Decision-edge matching under mismatch

The static_mm bench (`benches/static_mm.py`; until 9073196 the tctrl_mm bench) runs TCTRL 31 times: the nominal cell (sample 0) and 30
samples, each with `delvtrand` on every one of its 226 devices, drawn from a normal of the corner's
`vt_sigma_mv` (15 mV) by numpy's default generator seeded 1000 × seed + sample (seed 1 unless
SIGNOFF_SEED is set). Each run uses the tctrl bench's ck, loads and step control and lasts 7.75
cycles. rstn is released at the first falling ck, the release flush follows in cycle 2, then one
acquisition step and one tracking step (track is raised 0.35 T after the first step's clk_sar). In
each step the figure is the decision edge's delay (sample_range falling after the rising ck of C2)
minus the delay of the launch it judges (clk_edge rising at C1). The row's figure is
max(|mu + 3 sigma|, |mu - 3 sigma|) over the 30 samples, in the worse of the two steps.

The table gives the run `signoff sim signoff/boodle.toml tctrl_mm --corner ss` (commit 19bbb01,
2.0 GHz; rerun at db07cb9 with the rows, every figure the same: both rows met). static_mm gives
the same figure from the same decks and seeds (2.313 ps, signoff sim 9073196, static_mm, ss).

| figure (tctrl_mm, ss) | acquisition step | tracking step | budget |
|---|---|---|---|
| nominal (sample 0) | +0.79 ps | +0.77 ps | |
| mean over 30 samples | +0.752 ps | +0.753 ps | |
| sigma | 0.520 ps | 0.515 ps | |
| max(\|mu ± 3 sigma\|) (`sr_mm_3sigma_ps`: the acquisition step) | 2.31 ps | 2.30 ps | <= 3 ps |
| samples, range | -0.10 to +2.03 ps | -0.09 to +2.00 ps | 30 samples |

The two steps differ by at most 0.034 ps in any sample: the launch and the decision edge take the
same devices in both modes, and only the static enable of the clk_edge gate differs. The earlier
hand count (12 samples, tracking, before the held flush) gave mean +0.82 ps and sigma 0.68 ps
(2.9 ps). The cost is 43.8 M evaluations in 31 runs, so the rows run at ss only: ss has the
slowest edges and the largest nominal match of the three corners (tctrl bench: +0.75 ps against
+0.25 at tt and -0.15 at ff). The measurement functions have unit tests
(`python3 -m pytest tests/unit`).

## Retune cases and a stopped clock

The tctrl_cases bench (`benches/tctrl_cases.py`) checks each case edge by edge with the tctrl
bench's protocol checker. The reference is a cycle model of TCTRL's next-state equations, with
rstn, retune and track as the flops take them at each rising ck, so that each case's plan follows
from its stimulus. Cases (acquisition unless named):

| case | stimulus | cycles the reference gives |
|---|---|---|
| short | a 2-cycle level rising in C2; a 1-cycle level rising in C1 of the step 1 after it | one F each |
| held_release | retune high from cycle 1 of reset to 3 cycles after the release flush | RST, then F held 6 cycles, C1 |
| refall | a level that falls and rises again one cycle later (inside the held flush); one that rises again two cycles after its fall (in the last flush) | F held, H1 H2 again; F, C1, H1 H2 F F |
| meta | a 3.5-cycle level whose rise is bisected (11 halvings of ±20 ps, 20 fs) onto rt1's sampling edge, the rising ck of a C2 | checked against both outcomes, the fewer errors counted |
| clock stop | tracking; ck stopped high at C2's rising ck for 1 us; the logic's one-shot from the second clk_sar after the return to the flush's clk_sar, track lowered 0.35 T after it | from the first clk_sar after the return: its state (C3, or F with restart high), then step, H1 H2, three F, steps 1 and 2 |

Two behaviours are part of the reference that the tctrl bench does not exercise. A new rise read in
a held F starts H1 again (ST and rt2 are never high together), and H1 after an F launches clk_edge
in its high half, because the flush's clk_sar enables the clk_edge gate in the low half before it,
as a C3's does. The clock-stop run is chained by node voltages (ngspice `wrnodev`, taken as `.ic`
by the next run). The first run goes from reset to two cycles into the stop. The stop itself is run
in 25 ns segments at steps of up to 100 ps, and a segment that aborts is run again at the tctrl
bench's 10 ps: a dynamic node drifting over a gate's threshold starts a regeneration from rest,
and a 100 ps step into it fails Newton. Two runs of the return follow, one without the one-shot
(to find the second clk_sar edge) and one with it.

Runs: `signoff sim signoff/boodle.toml tctrl_cases --corner C` (commit 0d08f77, 2.0 GHz; ss rerun at
db07cb9, every figure the same: both rows met).

| figure (tctrl_cases) | tt | ss | ff | row |
|---|---|---|---|---|
| short_errors, held_release_errors, refall_errors, meta_errors | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | |
| retune_case_errors | 0 | 0 | 0 | tctrl_retune_cases, 0 at ss |
| clock_stop_errors | 0 | 0 | 0 | tctrl_clock_stop, 0 at ss |
| metastable sample: rise after ck, outcome, rt1 at vdd/2 after ck | +2.646 ps, at the C2, 52.8 ps | +2.334 ps, a cycle later, 34.4 ps | +2.646 ps, at the C2, 41.4 ps | |
| state after the stop (first clk_sar after the return, in cycle 2) | F, restart high | C3 | F, restart high | |
| outputs at the end of the stop | clk_edge, rst_dff, clk_sar, restart high | smp_en 0.44 V, the rest at their rails | clk_edge, rst_dff, clk_sar, restart high | |
| stop segments run again at 10 ps | 2 of 40 | none | 1 of 40 | |
| device_evals_m, ngspice_runs | 32.23, 63 | 25.33, 61 | 33.66, 62 | |

While ck is stopped high the dynamic masters drift, and the outputs follow them. At ss, 125 C
smp_en stands at 0.44 V at the end of the stop. At tt and ff the state has become F by then, with
restart and rst_dff high. After the return TCTRL reaches C3 or F within two cycles in every run,
and from the first clk_sar on every edge is where the reference puts it. The restart's flush lasts
the one-shot's three cycles with one clk_sar rise, and steps 1 and 2 are clean. No output shows a
runt after it first reaches a rail following the return. smp_en's fall from the 0.44 V it was left
at is not counted as a runt, since that check starts at each output's first rail. The first ss run,
on this bench before that rule (between 19bbb01 and 6d144b8, not committed), counted it as one
(clock_stop_errors 1). A mid-rail smp_en makes no SMP clock edge by itself: SMP's gated clock is
NAND(fb, latch), and fb stops with the line.

## The retune row (pending)

Row tctrl_retune (the bench's first retune, a 3-cycle level, reaches step 1 in at most 5 cycles)
stays at 5.45 cycles. Attempts 2 and 3 (doc/failures/tctrl_retune_row_held.md) ended the hold on
the first synchroniser flop. Each met the row at 4.45 cycles but broke design review T3's rows
(tctrl_retune_release_min 1.15 against 2, tctrl_held_flush and tctrl_protocol), so the cell is
unchanged. The note shows why no change of TCTRL can meet both rows for a 3-cycle level that rises
and falls 0.45 T before a rising ck. The rise to step 1 is the level's 3 cycles plus the fall to
step 1, and the latter is at least 2.45 under tctrl_retune_release_min. Reading rt2 for the
rising-edge detect (pending find tctrl_st_rt1) would add a cycle before the first flush (4.45
against tctrl_retune_to_flush's 4). The metastable case above measures what reading rt1 costs: rt1
settled 34 to 53 ps after ck for a rise within 20 fs of its flip point, against the half period
before the next-state masters read ST.

## RX's ck load stand-in

The rx bench hangs an inverter on ck in place of TCTRL's clock input. It now has 60 gate fins (it
had 40), and the bench prints its charge over a rising ck edge as `ck_load_ff`, measured the way
the replica bench measures TCTRL itself (`tctrl_ck_load_ff`). Runs are `signoff sim
signoff/boodle.toml rx --corner C` (2.0 GHz). The before column is 40 fins (commit d4133c6, with
the charge printed from the working tree before b33fb84); the after column is b33fb84.

| figure (rx) | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| ck_load_ff (stand-in) | 2.33 / 3.49 | 2.07 / 3.11 | 2.72 / 4.09 |
| replica bench's tctrl_ck_load_ff (ss, ff: as the pending find rx_ck_load gave them) | 3.445 (signoff sim 0d08f77, replica, tt) | 3.12 | 3.98 |
| rx_delay_ps (row: <= 25) | 12.15 / 13.11 | 14.94 / 16.25 | 10.08 / 10.88 |
| rx_delay_fall_ps | 12.81 / 13.71 | 16.05 / 17.20 | 10.59 / 11.36 |
| rx_slew_ps (row: <= 20) | 5.26 / 6.76 | 7.27 / 9.32 | 4.11 / 5.26 |
| rx_power_uw (row: <= 60) | 4.69 / 5.85 | 4.00 / 4.92 | 5.88 / 7.39 |
| rx_duty_pct (row: 48 to 52) | 50.13 / 50.12 | 50.22 / 50.19 | 50.10 / 50.10 |
| rx_pad_load_ff | 0.465 / 0.465 | 0.415 / 0.415 | 0.545 / 0.545 |

Every rx row still holds. doc/rx_obuf.md's rx section still gives the former stand-in (40 fins,
2.3 fF) and the former figures.
