# BOODLE datasheet: the cocotb bench of the logic against the model

The bench `logic` (benches/logic.py) runs the logic (rtl/boodle_ctrl.sv) under Icarus through
cocotb 2.1 (cocotb_tools.runner), with TCTRL and SMP emulated in Python and every decision answered
by the model (model.blocks.early) on the delay table that the bench measures at its own corner
(model.tables.measure). It judges the logic's sequence, its registers, its restart sources and its
monitors against the contracts of the project conventions ("Timing of a step", "Restart sources",
"The logic's sequence") and doc/registers.md.

## The bench

1. `model.tables.measure(corner)` runs ngspice on the leaf cells that signoff gives the bench
   (`cell` = rx, tctrl, smp, ldrv, dcdl_cell, obuf, replica, spine) in $SIGNOFF_DIR; the table
   is pickled to $SIGNOFF_DIR/table.pkl for the tests (benches share no results: each corner's run
   measures its own table). Its cost is printed by the model (`device_evals`).
2. cocotb builds rtl/*.sv in $SIGNOFF_DIR/cocotb_build and runs tb/test_logic.py: one cocotb test
   a case group, each case one row of a file in tests/cases/. Each case appends one JSON line to
   $SIGNOFF_DIR/logic_results.jsonl; the simulator's log is $SIGNOFF_DIR/cocotb.log.
3. The bench prints `tests` (cases that ran), `failures` (cases that missed, plus every case of
   tests/cases/ that never reported: a group that crashes fails all its unreported cases), one
   `# MISS group/name: reason` line a failed case, and the figures below. It exits non-zero when
   the table cannot be measured, the logic does not build, or no case ran. Seeds are fixed
   (SIGNOFF_SEED when signoff gives one, else 1; each group draws from its own seeded stream).

Rows (signoff/boodle.toml): the locked row `logic` (logic.failures = 0 at tt); `logic_ss`,
`logic_ff` (the same at ss and ff, so that every corner's table counts); `logic_tests` (at least
284 cases ran; 284 are listed); `s4_late_locks`, `s4_false_errors` (0); `r3_cocotb_relock` (≤ 30
cycles); `r3_model_agreement` (pair by pair: each of the 110 pairs' cocotb relock against the
model's run of the same pair with RETUNE's fall at the cocotb pair's phase after `ck`, the worst
difference within 1 cycle; design review R3 and U5); `r5_error_pclk` (≤ 64 pclk cycles); `r5_relock` (≤ 30 cycles, from the first
restart that TCTRL takes after the clock's return: the return's one-shot, or the release flush
when `presetn` was released with the clock stopped). Issue 14 (design review U1 to U6) adds, at tt
(the same cases run at ss and ff, where `logic_ss` and `logic_ff` count every miss):
`s4_losses_of_lock` (0), `u1_restarts_after_relock` (0), `u2_second_restarts` (0), `u2_relock`
(≤ 30 cycles), `u3_oe_low_before_band` (≥ 2.9 cycles), `u4_bringup_lock` (≤ 30 cycles) and
`u4_bringup_restarts` (≤ 1). The bench also prints the table's cost (`table_device_evals_m`) and
cocotb's run time (`cocotb_s`).

The tests find the table through `BOODLE_LOGIC_TABLE` (the pickle of the dict that
`model.tables.measure` returned) and append their results to `BOODLE_LOGIC_RESULTS`, one JSON line a
case with its group, name, pass or the reasons it missed, and its figures. A case that raises, times
out or leaves a protocol fault (below, "Watchers") is a miss. tb/cases.py reads the CSV files for
both the tests and the bench.

The bench `logic_tb` runs the logic's own self-checking testbench (tb/boodle_ctrl_tb.sv) under
Icarus. It compiles rtl/*.sv with the testbench into the run folder, runs it and passes on its two
figures, `checks` and `failures`. A compile error, a crash, or output without both figures makes the
bench exit non-zero. No transistor corner bears on it (the configuration says `no_corners`).

## The loop around the logic (tb/loopenv.py)

**TCTRL**, cycle by cycle of the input clock `ck` (period T, changed at a rising edge, stopped
low when a case stops the clock), as the TCTRL datasheet (doc/tctrl_smp.md) and the conventions
describe it:

- flops on the rising ck: `rs1 rs2` synchronise rstn (`run = rs2`); `rt1 rt2` synchronise the
  logic's `retune` output;
- states C1 C2 C3 (the ÷3 counter), H1 H2 (hold), F (flush, and the state while run is low);
  from C1..C3 the synchronised rising edge (`rt1 & !rt2` before the edge) goes to H1; H1 → H2 →
  F; F stays while `rt2` was high in the cycle before the edge, else C1. A retune rise is acted on
  1 to 2 cycles later; from a fall, step 1's C1 comes 2 to 3 cycles later (the synchroniser, then
  one flush cycle with `rt2` low), as the transistor TCTRL of branch `tctrl` (c2ab903) does:
  "the last flush is the cycle that starts at the second rising ck after `off`";
- `restart = run & state in {H1, H2, F}` from the rising ck; `clk_sar` is a latch open while ck
  is low of `run & state in {C3, F}`: it rises at C3's and the first flush cycle's falling ck and
  stays high through a held flush (one rising edge);
- release: ck is stopped while presetn and rstn are low, restarted at a chosen phase, and rstn and
  presetn rise together at a random point of the third cycle; rs1 takes rstn at the next edge,
  the cycle in which run rises is the release flush (one clk_sar with restart high), C1 of step
  1 follows. The U4 cases release with the clock stopped and TCTRL's flops at 0 as after power-up
  (rs1, rs2 low, the state F): the release flush then comes with the clock's first edges.
- landing a write: with LAND_STEP the clock restarts at a phase such that a rising pclk edge falls
  inside acquisition step LAND_STEP (in its C1 at 0.2 to 0.8 T; 0 for the release flush's first
  half), and with LAND_WORD a CTRL write of that word lands on that edge. The write's set-up phase
  then starts before the step, so presetn is released up to two pclk cycles before rstn, well
  inside the activity monitor's 16 pclk cycles. CLOCK_STOPPED keeps the clock stopped after the
  release, and POWER_UP starts TCTRL's flops at 0 as in the U4 cases.

**SMP**: `early` is 0 from the rising ck of C1 (rst_dff falls, the sampler's reset shows); the
decision on the edge launched in that C1, for the band and code that the logic drives at the
launch and the period at the launch, is put on `early` at the next rising ck if the state goes on
to C2 (a hold from C1 resets the sampler before its decision). The logic takes it at clk_sar, 1.5
cycles later. The decision is `model.blocks.early(table, T, band, code, noise_ps, rng)`; a case
may force every decision to 1 or 0 (loss of lock).

**pclk**: 100 MHz (cocotb Clock, 10 ns) from a random phase of the group, asynchronous to ck
(its edges fall on ps steps of their own; at 1.0 and 2.0 GHz the two periods are commensurate
and the phase between them is set by each case's release). **APB**: set-up and access phases
driven at falling pclk edges, no wait states, `prdata` and `pslverr` read 200 ps before the
rising edge that ends the access phase; a write can be aimed at a given rising pclk edge.

**Watchers**: every change of lock, range_err, retune, oe, oe_clr, track and band with its time,
and TCTRL's rising and falling ck edges. Checked in every case: scode a thermometer code at every
launch, no unknown output at a launch, lock and range_err never both high (judged once a time step
has settled), oe low whenever restart is high, and (design review U3) the band changes only with
oe low over two falling ck edges or more: OBUF's retiming flops shut the gate on the second
falling edge after oe falls, so a band never loads behind an open gate. In U3's sequence the band
loads a whole tracking step after oe falls; at a restart 2.5 cycles after it (TCTRL's two hold
cycles and the flush's first half).

## The cases (tests/cases/, 284)

| group | cases | what is run | expected |
|---|---|---|---|
| lock | 22 | release at 1.0 to 2.0 GHz by 0.1 and 11 off-grid frequencies | lock within 30 cycles of the release, the model's loop delay at the verified code 0.5 to 1.5 periods |
| registers | 7 | reset values (clock held after the release), CTRL fields written and read back, STATUS and CODE while locked, FREQ at 1.0, 1.5, 2.0 GHz | doc/registers.md; FREQ within 3 counts of f_in · 2.56 µs / 3 |
| apb | 18 | writes to CODE, FREQ and unmapped addresses, reads of unmapped addresses, while locked at 1.4 GHz | pslverr in the access phase, read data 0, CTRL and STATUS unchanged, no restart |
| retune | 14 | retune_pin and CTRL.RETUNE (levels) interrupting band search, SAR, verify and tracking, the frequency changed while held; CTRL.RESTART (one-shot) written in each phase; T3: the pin and the register held 200 ns across 2.0 → 1.2 GHz | the hold interrupts the named phase; lock and oe low while held; lock within 30 cycles of the fall (the one-shot: of TCTRL's restart) at one period |
| loss_of_lock | 4 | every decision forced early (or late) from 12 steps after lock | lock falls within 9 forced decisions; LOL_COUNT 1; relock within 30 cycles of the restart; a STATUS write clears LOL_COUNT only |
| modes | 6 | T4: MODE 0, MODE 1 with N = 0, 2, 7, MODE 2, MODE 3 at the lock code, each held 10 µs | no restart, no loss of lock, lock high, every launch at one period; MODE 1 moves at most once every 2^max(N,1) decisions, MODE 2 never, MODE 3 holds the manual code; in modes 0, 1 and 2 the model's tracking (`model.loop.track_update`) fed the logic's own decisions gives the logic's band and code at every launch from eight steps after the write (MODE 1 from the first move, which opens a window), figure `model_decisions` |
| manual | 3 | MODE 3 with a band and code, then another code | the logic drives them within 40 steps, CODE reads them, no restart for 4 µs |
| unannounced | 11 | R1: steps of 1.0 → 1.9, 1.0 → 2.0, 2.0 → 1.0, 1.5 → 1.4 GHz 5.6 µs after lock (the monitor holds its reference), 1.5 → 1.52 (inside 3 %), steps during the SAR (after its first launch and after step 5's) and band search (after its second launch), and right after lock | a restart and a lock within 30 cycles of it (or, inside 3 %, no restart and lock kept); every lock after the step at one period; locked at one period 8 µs after the step |
| clock_stop | 4 | R5: ck stopped 2 µs while tracking (then at another frequency), 0.5 µs during the SAR, and absent at the release for 2 µs | range_err, NO_CLOCK, oe_clr, lock low within 64 pclk cycles; after the return a restart and a lock within 30 cycles of it at one period, NO_CLOCK and oe_clr cleared |
| range | 64 | R4: 0.850 to 0.995 and 2.005 to 2.150 GHz by 5 MHz; 0.5, 3.0, 0.3 and 20 GHz | lock or range_err by cycle 30, never both; within 8 µs range_err with TOO_SLOW or TOO_FAST (and BAND_FAIL at 0.3 and 20 GHz, beyond every corner's line), lock low; 0.995 and 2.005 GHz (within the monitor's 2 counts of its limits) may lock at one period instead |
| r3 | 1 | R3: all 110 ordered pairs of the 1.0 to 2.0 GHz grid by 0.1 in one chain (a seeded Euler walk), CTRL.RETUNE written 1 and 0 at random pclk phases, the frequency changed between | relock from the pclk edge that writes RETUNE = 0 within 30 cycles of the new frequency, at one period |
| s4 | 1 | S4: 1,000 acquisitions at seeded uniform frequencies from 1.0 to 2.0 GHz, each started by retune_pin held three cycles across the change, 1 ps rms Gaussian noise on every decision's margin; each lock held 12 steps or more (then 1 to 6 cycles) before the next retune, so that MODE 0's four equal updates after lock (U6) get to act | no late lock (over 30 cycles from the pin's fall), no range error, no loss of lock (figure `s4_losses_of_lock`: locks that fell before the next retune) |
| u1_pin_pulse | 11 | U1: locked at 1.0 GHz for three monitor windows, retune_pin high 2 to 12 input cycles of 1.0 GHz (one case each) while the source moves to 1.5 GHz at the pulse's middle | a relock within 30 cycles of 1.5 GHz from the pin's fall; then over three windows no restart, no fall of lock, LOL_COUNT 0, STATUS locked with no range error |
| u2_stop | 38 | U2: locked at 1.0 or 1.05 GHz for three windows, the input stopped low with its last falling edge 2 to 20 pclk cycles (one case each) before a window's end, for 1 µs, then back at the same frequency | range_err while stopped; the return's restart and lock within 30 cycles of it; then over two windows no second restart, no fall of lock, STATUS locked with no TOO_SLOW |
| u3_band | 4 | U3: locked at 1.0, 2.0, 1.4 and 1.6 GHz, then MODE 3 with MAN_BAND another band (0 or 3) and MAN_CODE the code in use | oe falls; the band loads a whole step later with track low for one step; track rises, oe a step after it; lock stays, no restart |
| u4_bringup | 76 | U4: presetn and TCTRL's rstn released 130 to 200 ns by 2 ns, 1 µs and 5 µs before the input clock's first edge, at 1.0 and 2.0 GHz, TCTRL's flops at 0 as after power-up | lock within 30 cycles of the clock's first edge; then over one window no fall of lock, one restart only (the release flush), oe_clr low, LOL_COUNT 0, no range error |

Where the contracts leave a choice, the bench does this:

- A CTRL.RESTART write crosses into clk_sar by two clk_sar flops and an edge detector: landed in
  step k, its one-shot rises at step k + 2's clk_sar and the hold interrupts step k + 3. A flush's
  single clk_sar edge serves a request it meets, so no one-shot can cut band search short; the
  restart cases land the write in the phase named and print the step the hold interrupted.
- Relock is counted from the fall of the level for the pin and CTRL.RETUNE (the pclk edge that
  writes the 0), and from TCTRL's restart for the one-shots (CTRL.RESTART, loss of lock, the
  monitors), in input cycles of the new frequency.
- The R5 relock is counted from TCTRL's first restart after the first rise of `retune` after the
  clock's return; the bench also prints the cycles from the return itself to lock.
- The U1 relock is counted from the pin's fall, the U2 relock from TCTRL's first restart after the
  clock's return, the U4 lock from the clock's first edge, in input cycles; U3's figure is the
  input cycles from oe's last fall before the band's change to that change, fewest over the cases
  (`u3_oe_low_before_band_cycles`).

## Figures by corner

Runs: `signoff sim signoff/boodle.toml logic --corner tt` (and ss, ff), branch cocotb commit
0c2f05b (the logic of branch `logic` 3585fdc, the model of branch `model` 96b396f), one run a
corner, seeds fixed. Each run measured its own table with the model (23.1, 25.0 and 22.9 M device
evaluations at tt, ss and ff: `table_device_evals_m`) and ran cocotb for 105, 91 and 91 s
(`cocotb_s`); the bench's wall times were 355, 360 and 296 s. The same figures came out of the
runs at ccf2e06 (logic a9f478d, model 7dc57ab). Since the tables' cut (branch cost-model, b7f4d9f) a table costs 16.6, 18.0
and 15.9 M at tt, ss and ff (doc/cost.md, model; the logic bench at ss gave the same figures).

| figure (bench `logic`) | tt | ss | ff | row |
|---|---|---|---|---|
| tests (cases that ran) | 153 | 153 | 153 | `logic_tests` ≥ 153 |
| failures | 1 | 0 | 1 | `logic` (tt), `logic_ss`, `logic_ff`: 0 |
| lock after release, cycles (22 frequencies; worst) | 26.40 | 26.40 | 26.40 | |
| loop delay at the verified code, periods (min to max) | 0.903 to 0.960 | 0.867 to 0.962 | 0.907 to 0.952 | |
| relock after the fall of retune_pin or CTRL.RETUNE, cycles (worst of 10) | 26.24 | 26.24 | 26.24 | |
| T3: pin held 200 ns across 2.0 → 1.2 GHz, relock from the fall, cycles | 25.92 | 25.92 | 25.92 | |
| relock after a one-shot (CTRL.RESTART, loss of lock, the monitor), from TCTRL's restart, cycles | 28.50 | 28.50 | 28.50 | |
| R1: unannounced 1.5 → 1.4 GHz, the monitor's restart after the step, µs | 2.05 | 2.05 | 2.05 | |
| R3: relock after CTRL.RETUNE, 110 pairs, worst / mean, cycles | 26.48 / 25.95 | 26.48 / 25.95 | 26.48 / 25.95 | `r3_cocotb_relock` ≤ 30 |
| R3: the model's worst over the same pairs (its own phases), cycles | 27.80 | 27.83 | 27.78 | |
| R3: difference of the worsts, cycles | 1.32 | 1.35 | 1.30 | `r3_model_agreement` ≤ 1: **missed** |
| after the merge (signoff sim de63c3d): R3 model's worst / difference, cycles | 26.80 / 0.32 | 26.83 / 0.35 | 26.78 / 0.30 | `r3_model_agreement` ≤ 1: met |
| R5: range_err after the clock stops, pclk cycles (worst of 4) | 18.19 | 18.19 | 18.19 | `r5_error_pclk` ≤ 64 |
| R5: lock after the return's restart, cycles | 28.50 | 28.50 | 28.50 | `r5_relock` ≤ 30 |
| R5: lock after the clock's return itself, cycles | 37.5 | 37.5 | 37.5 | |
| S4: acquisitions / late locks / false range errors | 1000 / 0 / 0 | 1000 / 0 / 0 | 1000 / 0 / 0 | `s4_late_locks`, `s4_false_errors` = 0 |
| S4: slowest lock from the pin's fall, cycles | 26.50 | 26.50 | 26.50 | |
| FREQ at 1.0 / 1.5 / 2.0 GHz (853.3 / 1280 / 1706.7 expected) | 854 / 1280 / 1707 | the same | the same | |

Most figures are the same at every corner because they are counts of the logic's steps, which no
table moves while each decision keeps its sign; the tables show in the loop delay at lock (in
periods) and in the R1 case below.

### Runs at 68bfb94 (branch logic-miss)

`signoff sim signoff/boodle.toml logic --corner tt` (and ss, ff) at 68bfb94: the logic of 51245c2
plus the retry of doc/failures/logic_band_fail_step.md (F = 30 in band 0, 1 or 2 reacquires
instead of a BAND_FAIL halt) and the two cases that it adds (`unannounced/r1_band_2p0_to_1p0`,
`r1_sar3_1p5_to_1p0`). 155 cases ran at each corner; failures 1, 0, 1 at tt, ss, ff (the known
miss below at tt and ff); every other figure of the bench the same as at 51245c2 (tt and ff;
signoff sim 51245c2) and as the table above at ss: lock after release 26.40 cycles worst, relock
after a one-shot 28.50, R3 26.48 / 25.95, R5 18.19 pclk cycles and 28.50 cycles, S4 0 late locks
and 0 false errors, R3's model agreement 0.32 / 0.35 / 0.30 cycles at tt, ss and ff. Tables
23.2, 25.1 and 23.0 M device evaluations; cocotb 71, 68 and 74 s. `logic_tb` at 68bfb94: 0
failures of 221,999 checks.

### Run at cb6a5cb (branch modes)

`signoff sim signoff/boodle.toml logic --corner ss -j 1` at cb6a5cb (the modes group's model check
added; 2026-12-21 17:19-17:24): 155 cases, 0 failures, every figure the same as CI run 2f992f8
printed at ss (table 18.06 M, cocotb 105 s). The model check ran over 5004, 4333, 5668, 6551 and
3667 decisions of `t4_mode0`, `t4_mode1_n0`, `t4_mode1_n2`, `t4_mode1_n7` and `t4_mode2`, with no
difference. With the planted fault `every_2n_plus_1` applied to a copy of the logic (a scratch
driver of the modes group alone on the ss table of CI run 2f992f8), it missed at `t4_mode1_n0`
and `t4_mode1_n2`, where the group's older check (at most one move every 2^N decisions) lets a
slower logic pass. tt and ff not run.

### Runs of the working tree (issue 14, design review U1 to U6)

A cocotb run of the working tree on the tables of signoff sim 9fce7c3 logic, at tt, ss and ff: the
logic, tb/ and tests/cases/ of issue 14 in the working tree (since committed in b8aeeef), one run
a corner on the table that signoff sim 9fce7c3, `logic`, measured at that corner. Not a signoff
run.

- 284 cases ran at each corner. Failures: 1 at tt and 1 at ff (`unannounced/r1_sar_2p0_to_1p0`,
  the listed miss below), 0 at ss. No case of `u1_pin_pulse`, `u2_stop`, `u3_band`, `u4_bringup`
  or `s4` missed, and no case missed the new standing check (the band changes only with oe low
  over two falling ck edges).
- U4: lock from the clock's first edge, worst of the 76 cases: 25.5 cycles at every corner (row
  `u4_bringup_lock` ≤ 30).
- U1: relock from the pin's fall, worst: 26.492 cycles.
- U2: relock from the return's restart, worst: 28.5 cycles (row `u2_relock` ≤ 30).
- U3: oe low before the band changes: 3.0 cycles (row `u3_oe_low_before_band` ≥ 2.9).
- S4: 0 late locks, 0 false range errors, 0 losses of lock (rows `s4_late_locks`,
  `s4_false_errors`, `s4_losses_of_lock`).
- `logic_tb` on the same tree: 0 failures.
- Pending a signoff run of the committed tree: every other figure of the table above on this tree
  (lock after release, the relocks, R3 and its model agreement, R5, FREQ, the tables' cost and
  cocotb's run time).

### Known misses (cases that stay in)

- `unannounced/r1_sar_2p0_to_1p0` (tt, ff): the input steps from 2.0 to 1.0 GHz with no retune at
  step 5 of the first acquisition. The SAR's upper bits were decided at 2.0 GHz, the verify at the
  final code reads early at 1.0 GHz, and lock rises with the loop at 0.49 periods (tt; 0.46 at ff);
  loss of lock restarts acquisition 8 steps later and the loop then locks at one period. The
  frequency monitor cannot help: it holds no reference count until a clean window after lock. On the
  ss table the model's decisions lock it at 0.52 periods, inside the case's 0.5, and it passes. The
  verify step checks only that the final code is early, not that the next ones are late, so a lock
  at under half a period passes it (design review R1's "a step during the SAR locks 0.6 T off"
  remains for a step within the SAR). The case stays in. Three attempts in the logic, none taken
  (doc/failures/ logic_r1_sar_step.md): the 3 % monitor's reference from the last clean window (no
  window at 2.0 GHz exists), a first verify after SAR bits 2..0 all early restarting acquisition
  (the case passes at tt, not on the ff table; 19 of 153 cases miss, S4 187 late locks; signoff sim
  0f27243, tt), and a 4-`pclk`-cycle 25 % frequency check (it never fires in this case: the miss
  stays, logic_tb 2 failures; signoff sim 2313ed5, tt). A fourth trial outside the specification
  (the single verify edge at R + 1, expecting late, when SAR bit 0 was kept) passes the case and
  misses S4 (7 late locks, 1 false range error of 1,000; signoff sim 8915a1c, tt). The same eight
  decisions come out at any constant frequency from 1.826 to 1.922 GHz on the tt table, so no rule
  on the decisions alone can reject this lock. Still missed at 68bfb94 (tt 0.492, ff 0.464 periods).
  Design review U6 keeps the single-edge verify and shortens such a wrong lock instead: in MODE 0
  the fourth update after lock, equal to the three before it, loses lock, so a wrong lock whose
  first three tracking decisions read early, as the verify did, ends at the third tracking
  `clk_sar` after the verify, 9 input cycles after `lock` rises (doc/logic_loop.md; doc/model.md
  gives wrong locks whose tracking decisions turn late after the verify, and last longer). The input contract (the frequency holds still from
  release to lock unless `retune` announces the change) and the bound are the datasheet's. Still
  missed, at tt and ff, in the working tree's runs above; the case stays in.
- `r3_model_agreement` (every corner): the model's TCTRL (model/loop.py) ends a held flush one
  cycle later than the transistor TCTRL of branch `tctrl` (c2ab903) and than this bench's: the
  model takes step 1's C1 at cycle m + 3 after a fall between ck[m-1] and ck[m], the transistor
  cell at m + 2 ("the last flush is the cycle that starts at the second rising ck after `off`";
  its `retune_fall_to_step1_cycles`, 2 to 3). The project conventions' count ("synchroniser 2 +
  last flush 1 + 23.5 = 26.5 cycles, plus up to one cycle of phase") matches the model, not the
  cell. One of the two needs to move; the relock limit (30) holds either way. **Resolved at the
  merge of issue 6** (de63c3d): the model now ends the flush as the cell does, and the difference
  is 0.32, 0.35 and 0.30 cycles at tt, ss and ff (signoff sim de63c3d, `logic`).

### Found on the way

- On the logic of branch `logic` 7c1ebd1 the three R5 cases that stop the clock in tracking or
  the SAR missed (signoff sim, `logic`, tt, ss and ff, commit 9a2ee37 and d7f76dd): 86, 44.5 and
  34.5 cycles from the first restart after the clock's return to lock. Loss of lock restarted
  acquisition first; the activity monitor's return request reached the clk_sar domain some
  20 ns later and restarted it again, and lock stayed low until NO_CLOCK cleared at the
  handshake's acknowledge. The logic's bafc5bc (failure note in a9f478d) releases NO_CLOCK's
  hold on the pins at the clk_sar edge that takes the return; the runs above show one restart
  after the return and 28.5 cycles.

### Not run

- No transistor run: every decision is the model's on a measured table; what the logic sees at
  its pins (early, restart, clk_sar) comes from the Python TCTRL and SMP above, not from the
  cells.
- Mismatch, supply drift (R8) and the model's noise beyond S4's 1 ps are not applied here.
- pclk is 100 MHz only (the logic's PCLK_KHZ default); other pclk rates are not run.
