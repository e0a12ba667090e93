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
retunes: docs/cost.md, "tctrl"), with the IP's loads: 32 line entries on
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
bench of branch cost-tctrl (111 cycles, the step control of docs/cost.md, "tctrl") reads the same
figures within 0.21 ps and 0.16 % of power at every corner and both frequencies, at about a
quarter of the count (docs/cost.md, "tctrl", the before and after table).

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

The plot tctrl_timing.png (docs/plots, `python3 benches/plot_tctrl.py RUN_FOLDER`) shows the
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

Since df1b7f4 (design review R13, docs/cost.md "smp") the bench finds the flip point with one
sampler a run (15 halvings, the same 2.4 fs interval), ends its aperture and resolution runs
sooner, and no longer measures the metastable window, which no row judges and which lay within
that interval; the other figures of the table are unchanged to every printed digit at tt, ss and
ff, except early_hold_ps (within 0.07 ps) and power_uw (within 0.3 %)
(`signoff sim signoff/boodle.toml smp --corner C` at 51245c2 and df1b7f4: tt -0.26001 ps,
34.174 ps, 268.56 ps, 2.3661 uW; ss -0.72632 ps, 47.274 ps, 274.47 ps, 2.2802 uW).

## Start-up (design review R14)

startup bench, TCTRL and SMP from power-up with rstn low (uic: every node at 0 V with the supply
on, SMP's storage forced to 0 or 1), fb an ideal copy of clk_edge 0.7 T (early) or 1.3 T (late)
later, four cases: startup_wrong = 0 of 4 at tt, ss and ff with the TCTRL before the held
flush, and 0 of 4 at ss with the held flush (commit c2ab903; tt and ff not rerun). In every case
the release flush's clk_sar comes with restart high and step 1's decision is the true one.
Since df1b7f4 (docs/cost.md, "startup") the transient ends just past step 1's decision read and
takes the loop bench's step control (trtol 1 at ff, where 2 aborted): startup_wrong = 0 of 4 at
tt, ss and ff (`signoff sim signoff/boodle.toml startup --corner C` at df1b7f4), every clk_sar,
restart, early and rst_dff edge within 0.93 ps of 51245c2's.

## Benches and their limits

- All decks carry `.option rshunt=1e9` (failure note "tctrl: no operating point at ff with
  dynamic storage nodes"): without it the operating
  point at ff does not solve. A deck of the whole IP that holds TCTRL and SMP needs the same.
- The loads are the IP's as built when these runs were made (dcdl_cell: 2 + 2 fins of clk_edge per
  cell; ldrv: 4-fin P and 2-fin N per bit on rst_dcdl, plus its 4 + 4-fin pass gate).
- Mismatch (15 mV 1-sigma `delvtrand` on every device, seeded) was run only as scratch decks at
  ss, 2 GHz, outside the signoff benches: the decision edge minus clk_edge over 12 TCTRL samples
  in tracking, mean +0.82 ps, sigma 0.68 ps, worst +1.97 ps (mean + 3 sigma = 2.9 ps against the
  3 ps match and the 0.6 % of T in the static phase-error budget); SMP's aperture over 16
  samples, mean -1.02 ps, sigma 0.52 ps, worst -1.92 ps (1 % of T = 5 ps in that budget). Neither
  bench loops over seeds yet.
- Not measured: the noise of TCTRL's clock path for the jitter bench. Not in the tctrl bench: a
  retune of two cycles or less (one flush), a retune held across rstn's release (the reset's F
  then stays held until the level falls), a retune that falls and rises again within a held
  flush (ST starts H1 again), and a metastable sample in rt1 or rt2. The mismatch figures above
  were run on the TCTRL before the held flush; the change rewired the clk_edge enable, which is
  steady across every launch, and did not touch the launch or decision-edge paths.
