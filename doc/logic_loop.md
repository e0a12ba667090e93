# BOODLE datasheet: the logic, the behavioural blocks, the IP's netlist and the loop benches

## The logic: boodle_ctrl (rtl/boodle_ctrl.sv)

Synthesisable SystemVerilog, `timescale 1ns/1ps` (for ngspice's d_cosim through Icarus), one
parameter `PCLK_KHZ` (100000). Ports (doc/registers.md, "Pins of boodle_ctrl"): `clk_sar restart
early pclk presetn psel penable pwrite paddr[3:0] pwdata[15:0] retune_pin` in, `prdata[15:0]
scode[31:0] band[1:0] track oe oe_clr retune lock range_err pslverr` out. The register map and the
monitors' contract are doc/registers.md; this chapter gives the sequence, the reasons for the
choices the project conventions leave open, and the arithmetic.

Two clock domains, both reset asynchronously by `presetn`:

- **clk_sar** (one rising edge a step, three input cycles): the sequencer. At each rising edge it
  takes `early` and `restart`.
- **pclk**: the APB registers, the frequency monitor and the activity monitor.

Crossings: status bits into `pclk` by two flops each, the code and band in Gray code; the
configuration (MODE, N, MAN_BAND, MAN_CODE) into `clk_sar` by two flops and a third that must
agree with the second (a CTRL write lands whole and acts from the fifth `clk_sar` edge); restart
requests from `pclk` by a four-phase handshake whose requests merge while it is busy; NO_CLOCK
(with the count `pclk` saw as it latched), loss-of-lock events and each restart that TCTRL took
(design review U1) by toggles; `clk_sar`'s edge count as a 16-bit Gray counter.

### Sequence (at each rising clk_sar)

| step | line state | at clk_sar |
|---|---|---|
| reset | band 1, code 24 | |
| 1 | band 1, code 24 | early: band 2, else band 0 |
| 2 | band 2 or 0, code 24 | early: band + 1; SAR trial code 16 |
| 3 to 7 | SAR trial codes, bit 4 to bit 0 | keep the trial bit when early, set the next |
| after 7 | | R = SAR result, F = R − 1. F above 29 in band 0, 1 or 2 (the input slowed during acquisition): back to step 1 once, as a failed verify; otherwise F outside 2 to 29 (R = 0 or 1 included), or a second such end: `range_err`, kind BAND_FAIL; the logic halts (doc/conventions.md, step 8; doc/failures/logic_band_fail_step.md) |
| 8 (verify) | one edge at F | early: `lock`, `track`, `oe` rise, code F + 1 = R. Late: back to step 1; a second failed verify: `range_err`, kind VERIFY_FAIL |
| tracking | by MODE | 0: ±1 each decision; 1: ±1 once every 2^N decisions by the sign of their sum; 2: frozen; 3: manual (below) |
| loss of lock | | modes 0 and 1: 8 equal code updates in a row, or an update up at code 31 or down at code 0; in MODE 0 also the fourth update after lock when it equals the three before it (the verify's move the first, design review U6): `lock` and `oe` fall, the code freezes, the one-shot rises |
| manual band change, e0 | tracking (or manual), gate open | MODE 3 with MAN_BAND other than the band in use (U3): `oe` falls, the code freezes |
| e1 | the frozen code; OBUF's falling-edge flops shut the gate | the new band loads, `track` falls |
| e2 | an acquisition step: one C1 launch, `rst_dcdl` high all of C2 (the line emptied); gate shut | `track` rises |
| e3 | a tracking step at the frozen code, gate shut | `oe` rises; back to tracking (or manual); `lock` unchanged throughout |
| one-shot from pclk, or the clock's return | | a CTRL.RESTART write or a monitor's restart, or NO_CLOCK's toggle (two flops) not served by a later restart (U4), taken at this edge: `lock` and `oe` fall, the code freezes, the one-shot rises; the return taken while locked is a loss of lock (LOL_COUNT) |
| restart | (TCTRL's flush cycle) | band 1, code 24, step 1; `lock`, `track`, `oe`, `range_err` (its sequencer kinds) low; the restart report to `pclk` toggles and the edge count at this edge is stored (U1, U4) |

Lock comes at the eighth `clk_sar` after release or after the restart edge: 2.5 cycles of
sequencer (rstn released at a falling ck edge, the benches' choice) + 7 × 3 + 2.5 cycles + the
logic's 150 ps: 26.19 cycles at 1.0 GHz, 26.38 at 2.0 GHz (loop_behav, below).

### Restart sources (conventions, "Restart sources"; design review T3)

`retune = retune_pin | CTRL.RETUNE | oneshot`. The pin and the register bit are levels: TCTRL
holds the flush while its synchronised `retune` is high and starts band search one cycle after
its fall. `oneshot` is a `clk_sar` flop, high from the rising edge at which a source is taken to
the next rising edge. Sources: a loss of lock; leaving MODE 3 without a verified lock; the clock's
return after NO_CLOCK (unless a later restart served it, below); the `pclk` requests (a
CTRL.RESTART write, the frequency monitor's 3 % rule, a count back inside the window). A one-shot
that rises in a running step is followed by no ordinary `clk_sar` edge: TCTRL's synchroniser
takes it before C2 ends and suppresses C3, so its next edge is the flush's, at which the logic
sees `restart` and the one-shot falls (4 input cycles; longer only while a level holds the
flush). A source met at an edge with `restart` high is
served by that restart and raises nothing: otherwise a one-shot raised at the only `clk_sar` edge
of a held flush would stay high after the levels fall and hold the loop flushed for ever (the
planted fault `oneshot_at_restart`). So no source held high masks another, and a level held high
only delays acquisition to its own fall.

Every restart that TCTRL takes is reported to `pclk` (design review U1): at each rising `clk_sar`
with `restart` high a `clk_sar` flop (`rtk_tgl_q`) toggles and `rcnt_q` takes that edge's count
(`fbin_q + 1`). `pclk` synchronises the toggle with three flops; its edge `rtk_ev` is a restart
source of the monitors, like the pin and CTRL.RETUNE: it voids the window in progress, the last
clean window and the reference. Before, a `retune_pin` pulse shorter than a `pclk` period could
pass between two `pclk` edges: the loop relocked at the new frequency against the old reference,
and the next window restarted it.

The clock's return is served by a restart (design review U4, V5): as NO_CLOCK latches, `pclk`
stores the count it saw then (`nc_cnt_q`, which follows the count while NO_CLOCK is low, so the
comparison is steady while NO_CLOCK waits). When the toggle reaches the `clk_sar` domain (two
flops), the return raises nothing if TCTRL's last restart came at a later count (`rcnt_q −
nc_cnt_q` above 0 and below 2^15, a 16-bit wrap-around compare); otherwise it takes the one-shot
as before, at the second or third `clk_sar` edge after the return. With `presetn` released before
the input clock runs (the ordinary bring-up order) NO_CLOCK latches, and the release flush that
the clock's first edges bring is that later restart: one acquisition only. NO_CLOCK can also latch
20 to 30 ns after the clock has started, while its first `clk_sar` edges are still in `pclk`'s
synchroniser; the count `pclk` saw is then older than the flush, and the return is served too.

Relock from a level's fall (measured at the `retune` node): the first rising `ck` after the fall
(a phase φ of 0 to 1 cycle) clears the synchroniser's first flop, the next its second; the last
flush cycle follows, then C1 of step 1, and lock at step 8's `clk_sar` 23.5 cycles later, plus the
logic's 150 ps: 25.5 cycles + φ + 150 ps, 25.65 to 26.65 cycles at 1.0 GHz, 25.8 to 26.8 at 2.0 GHz
(the conventions' "2 + 1 + 23.5 = 26.5, plus up to one cycle of phase" is the upper end).

### Tracking modes (CTRL.MODE) and loss of lock (design review T4)

- **0, continuous**: each decision moves the code ±1 (one `scode` bit).
- **1, every 2^N decisions** (N from 1 to 7; a written 0 is stored as 1): the decisions of a
  window are summed (early +1, late −1); at its end the code moves one step in the sum's direction,
  and a zero sum holds it. Locked on the dither R / R + 1 the code moves every 2^N decisions.
- **2, frozen**: no move. Chosen before lock, the code stays at the lock code R; chosen while
  tracking, it stays where it is (no jump back, so one `scode` bit at most ever moves a step).
- **3, manual**: while tracking, the code walks to MAN_CODE one step a `clk_sar` edge with the
  gate open, then holds; `lock`, `track` and `oe` stay. A MAN_BAND other than the band in use loads
  behind a shut gate (design review U3, V1; the rows e0 to e3 of the sequence): `oe` falls and the
  code freezes for a whole tracking step, so OBUF's falling-edge flops have shut the gate; then
  `track` falls for one acquisition step in which the band loads while `rst_dcdl` empties the
  line; `track` rises for a step with the gate still shut; then `oe` rises and the code walks on.
  `lock` is not changed by it. Loaded at once, a band change switched the cells with a pulse
  inside the line, and a runt reached the spine with `lock` and `oe` high (U3); dropping `oe` and
  `track` at the same edge still let the acquisition step's single C1 launch through the gate,
  which shuts only after two falling `dl_out` edges (V1). Released to mode 0 or 1, tracking
  goes on from that code: the push runs of design review S5 start tracking 3 codes high or low this
  way. Outside tracking (acquiring, or halted on a range error: bring-up) the next `clk_sar` loads
  MAN_BAND and MAN_CODE at once (the line is idle in acquisition), raises `track` and `oe` and
  leaves `lock` low; a later MAN_BAND change there goes through the same four edges; leaving mode 3
  from there restarts acquisition through the one-shot (the line carries the clock: switching
  `track` off without TCTRL's flush could judge an old edge). Otherwise the band changes only in
  acquisition (`oe` low) and at a restart.
- **Loss of lock counts code updates**: a decision in mode 0, a window's move in mode 1 (a zero sum
  starts the run again), none in modes 2 and 3. Eight equal updates in a row (the verify's move
  counts as the first), or an update up at 31 or down at 0, lose lock. A mode change while tracking
  starts a new window and a new run. In modes 2 and 3 every decision can be equal for ever (frozen
  at R: always early); counted as decisions, they would restart the loop every 8 steps, which is
  the failing case of T4 (planted fault `lol_per_decision`).
- **MODE 0 right after lock: four** (design review U6, V4). When the first four updates after lock
  (the verify's move F → R the first) are all equal, lock is lost at the fourth; after them, eight
  as above. At a true lock R reads early and R + 1 may flip under noise, but R + 2 reads late by an
  LSB, so four equal updates do not come at a true lock. A wrong lock after an unannounced step
  during acquisition whose first three tracking decisions read early, as the verify did, ends at
  the third tracking `clk_sar` after the verify edge, 9 input cycles after `lock` rises (the model
  finds wrong locks whose tracking decisions turn late after the verify, and last longer:
  doc/model.md). MODE 1 keeps eight: a window's move can follow drift four times in a row (in
  MODE 1, N = 7 at ss 1.0 GHz with R8's drift the verify, R, R + 1, R + 2 are four equal updates
  at a true lock). The input contract (the frequency holds still from release to lock unless `retune`
  announces the change) and the bound are the datasheet's; the single-edge verify stays.

### Monitors: the arithmetic

- **Window**: 256 `pclk` cycles, 2.56 µs at 100 MHz. The count of `clk_sar` edges (f_in / 3) in
  it: N = f_in · 256 / (3 · f_pclk); 1.0 GHz gives 853.3, 1.5 GHz 1280, 2.0 GHz 1706.7. `clk_sar`
  runs a 16-bit Gray counter; `pclk` samples it through two flops (a sample is always one of two
  neighbouring values) and subtracts the value at the last window end: ±1 count of quantisation at
  each end, ±2 in all. 16 bits hold 65535 edges a window, 76 GHz at 100 MHz.
- **Range**: TOO_SLOW below LO = floor(0.995e6 · 256 / (3 · PCLK_KHZ)) = 849, TOO_FAST above
  HI = ceil(2.005e6 · 256 / (3 · PCLK_KHZ)) = 1711: the 0.5 % guard (4.3 and 8.5 counts) holds the
  ±2 counts, so 1.0 and 2.0 GHz themselves never read out of range.
- **3 % rule**: 100 · |N − N_ref| > 3 · N_ref, with 100 = 64 + 32 + 4 (shifts and adds). At
  1.0 GHz 3 % is 25.6 counts, against ±2 of quantisation: a 2 % change (17 counts) never restarts,
  a 4 % one (34) always does. Detection takes up to two windows after the step (5.1 µs); design
  review T2 keeps this out of the announced relock row.
- **Clean windows**: only windows during which no restart source was seen (the pin through two
  flops, CTRL.RETUNE, a request of the monitor's own, a loss of lock, and a restart that TCTRL took:
  `rtk_ev`, U1), NO_CLOCK was low and every `pclk` cycle saw a `clk_sar` edge (`edge_seen`, U2) are
  judged (the first after reset neither). The last rule is for a clock that stops near a window's
  end: NO_CLOCK rises only 16 `pclk` cycles after the stop, so a window ending 4 to 19 `pclk`
  cycles after it was judged short of edges and latched TOO_SLOW; after the clock's return `lock`
  stayed low while the output ran, and the first window in range restarted the loop (U2). The
  reference at lock is the last clean window when one ended since the last restart source, else
  the first clean window after lock. An announced change (its level sources make the windows
  around it unclean) is so never judged against the old frequency, and a step during acquisition
  (no restart source) is.
- **Activity**: 16 `pclk` cycles (160 ns) without a change of the synchronised counter; the flags
  rise 20 `pclk` cycles after the last `clk_sar` edge (16 of count, two synchroniser flops, the
  compare with the last sample, the flag's flop; 20 in the testbench).
  The count is held while `retune_pin` (two flops) or CTRL.RETUNE is high: a held flush stops
  `clk_sar`. When the clock returns, the second or third `clk_sar` edge takes NO_CLOCK's toggle
  (two flops) and a one-shot restart; relock at the eighth `clk_sar` after the restart edge. A
  restart that TCTRL took after the count at which NO_CLOCK latched serves the return instead, with
  no one-shot (U4, "Restart sources" above).

### Decisions taken where the project conventions are silent

- **The verify step's early decision is the first tracking move** (code F → F + 1 = R). R is the
  largest early code and R + 1 is late, so the dither R / R + 1 starts at once and the decisions
  alternate from the first tracking step. It counts as the first update of a run.
- **BAND_FAIL in every band**: the SAR's end outside codes 2 to 29 is BAND_FAIL whatever band the
  search picked (F above 29 in bands 0 to 2 first restarts acquisition once: doc/failures/logic_band_fail_step.md); with a monotonic line it happens only in band 3 (too slow) or band 0 (too fast),
  and which one the monitor's TOO_SLOW / TOO_FAST tells (a 0.9 GHz input at ff: "too slow, band
  search failed", design review R4).
- **After a range error the logic halts** (track, oe, lock low, the code kept) until a restart
  (CTRL.RESTART, a level, the monitor's count back in the window) or reset, or MODE 3.
- **After a failed verify, acquisition restarts directly** at step 1 (the line is in acquisition
  mode already, no flush is needed); the count of failed verifies clears at a restart or reset.
- **Every one-shot drops `lock` and `oe` at the edge where it rises** (the restart follows; the
  gate is shut before the code moves); the levels act through `oe = oe_q & ~restart`.
- **TOO_SLOW / TOO_FAST are live**: set and cleared by each clean window; they hold `lock` low
  while set (the sequencer may track on) and a clean window back in range restarts acquisition,
  so a part halted at an out-of-range frequency relocks when the input comes back without software.
  A restart that TCTRL took (`rtk_ev`) clears both and raises no such restart (U2): the restart
  starts acquisition anyway, and the next clean window sets them again if the input is still out
  of range.
- **NO_CLOCK leaves the pins at the `clk_sar` edge that takes the clock's return** (not when `pclk`
  sees it, three `pclk` cycles later): lock then comes at the eighth `clk_sar` after the restart
  edge (doc/failures/logic_noclock_lock_mask.md). It acts on the pins (`lock` low, `range_err`,
  `oe_clr`) only until that edge, and not at all once a later restart has served the return (U4);
  the STATUS bit still clears only when the toggle's acknowledge reaches `pclk`.
- **LOL_COUNT** counts the sequencer's losses of lock (its own, and the clock's return taken while
  the sequencer was locked) and the 3 % rule's restarts while locked; an announced change (levels),
  CTRL.RESTART and a return served by a restart are not losses. The return is counted at the
  return, in the `clk_sar` domain (through the loss-of-lock toggle), no longer at NO_CLOCK's rise:
  while the clock is stopped LOL_COUNT reads 0, and a bring-up whose NO_CLOCK the release flush
  serves counts nothing.
- **`scode` and `band` come straight from flops**; `scode` is a 32-bit thermometer register
  (`scode[i] = 1` for i ≥ code): one bit changes a tracking step, and manual walks one bit a step.
  A binary copy of the code drives the sequencing and a Gray copy of band and code the CODE
  register.

### Checks

- Testbench tb/boodle_ctrl_tb.sv (Icarus, self-checking), bench `logic_tb`. Around the logic: an
  input clock of chosen period that can stop, TCTRL as the behavioural block's equations (the held
  flush included), so `clk_sar` runs at f/3 and `restart` comes as TCTRL makes it; a step-level line
  model with the plan's tt per-cell delays (early = (code + 1) · d_band · drift + 125 ps < T, judged
  at the decision edge); `pclk` at 100 MHz, asynchronous; an APB master. Parts: lock over 1.0 to 2.0
  GHz every 0.05 GHz (band, R, the dither, STATUS, CODE); range errors at 0.5 and 7 GHz (BAND_FAIL
  with TOO_SLOW / TOO_FAST, restart when the count comes back); verify once and twice; loss of lock
  in MODE 0 by four equal updates right after lock (lost at the third tracking decision after the
  verify, U6), by eight equal updates after the first four, and by the code pushed past 31 and 0,
  LOL_COUNT; CTRL.RESTART and CTRL.RETUNE (oe with restart, no `clk_sar` edge while held, relock
  from the fall); registers (reset values, fields, N = 0, reserved bits, all 16 addresses read and
  the read-only and unmapped ones written: `pslverr`, reads 0, nothing changes; LOL_COUNT
  saturating at 15 and cleared by a write); modes
  (MODE 1 moves every 4, 2 and 128 decisions for N = 2, 0, 7, and loses lock after 8 equal updates:
  29 decisions, code 21 → 28, from the middle of a window; MODE 2 holds over 60 steps of a drifting
  line; MODE 3 push runs 3 codes high and low, released, back to R and alternating; MAN_BAND while
  tracking in U3's order: `oe` falls with the band held and `lock` kept, a step later the band loads
  with `track` low and the code frozen, then `track` rises with `oe` still low, then `oe`, then the
  code walks to MAN_CODE; bring-up from a halt and from MODE 3 with RESTART); monitors (FREQ at
  1.0, 1.5, 2.0 GHz within ±2; locked at 0.9 and 2.1 GHz with `lock` low on TOO_SLOW / TOO_FAST; a
  4 % and a 5 % unannounced step restart once, 2 % does not; the clock stopped 2 µs: NO_CLOCK 20
  `pclk` cycles after (checked: 16 to 64) with LOL_COUNT 0, back at 1.8 GHz relock at the eighth
  `clk_sar` after the restart and LOL_COUNT 1 (the return taken while locked); bring-up with no
  clock);
  `retune_pin` held 200 ns across 2.0 → 1.2 and 1.2 → 2.0 GHz (relock from the fall, no monitor
  restart after); T3 (levels inside levels, a CTRL.RESTART taken at the held flush's edge, the pin
  held 2 µs); T4 (MODE 1 with N = 2 and 7, MODE 2, MODE 3 at R ± 3, each held 10 µs: no restart,
  LOL_COUNT 0); the third reading (part 12): U1, `retune_pin` high 3 ns between two `pclk` edges
  across 1.0 → 1.5 GHz after three locked windows: one restart and a relock, then no restart and
  LOL_COUNT 0 over three windows; U2, the clock stopped 5 `pclk` cycles before a window's end:
  NO_CLOCK with no TOO_SLOW, the return's restart and a relock, then no second restart and no range
  error over two windows. U4 (`presetn` released before the clock) needs TCTRL's release flush,
  which this testbench's TCTRL (the behavioural block's equations) does not make: only the cocotb
  group `u4_bringup` tests it (doc/cocotb.md). `oe_clr` is checked at every change against reset or
  NO_CLOCK not yet taken and not served by a later restart.
  Result (`signoff sim signoff/boodle.toml logic_tb --corner tt`, branch logic commit ff0ae15):
  checks = 221977, failures = 0. Relock from a level's fall in the testbench: 25.56 cycles
  (CTRL.RETUNE, 1.8 GHz), 25.74 (pin, 1.2 GHz), 25.90 (pin, 2.0 GHz), 26.48 (pin held 2 µs,
  1.5 GHz); from the clock's first edge after a 2 µs stop to lock at 1.8 GHz: 37.3 cycles (two
  `clk_sar` edges to take the return, the one-shot's restart, 26 cycles of acquisition).
  On the working tree of issue 14 (U1 to U6, since committed in b8aeeef) a run of `logic_tb`: 0
  failures; the count of checks and the relock figures above are pending a signoff run of that
  tree.
- Planted faults (tests/faults/, each a `[[fault]]` failing `spec:logic_tb_failures`): the four
  of the first cut (`final_code_r`, `lol_seven`, `verify_no_move`, `oe_ignores_restart`) and
  `ro_write_no_err` (registers), `every_2n_plus_1` (modes), `idle_in_retune` and
  `freq_step_32pct` (monitors), `pin_ignored` (pin retune), `oneshot_at_restart` (T3),
  `lol_per_decision` (T4). Each was applied to a copy of rtl/ and tb/ and the testbench run
  (branch logic, commit ff0ae15): every one fails it (`lol_seven` 1 failed check,
  `ro_write_no_err` 2, `oneshot_at_restart` 3, `freq_step_32pct` 4, `oe_ignores_restart` 7,
  `idle_in_retune` 17, `pin_ignored` 19, `final_code_r` 21, `verify_no_move` 42,
  `every_2n_plus_1` 85, `lol_per_decision` 168); signoff's own `faults` check was not run here.
  Issue 14 adds five (tests/faults/, b8aeeef): `u1_restart_unreported` (TCTRL's restarts no
  source of the monitor), `u2_judge_stopping` (a window with a `pclk` cycle without a `clk_sar`
  edge judged), `u3_band_at_once` (MAN_BAND loaded at once with the gate open) and
  `u6_lol_eight_only` (eight equal updates in MODE 0 right after lock too), each failing
  `spec:logic_tb_failures`; `u4_return_not_served` (the return always takes the one-shot) fails
  the cocotb row `u4_bringup_restarts`, since `logic_tb` cannot test U4. Their runs are pending.
- `yosys -p "read_slang rtl/boodle_ctrl.sv; synth -top boodle_ctrl; stat"` (commit 57993f5, whose
  RTL is that of ff0ae15): no error, no warning from the reader; ABC prints its usual note "The
  network is combinational" (the first cut printed it too); 1967 cells, of which 349 flops (the
  first cut: 524 cells, 86 flops; the monitors' counters, synchronisers and comparators are most of
  the growth). `verilator --lint-only -Wall`: two notes (pwdata[15:14] unused, the constant M_FROZEN
  unused).

### The third reading (issue 14, design review U1 to U6)

The design review's third reading (doc/design_review.rst, U1 to U6 and V1 to V5) found six faults
where the logic, the model or the tests stood; V1, V4 and V5 corrected the plan of U3, U6 and U4
before it was built. What the logic now does, where it is tested, and what the working tree gave:

| id | the case | the logic now | tested by |
|---|---|---|---|
| U1 | a `retune_pin` pulse shorter than a `pclk` period, missed by `pclk`: the relocked loop judged against the old reference and restarted | every restart TCTRL takes toggles `rtk_tgl_q`; its edge in `pclk` (`rtk_ev`, three flops) is a restart source of the monitors | cocotb `u1_pin_pulse`; `logic_tb` part 12 |
| U2 | a clock stopping 4 to 19 `pclk` cycles before a window's end: the window judged short, TOO_SLOW latched, a second restart after the return | a window with a `pclk` cycle that saw no `clk_sar` edge is not judged; `rtk_ev` clears TOO_SLOW and TOO_FAST with no "count back inside" restart | cocotb `u2_stop`; `logic_tb` part 12 |
| U3 | MODE 3 with a new MAN_BAND while tracking: a runt on the clock root with `lock` and `oe` high | the band loads behind a shut gate, over four `clk_sar` edges (sequence rows e0 to e3); V1: the gate shuts a whole step before `track` drops | cocotb `u3_band` and, in every case, the band's changes against `oe`; `logic_tb` part 7; the transistor glitch bench `glitch_band` (doc/u3_band_change.md) |
| U4 | `presetn` released before the clock: NO_CLOCK's one-shot restarted the acquisition that the release flush had begun; V5: NO_CLOCK can latch 20 to 30 ns after the clock started | a restart after the count `pclk` saw as NO_CLOCK latched serves the return: no one-shot, no loss of lock, NO_CLOCK off the pins | cocotb `u4_bringup` only (the Icarus testbench's TCTRL makes no release flush) |
| U5 | the model left the logic where U1, U2 and U4 sit | the model follows the logic (doc/model.md) | the benches `model` and `logic` |
| U6 | an unannounced step during acquisition can raise `lock` at a wrong phase | MODE 0: the fourth update after lock, equal to the three before it, loses lock (V4: MODE 0 only) | `logic_tb` part 4; cocotb S4 (each lock held 12 steps or more, losses of lock counted) |

Run: the cocotb bench `logic` on the working tree of issue 14 (since committed in b8aeeef; not a
signoff run), one run a corner on the tables of `signoff sim ... logic` at 9fce7c3 (tt, ss, ff).
All 284 cases ran at each corner; 1 miss at tt and at ff (`unannounced/r1_sar_2p0_to_1p0`, the
listed miss, doc/cocotb.md), none at ss, so no case of the four new groups missed. Figures: U4
lock 25.5 cycles from the clock's first edge, worst, at every corner; U1 relock from the pin's
fall 26.492 cycles worst; U2 relock from the return's restart 28.5 cycles worst; U3 `oe` low 3.0
cycles before the band changes; S4 0 late locks, 0 false range errors, 0 losses of lock.
`logic_tb` on the same tree: 0 failures. A signoff run of the committed tree, and the planted
faults' runs, are pending.

U6 shortens a wrong lock, it does not prevent it: `unannounced/r1_sar_2p0_to_1p0` still raises
`lock` at under half a period and stays a listed miss (design review U6: the input contract holds
the frequency still from release to lock unless `retune` announces a change).

### Not built here

- The OpenROAD flow and its SDC (pending `flow`): no timing of the `clk_sar` domain, of the
  configuration's crossing, or of the monitors' `pclk` paths.
- (cocotb against the model, built since: doc/cocotb.md; the 110 grid pairs of R3 and the ff
  table of R4 run in the `logic` and `model` benches.)
- No register for the replica's trim (tied to 00 in the core), no interrupt.

## Behavioural blocks (spice/behav/)

Each block has one subcircuit with the transistor block's name and ports, built from XSPICE digital
primitives between `adc_bridge` inputs (threshold vdd/2, 1 ps) and `dac_bridge` outputs (0 to vdd, 5
ps edges). Gates carry 1 ps. Each block's delay sits in one `d_buffer`, set to the architecture's
planned delay times `behav_scale` less the bridge, the gates on the path and half the output edge,
so that the block's delay from input 50 % to output 50 % is the plan's figure times `behav_scale`.
`behav_scale` follows the architecture's inverter-chain probe (2.7, 3.7 and 4.7 ps a stage at ff, tt
and ss): 1 at tt, 4.7/3.7 at ss and 2.7/3.7 at ff. The deck defines the global parameters `vdd`,
`wire_ff`, `c_spread` and `behav_scale`. Every output carries the wire load
`wire_ff*1e-15*c_spread`.

The next table lists each block's model and its delay at tt.

| block | model | delay at tt |
|---|---|---|
| rx | buffer | 20 ps |
| tctrl | the conventions' step table: rstn and retune synchronisers, ÷3 ring, falling-edge gates; two hold cycles, the flush held while the synchronised retune is high and one last flush cycle after its fall (design review T3) | 15 ps from ck for clk_edge, 1 to 3 ps more for the other outputs (below) |
| smp | latch clock gate on fb, flop with a 20 ps reset-path delay, output latch closed by rst_dff | early 38.5 ps after fb (below, budget 100 ps) |
| ldrv | the rcode and scode_bar equations | 20 ps (budget 40 ps) |
| dcdl | 32 cells by the cell equations (entry at k, k + 1 cells, reset by rcode), band delay d_b = 15.1 + 12.33 b ps | d_b a cell, entry and pass alike |
| obuf | two falling-edge flops retime oe (cleared by oe_clr), AND gate, driver | 25 ps |
| replica | buffer, trim 3 ps a step | 125 ps at trim 00 |
| spine | buffer, 5 fF | 65 ps (so that replica = rx + tctrl + obuf + spine) |

The planned delays scale with `behav_scale` as the next table gives them (computed from the decks'
parameters, in ps):

| block | ff | tt | ss |
|---|---|---|---|
| rx | 14.59 | 20.00 | 25.41 |
| tctrl, each output from its ck edge | 10.95 | 15.00 | 19.05 |
| smp, early's buffer (fb to early adds 8.5 ps) | 21.89 | 30.00 | 38.11 |
| smp, reset path (not scaled) | 20.00 | 20.00 | 20.00 |
| ldrv | 14.59 | 20.00 | 25.41 |
| dcdl, a cell at band 0 | 11.02 | 15.10 | 19.18 |
| dcdl, a cell at band 1 | 20.02 | 27.43 | 34.84 |
| dcdl, a cell at band 2 | 29.01 | 39.76 | 50.51 |
| dcdl, a cell at band 3 | 38.01 | 52.09 | 66.17 |
| obuf | 18.24 | 25.00 | 31.76 |
| replica at trim 00 | 91.22 | 125.00 | 158.78 |
| replica, a trim step | 2.19 | 3.00 | 3.81 |
| spine | 47.43 | 65.00 | 82.57 |

The replica's scaled delay at ff and ss (91.22 and 158.78 ps) is not the architecture's delay plan
for those corners (95 and 170 ps). loop_behav runs at tt only.

The behavioural blocks draw no supply current: power from a behavioural run is 0 by construction.
The SMP is ideal (no aperture offset, no metastability). ngspice runs one Icarus instance a run,
which the logic takes; hence no d_cosim in these blocks.

### Equations

**rx** restores the pad clock to rail edges.

**ldrv** gates the code with the line's reset, one gate an output:

    rcode[i]     = scode[i-1] | rst_dcdl     (i >= 1)
    rcode[0]     = rst_dcdl
    scode_bar[i] = ~(scode[i] | rst_dcdl)

**dcdl** follows the cell equations (architecture, "The DCDL cell") in each cell i:

    e    = clk_edge & scode[i]
    p    = din & scode_bar[i]
    x    = ~(e | p)
    dout = ~(x | rcode[i])

Cell 31's din is 0, cell i's din is cell i+1's dout and cell 0's dout is dl_out. Code k enters at
cell k and passes k + 1 cells. Unused cells sit in reset, and rst_dcdl (through LDRV) clears every
cell. The band delay d_b applies to both edges, on the entry and the pass path alike. A cell's four
1 ps gates (AND, NOR, NOR, then the band multiplexer's AND and OR) leave d_b - 5 ps to its band
buffer. b0 and b1 are decoded once for the line and are static while the line carries edges. A band
change moves the delay of edges already in the line. This does not arise in the loop, because bands
change only in acquisition, while the line is empty.

**obuf** retimes oe by two flops on the falling edge of `in`. oe_clr clears both at once. The gate
(`in & q2`) opens only while `in` is low, and a driver follows it.

**replica** copies RX, OBUF's gate and driver, the spine and TCTRL's sample_range path. The trim
(trim = 2 trim[1] + trim[0]) selects one of four delayed copies. Its reset value is 00, which the
core ties and every bench uses.

**smp** is a gated-clock sampler with reset and an output latch:

    en_l  = latch(smp_en), transparent while fb is low      latch-based clock gate
    gclk  = fb & en_l
    q     = sample_range at the rising gclk                  reset 20 ps after rst_dff rises
    early = latch(q), transparent while rst_dff is low       holds the decision over C3

**spine** is three repeaters of OBUF's driver with 5 fF × `c_spread` at its output. Its 65 ps make
replica = rx + tctrl + obuf + spine (125 = 20 + 15 + 25 + 65 ps, the architecture's delay plan).

**tctrl** models the project conventions' table "Timing of a step" and their start-up and retune
paragraphs. Its flops on the rising ck are all cleared while rstn is low:

    s1, s2      rstn synchroniser (the sequencer)   s1 <= 1, s2 <= s1
    r1, r2, r3  retune synchroniser                  rise = r2 & ~r3, high in the first hold cycle
    h2          second hold cycle                    h2 <= rise
    fl          flush                                fl <= h2 | fl & r2
    started     first C1 seen                        started <= started | s2
    p1, p2, p3  the step's cycles C1, C2, C3         p1 <= go1, p2 <= p1 & ~rise, p3 <= p2 & ~rise
    go1         C1 next                              s2 & ~rise & ~h2 & (p3 | fl & ~r2 | ~started)
    trk         track, taken at C1's rising ck       trk <= go1 ? track : trk & ~rise

The flush is held while the synchronised retune r2 is high (design review T3) and lasts one more
cycle after its fall, and C1 follows the last flush cycle. The line keeps running over both hold
cycles. trk is cleared entering the second hold cycle. The flops on the falling ck are:

    q1n   <= p1                                         [T/2, 3T/2]
    q3n   <= p3 & ~rise | fl
    cen   <= p3 & ~rise | fl & ~r2 | s2 & ~started      clk_edge's gate for C1
    trkn  <= trk

q3n gives no clk_sar edge in the hold cycles and one in the flush, and clk_sar stays high through a
held flush. cen opens clk_edge for C1 after a C3 or the last flush cycle, and before the first C1,
where no clk_sar edge can come. It is low through a held flush. The outputs, with t = 0 at the
rising ck of C1 (acquisition / tracking where they differ):

    clk_edge     = ck & (cen | trkn)                      [0, T/2] / every high phase
    sample_range = p1 & (~trk | q1n)                      [0, T] / [T/2, T], falls at T
    smp_en       = trk ? q1n : p1 | p2 | p3 & ~q3n        [0, 5T/2] / [T/2, 3T/2]
    rst_dcdl     = ~started | fl | p2 & ~trk              C2 in acquisition, the flush
    rst_dff      = ~started | fl | p3 & q3n               [5T/2, 3T], the flush
    clk_sar      = q3n                                    rises at 5T/2, falls at 7T/2
    restart      = rise | h2 | fl                         synchronised retune's rise to the end
                                                          of the last flush cycle

Each output's buffer is set for 15 ps × `behav_scale` from its ck edge, less the bridge, half the
edge and 1 ps for each gate or flop on its path (output buffers by depth: one gate, flop and gate,
flop and two gates).

### Flop and latch delays

An XSPICE `d_dff` adds its `clk_delay` and its `rise_delay` or `fall_delay`, and a `d_dlatch`
likewise, so each flop and latch in these blocks takes 2 ps where the buffers allow 1 ps (ngspice -b
on a probe deck of one flop, one latch and one gate behind one bridge: 3.5, 3.5 and 2.5 ps from the
clock's crossing to the outputs'). In TCTRL, only clk_edge (ck through one gate) keeps its 15 ps.
The other outputs pass a flop and come 1 to 3 ps later, and sample_range falls 1 ps after clk_edge
rises. In SMP, early follows fb by 38.5 ps at tt (bridge, AND, flop, latch, 30 ps buffer and half
the edge). The next table gives the crossings measured in loop_behav's runs (signoff sim
signoff/boodle.toml loop_behav --corner tt at 113f74d, waveforms of the run loop_1g unless named).
They include about 0.5 ps of time-step interpolation.

| path | measured at tt |
|---|---|
| ck rise to clk_edge rise | 15.43 to 15.50 ps |
| ck rise to sample_range fall | 16.43 to 16.50 ps |
| ck fall to sample_range rise (tracking) | 18.50 ps |
| ck fall to clk_sar rise and fall | 16.50 ps |
| ck rise to restart rise and fall (run loop_retune_1g) | 17.50 and 16.50 ps |
| fb rise to early rise | 39.00 ps |
| dl_out rise to fb rise (replica, trim 00) | 125.02 to 126.66 ps |
| dl_out rise to clk_out rise (obuf) | 25.50 to 26.66 ps |
| clk_out rise to spine output rise | 65.67 to 65.68 ps |

## The IP's top: spice/boodle_core.spice

`.subckt boodle_core pad clk_out rstn clk_sar restart early scode31 .. scode0 band1 band0 track oe
oe_clr retune fb dl_out vdd_ip vss_ip`: RX, TCTRL, SMP, LDRV, the 32-cell line, OBUF and the replica
(trim 00), wired as the block diagram. Plain names (`scode31`, not `scode[31]`): XSPICE lines read
brackets as vectors (doc/failures/core_bracket_names.md). The supply is `vdd_ip vss_ip`, not
`vdd vss`: ngspice-45 reads a node past the 100th of an X line (the line's has 102) that equals a
parameter name as the parameter (doc/failures/core_supply_param_name.md). Every block carries the wire load of the
nets it drives; the deck loads the nets that enter the core (pad, rstn, the logic's outputs).

## The loop benches (benches/loopdeck.py, loop_behav.py, loop.py)

The deck: the IP on its own supply (`Vip`, whose power is `power_uw`), the bench's parts (spine
stand-in) on another; the source through `50*r_spread` Ω with `30e-15*c_spread` F at the pad
(15 ps edges); the spine stand-in at clk_out with `20e-15*c_spread` F; the logic by d_cosim
(`build/rtl/boodle_ctrl.vvp`, rebuilt by `make rtl` when stale): inputs through `adc_bridge`s
(1 ps), outputs after a d_cosim delay such that their 50 % crossings come 150 ps after clk_sar's
(the architecture's budget), with 15 ps edges at vdd; every logic output and bench-driven net its
wire load; APB tied off (pclk still) except in the register retune runs (pclk 97.3 MHz);
`retune_pin` tied low except in the pin retune run; `prdata` and `pslverr` left on digital nodes of their own. `presetn` gets a 20 ps power-on
pulse (doc/failures/cosim_reset_edge.md).

The retune run announces a change by the register as software does: CTRL.RETUNE = 1 written near C1
of step 12, CTRL.RETUNE = 0 written 20 `pclk` cycles later (`retune` high 205.5 ns; both writes
keep CTRL's other fields at their reset values); the run ends 15 tracking cycles after the relock. `relock_cycles`
counts from the fall of the logic's `retune` output to `lock`'s next rise (the loop is held
flushed while `retune` is high); the bench fails when `lock` did not fall while `retune` was high.
The pin retune run (`pin_retune=(k_on, hold, track)`, bench `s2`, doc/rx_obuf.md) announces it by
`retune_pin` instead, held `hold` input cycles from t0 + k_on T, pclk still, and ends `track`
cycles after the relock; the decks of every other run are unchanged by it (compared line for line).

Stimulus: rstn released at the source's falling edge 1.5 cycles in; acquisition (steps 1-8); 11
tracking steps (9-19; step 9 opens OBUF's gate, 10-19 are the window); the source edges move 10 % of
T later from C2 of step 20 on (doc/failures/phase_step_invisible.md); 8 more steps (20-27); 85 input
cycles. Measurements as the specification defines them (below); each decision is printed as `#
decision N: early=E margin=M ps` (decision edge less the fb edge SMP judged).

`build_deck()` writes the whole loop for a corner and an input frequency, each analog block either
behavioural (`spice/behav/NAME.spice`) or transistors (the leaf cells in `$SIGNOFF_NETLIST` and the
line in `spice/dcdl.spice`). The input cycles k are counted from the first source edge at
t0 = T/4. TCTRL's two-flop sequencer samples rstn at the rising ck of cycles 2 and 3, so C1 of
step 1 starts at cycle 4, 2.5 cycles after the release. The phase step is placed in C2 of step 20
because the loop compares its own delay with one input period: step 20's decision edge moves with
the source while the edge launched in its C1 does not, and a step between a decision and the next
launch would not reach the loop at all.

The measurements are taken from the `wrdata` waveforms (`common.crossings`):

| figure | what |
|---|---|
| `lock_cycles` | rstn's rise to lock's rise, in input cycles |
| `relock_cycles` | retune runs: the fall of the logic's `retune` output to lock's next rise, in input cycles (the phase to TCTRL's next ck edge, its second synchroniser flop, the last flush cycle, 23.5 cycles and the logic's delay) |
| `lock_periods` | each launch at clk_edge to the fb edge it causes (the n-th clk_edge rise after lock against the n-th fb rise, the line being empty since rst_dcdl cleared it in the verify step's C2), mean over the 10 window steps, in periods |
| `phase_error_pct` | magnitude of the mean, over the window's 30 source rising edges, of the time from the ideal source's rising crossing to the spine output's rising crossing one period later, in % of T |
| `dither_pkpk_ps`, `dither_pkpk_pct` | max - min of that skew over the same 30 cycles, in ps and in % of T |
| `period_jump_ps`, `period_jump_pct` | the largest \|P[k+1] - P[k]\| of the spine output's period P[k] = T + e[k+1] - e[k] over the window (e the skew per cycle) |
| `power_uw` | the IP's supply power averaged over the window |
| `track_failures` | tracking decisions before the phase step equal to the one before them (the verify step's decision, which moves the code from F to R, is not counted) |
| `# decision N` | early as the logic took it at clk_sar, and the margin |
| `sim_iterations` | ngspice's transient iterations (`rusage`); the device evaluations are printed once by `common.main` as `device_evals_m` |

**loop_behav** runs four transients of about 85 input cycles on the architecture's planned tt
delays (no transistor corner bears on it): the phase-step run at 1.0 and 2.0 GHz (figures suffixed
`_1g` and `_2g`, `power_uw` 0 because behavioural blocks draw no supply current) and the register
retune run at both (`relock_cycles_retune_1g`, `_2g`). It fails when a run never locks or a figure
cannot be measured.

**loop** is the same stimulus on transistors, wired by `spice/boodle_core.spice`, and fails when
any leaf cell is missing from `$SIGNOFF_NETLIST` or the loop never locks. Besides loopdeck's
figures it prints `wall_s`, `devices`, its settings and, through `common.main`, `device_evals_m`
(every Newton iteration of the run times the deck's 1082 BSIM-CMG instances, plus the model
table's runs: row `r13_loop_cost`) and `ngspice_runs`. It then prints `model_error_pct` (below,
"The model against the transistors"): the table measured at the corner with the clock running,
the model started from the transistor state at the phase step, and the rms over the 8 decisions
after the step of the margins' difference in % of the step; the step moved within one LSB in 8
positions gives `model_error_sweep_worst_pct` and `model_error_sweep_best_pct`, and the table's
cost is `model_table_evals_m`. `rshunt=1e9` gives every node a 1 GΩ path to ground, without which
the ff operating point has no solution (a 0.5 fF node's time constant through it is 0.5 us), and
`xmu=0.45` damps the trapezoidal rule slightly.

### loop_behav results (every block behavioural, tt plan delays)

Run: `signoff sim signoff/boodle.toml loop_behav --corner tt`, branch logic commit 57993f5 (the
RTL, TCTRL and deck of ff0ae15; one ngspice run at a time: 14, 11, 59 and 54 s).

| figure | 1.0 GHz | 2.0 GHz |
|---|---|---|
| lock_cycles | 26.19 | 26.38 |
| lock at | band 2, code 20 (F = 19 verified, margin +76 ps) | band 0, code 23 (F = 22, +23.7 ps) |
| lock_periods | 0.985 | 0.999 |
| phase_error_pct | 1.19 % (-11.9 ps: dither 20 / 21 at +35.4 / -2.8 ps) | 0.72 % |
| track_failures | 0 of 10 | 0 of 10 |
| after the phase step | early +97 ps, one code over, dither back in 2 steps | early +42.5 ps, the same |
| relock_cycles (CTRL.RETUNE held 205.5 ns while tracking, counted from retune's fall) | 25.98 | 26.32 |
| relock_track_failures | 0 | 0 |
| sim_iterations, wall | 100 k, 14 s | 58 k, 11 s |
| sim_iterations, wall (retune runs) | 318 k, 59 s | 288 k, 54 s |

The relock rows before this branch (28.53 and 28.42 cycles) counted from `retune`'s rise of a
one-shot register write, through TCTRL's two hold cycles and its flush; they are not comparable.
Counted from the fall, the arithmetic of "Restart sources" above gives 25.65 to 26.65 cycles at
1.0 GHz and 25.8 to 26.8 at 2.0 GHz.

### loop results (every block transistors, the logic co-simulated)

Settings of benches/loop.py now: transient maximum step 3 ps, `method=trap` with `xmu=0.45`,
`rshunt=1e9`, `chgtol=1e-16`, one run at every corner (doc/failures/loop_op_ff.md,
loop_ff_newton.md, loop_rerun_void.md). "sign-off run c137e6d" is `.ci/run` on a clean clone of
commit c137e6d (2026-12-21, six loop runs among the other benches on the 8 cores). Older rows ran with
the options in their column. "signoff sim, ladder 1e-16" is a clean clone of commit 69f3c0f with
the ATTEMPTS of the commit that follows it (3 ps default, then chgtol 1e-16, then 1e-17); "ladder
1e-17" is 69f3c0f as it stands (default, then 1e-17); "chgtol 1e-17 from the start" a scratch edit
of ATTEMPTS; all 2026-12-20, up to six runs sharing the 8 cores. "signoff" is `signoff sim signoff/boodle.toml loop --corner C --at fin_ghz=F`;
"scratch" is the same deck (loopdeck.build_deck, every block "tx", the corner's header as signoff
writes it) started by a scratch driver, so that a second corner could run beside a signoff run
(signoff empties the bench's folder at each run). The cells are those netlisted from the
schematics at the time of each run (other helpers changed tctrl, smp, replica and dcdl_cell during
the afternoon); 1082 devices.

| corner, fin | run | options | lock_cycles | lock at | lock_periods | phase_error_pct | power_uw | track_failures | iterations | wall |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz | signoff, 18:49 | 3 ps | 26.19 | band 2, code 20 (F = 19, +77 ps) | 0.986 | 1.45 | 152.9 | 0 | 107.8 k | 1124 s |
| tt, 1.0 GHz | signoff, 18:21 | 3 ps, rshunt=1e9 | 26.19 | band 2, code 20 (F = 19, +77 ps) | 0.986 | 1.45 | 153.4 | 0 | 107.8 k | 1080 s |
| tt, 2.0 GHz | signoff, 16:55 | 3 ps | 26.39 | | 0.988 | 1.29 | 178.2 | 0 | 61.9 k | 678 s |
| ss, 2.0 GHz | scratch, 17:08 | 3 ps | 26.41 | band 0, code 20 (LSB 19 ps) | 0.990 | 1.27 | 125.8 | 0 | 59.4 k | 620 s |
| ss, 1.0 GHz | scratch, 17:26 | 3 ps | 26.20 | band 1, code 22 | 1.007 | 0.51 | 106.2 | 0 | 105.8 k | 1145 s |
| tt, 1.0 GHz | sign-off run f16032f | 3 ps, rshunt, xmu 0.45 | 26.19 | | 0.983 | 1.88 | 153.6 | 0 | 121.4 M evals | 1548 s |
| tt, 2.0 GHz | sign-off run f16032f | 3 ps, rshunt, xmu 0.45 | 26.39 | | 1.010 | 0.75 | 191.1 | 0 | 67.6 M evals | 863 s |
| ss, 2.0 GHz | signoff sim, d3b5906 | 3 ps, rshunt, xmu 0.45 | 26.41 | | 0.983 | 2.07 | 130.1 | 0 | 59.4 k | 699 s |
| ss, 1.0 GHz | signoff sim, d3b5906 | 3 ps, rshunt, xmu 0.45 | 26.20 | | 1.003 | 0.04 | 108.7 | 0 | 108.3 k | 1247 s |
| tt, 1.0 GHz | sign-off run c137e6d | 3 ps, chgtol 1e-16 | 26.19 | | 0.982 | 1.90 | 153.4 | 0 | 241.2 M evals | 2155 s |
| tt, 2.0 GHz | sign-off run c137e6d | 3 ps, chgtol 1e-16 | 26.38 | | 1.008 | 0.69 | 190.5 | 0 | 161.9 M evals | 1405 s |
| ss, 1.0 GHz | sign-off run c137e6d | 3 ps, chgtol 1e-16 | 26.21 | | 1.002 | 0.01 | 108.5 | 0 | 177.5 M evals | 1596 s |
| ss, 2.0 GHz | sign-off run c137e6d | 3 ps, chgtol 1e-16 | 26.41 | | 0.981 | 2.26 | 129.6 | 0 | 124.9 M evals | 1104 s |
| ff, 1.0 GHz | sign-off run c137e6d | 3 ps, chgtol 1e-16 | 26.18 | | 1.005 | 0.55 | 237.0 | 0 | 285.8 M evals | 2405 s |
| ff, 2.0 GHz | sign-off run c137e6d | 3 ps, chgtol 1e-16 | 26.37 | | 0.987 | 1.24 | 255.0 | 0 | 230.1 M evals | 1889 s |
| ff, 1.0 GHz | signoff sim, ladder 1e-16 | attempt 2: 3 ps, chgtol 1e-16 | 26.18 | | 1.006 | 0.55 | 237.0 | 0 | 335.2 M evals | 2254 s |
| ff, 2.0 GHz | signoff sim, ladder 1e-16 | attempt 2: 3 ps, chgtol 1e-16 | 26.37 | | 0.987 | 1.24 | 255.0 | 0 | 263.5 M evals | 1812 s |
| ff, 2.0 GHz | signoff sim, ladder 1e-17 | attempt 2: 3 ps, chgtol 1e-17 | 26.37 | | 0.988 | 1.15 | 254.8 | 0 | 452.8 M evals | 3316 s |
| tt, 1.0 GHz | signoff sim, chgtol 1e-17 from the start | 3 ps, chgtol 1e-17 | 26.19 | | 0.983 | 1.79 | 153.3 | 0 | 414.9 M evals | 3534 s |
| ss, 2.0 GHz | signoff sim, chgtol 1e-17 from the start | 3 ps, chgtol 1e-17 | 26.41 | | 0.981 | 2.30 | 129.4 | 0 | 216.9 M evals | 1887 s |
| ff, 1.0 GHz | scratch, 18:49 | 3 ps | no operating point (doc/failures/loop_op_ff.md) | | | | | | | |
| tt, 1.0 GHz | scratch, 17:39 | 2.5 ps | 26.19 | band 2, code 20 | 0.986 | 1.45 | 150.8 | 0 | 124.3 k | 1265 s |
| tt, 1.0 GHz | signoff, 17:08 | 3 ps | aborted at 81.4 ns ("timestep too small") | | | | | | 209 k | |
| ff, 1.0 GHz | scratch, 17:45 | 3 ps | no operating point (doc/failures/loop_op_ff.md) | | | | | | | |
| ff, 1.0 GHz | scratch, 18:00-18:40 | 3 ps / 2.5 ps, rshunt | aborted at 4.85 / 17.2 ns (doc/failures/loop_ff_newton.md) | | | | | | | |

Limits: lock_cycles ≤ 30 and lock_periods 0.5 to 1.5 (every corner, 1.0 and 2.0 GHz), phase error
≤ 6 % (ss), power ≤ 1000 µW (tt, 2.0 GHz): met in every run that finished, at every corner and both frequencies. Not run: tt/ss/ff with `wire_ff = 0.3`. The loop's model comparison (model_error_pct) came later:
"The model against the transistors" below.

Run time (design review R13): the row `r13_loop_cost` holds a run at 125 M device evaluations
(Newton iterations × 1082 devices; every bench now counts its own, doc/cost.md). In sign-off run
c137e6d (chgtol=1e-16, trtol 1, 3 ps) the loop took 241.2 / 161.9 M at tt, 177.5 / 124.9 M at ss
and 285.8 / 230.1 M at ff (1.0 / 2.0 GHz). The settings below cut about a fifth; see there.

### The loop's simulation settings (design review R13)

benches/loop.py now runs the transient with ngspice's truncation-error test acting (chgtol=1e-16
at every corner: 3e-16 at tt and ff, a cost cut, aborted at off-grid frequencies at ff, design
review U10, doc/failures/loop_offgrid_abort.md; doc/cost.md, loop, "Then the charge floor back to
1e-16") at trtol 2 (`set xtrtol=2`: XSPICE forces trtol to 1 in a deck with A devices), a largest step of
30 ps in place of 3 ps, and start-up breakpoints every 5 ps over the first 300 ps (a source on its
own node). The window is unchanged: 85 input cycles, the least that lock, ten tracking steps for
the phase error, the 10 % phase step and eight steps after it need. Attempts and why each setting
is where it is: doc/failures/loop_cost_trtol.md; cost of every bench: doc/cost.md.

The charge floor matters because ngspice's truncation-error test floors each device's charge at
chgtol, 1e-14 C by default, above the 0.1-3 fC that a node of this kit holds. With the default the
test never shortens a step, and at ff a 3 ps step then moves a node by up to 0.6 V and the Newton
iterate lands where BSIM-CMG returns NaN (doc/failures/loop_ff_newton.md). The start-up breakpoints
stay as margin: tt, whose operating point ends in source stepping, aborted 80 ps in without them at
trtol 3 or 4. A rerun after an abort is not allowed, because it leaves an ngspice error in the
bench's output (doc/failures/loop_rerun_void.md): an abort is an error of the bench.

| corner, fin | run | lock_cycles | lock at | lock_periods | phase_error_pct | power_uw | track_failures | M evaluations | wall |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz | signoff sim, branch cost at f8ae80a, 09:09 | 26.19 | band 2, code 20 | 0.980 | 2.10 | 153.5 | 0 | 194.9 | 2079 s |
| ss, 2.0 GHz | signoff sim, branch cost at ea25705 (at ss the deck of f8ae80a), 08:52 | 26.41 | band 0, code 20 | 0.982 | 2.15 | 129.8 | 0 | 101.6 | 1200 s |
| ff, 1.0 GHz | signoff sim, branch cost at f8ae80a, 09:10 | 26.18 | band 3, code 20 | 1.004 | 0.44 | 237.1 | 0 | 226.4 | 2428 s |
| tt, 2.0 GHz | signoff sim, branch cost at f8ae80a, 09:44 | 26.38 | band 1, code 14 | 1.008 | 0.64 | 190.6 | 0 | 132.5 | 1530 s |

Against sign-off run c137e6d (trtol 1, 3 ps): lock within 0.005 cycle at each point run, the loop
delay within 0.003 period, power within 0.3 uW, no tracking failure; ss 2.0 GHz phase error 2.15 %
against 2.26 % (0.11 % of T). tt 1.0 GHz reads 2.10 % against 1.90 % (not a judged point; the
phase error row is at ss): there code 21 lies within about 1 ps of the period (decision 8's
margin +0.2 ps, judged late; decisions at code 21 in tracking -1.2 to -1.3 ps), so the dither and
the mean phase error at that point follow ps-level differences; with trtol 4 that code came out
early by 1 ps and SMP judged it both ways (four tracking failures). Cost against c137e6d: 0.81 at
tt 1.0 GHz and ss 2.0 GHz, 0.82 at tt 2.0 GHz, 0.79 at ff 1.0 GHz; the row r13_loop_cost (125 M) is met at ss 2.0 GHz
only. Not run with these settings: ss 1.0 GHz and ff 2.0 GHz (estimated 144 M and 182 M).

**Off the frequency grid (design review U10).** A setting checked at 1.0 and 2.0 GHz only can sit
at the edge of abort between them: where the edges fall against the steps moves with the input
period. `make offgrid` runs the loop at five frequencies a corner off the 0.1 GHz grid (1.133 to
1.933 GHz, benches/offgrid.py) and writes the datasheet's section 17, refusing an aborted or
missing run. With 1e-16 the transistor loop at ff ran through at 1.133, 1.333, 1.533 and 1.933 GHz
(signoff sim 1035981): lock 26.19 to 26.33 cycles, 0.986 to 1.014 periods, no tracking failure;
the bench still failed at the first three on the model table's line run (model/tables.py), which aborts at ff
in bands 2 and 3 on this tree. Not yet run in full: `make offgrid`.

The five frequencies were fixed before any run and never tuned for: the centres of the five equal
sub-bands of 1.0-2.0 GHz, each moved up by a third of the grid step and rounded to 1 MHz, so that
each lies 33 MHz from its nearest grid point. The same five run at every corner. `make offgrid`
runs `signoff sim signoff/boodle.toml loop --corner tt,ss,ff --at fin_ghz=<FREQS> -j 3 --out
build/offgrid/sim`, records the commit it ran in `build/offgrid/run.txt` and then runs
`python3 benches/offgrid.py build/offgrid [--doc doc/datasheet.md]`. The generator reads each run's
`command.log`, where every line is a comment, a figure (`name = number [unit]`) or the bench's
error, and writes the table between the markers `<!-- begin offgrid table ...-->` and
`<!-- end offgrid table -->` only. It writes nothing and exits non-zero on a missing run or figure,
an aborted run, or a line it cannot parse.

doc/plots/lock_tt_1g.png: the lock transient of the signoff run of 18:49 (tt, 1.0 GHz, every block
transistors): code and band against input cycles, lock, track, oe, range_err, and each decision's
margin (early green, late orange, x: no fb edge inside SMP's window).

The transistor TCTRL gives one `clk_sar` edge with `restart` high before step 1 (printed as
"decision 1: none"): the logic restarts there into the state it already holds, so lock still comes
at the eighth edge after it, 26.2 cycles after release.

### Tracking dither (issue 7, part 2)

While tracking in mode 0 the code alternates R / R + 1 at each decision, so the spine output's skew
to the source steps by one LSB every step (three cycles) and the output's period is one LSB long or
short in one cycle of each step. `loopdeck.measure()` prints it for every loop run:

- `dither_pkpk_ps`, `dither_pkpk_pct`: max − min of the skew (the ideal source's rising crossing to
  the spine output's rising crossing one period later, per cycle) over the window's 30 cycles
  (tracking, before the phase step), in ps and % of T;
- `period_jump_ps`, `period_jump_pct`: with the skew e[k] per cycle, the output's period
  P[k] = T + e[k+1] − e[k]; the largest |P[k+1] − P[k]| over the window;
- a comment line with the 30 skews.

The stretch row `dither_stretch` (signoff/boodle.toml, `stretch = true`) holds `dither_pkpk_pct` to
2 % of T at every corner, 1.0 and 2.0 GHz. The line's LSB is 3.6 to 5.5 % of T at the lock codes,
so every point misses it: the gap is what the fine interpolating stage of the specification's later
work is for.

Figures measured from the stored waveforms of CI run 2f992f8 (the clean-clone sign-off of this
branch's base: `build/signoff/boodle/spec/loop/C_fin_ghz_F/loop.dat`) by `loopdeck.measure()` of
commit 4bea686, read with `common.read_wrdata`, the Stimulus rebuilt from fin_ghz and vdd. No new
loop run. The other figures of `measure()` on those waveforms (lock_cycles, lock_periods,
phase_error_pct, power_uw, track_failures, lock code and band) are the ones CI printed.
CI 8e38930, whose loop bench prints these figures itself, gave the same dither at all six points
(3.67, 3.85, 4.30, 4.28, 4.51 and 5.54 % of T; `dither_stretch` in its spec/values.csv).

| corner, fin | lock (band, code) | skew at the two codes, ps | dither_pkpk_ps | dither_pkpk_pct | period_jump_ps | period_jump_pct | phase_error_pct | stretch 2 % |
|---|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz | 2, 20 | −0.6 / −42.5 | 43.0 | 4.30 | 44.0 | 4.40 | 2.16 | missed |
| tt, 2.0 GHz | 1, 14 | +17.0 / −10.6 | 27.7 | 5.54 | 27.8 | 5.57 | 0.64 | missed |
| ss, 1.0 GHz | 1, 22 | +17.8 / −20.3 | 38.5 | 3.85 | 38.6 | 3.86 | 0.12 | missed |
| ss, 2.0 GHz | 0, 20 | −1.7 / −19.8 | 18.3 | 3.67 | 18.2 | 3.63 | 2.15 | missed |
| ff, 1.0 GHz | 3, 20 | +26.0 / −18.3 | 45.1 | 4.51 | 45.8 | 4.58 | 0.39 | missed |
| ff, 2.0 GHz | 1, 19 | +3.9 / −17.2 | 21.4 | 4.28 | 21.4 | 4.28 | 1.33 | missed |

(The skews are the means of each code's cycles; each point's 30 skews sit within ±0.7 ps of
them.) The period jump equals the dither within 1 ps: the period changes by one LSB at a move and
back at the next cycle. tt at 2.0 GHz is the worst: band search picks band 1 (LSB 27.7 ps,
5.5 % of T), because band 0 reaches only about 400 ps at code 29 at tt.

#### By tracking mode (the model)

The model (model/loop.py, doc/model.md) has the tracking modes as the logic does (MODE 0, 1 with
N, 2; the cocotb group `modes` checks the model's tracking against the logic's code at every launch,
doc/cocotb.md). The bench `model` prints, for each mode at 1.0 and 2.0 GHz on its corner's table
(`benches/modellib.py`, `mode_dither`, `mode_drift_rate`, `frozen_span_pct`):

- `dither_pct_MODE_Fg`: pk-pk skew over 64 steps tracking at a constant table from the lock
  (band, R) that acquisition reaches, % of T;
- `drift_pct_us_MODE_Fg`: what the mode costs in drift tracking: the fastest drift of the line's
  and replica's delay (`tables.scaled`, as R8's drift), in % of the delay per µs, along R8's span
  (1 → 1.15 → 0.85 → 1 at that rate, each end held 64 steps) with no loss of lock and every
  10-step mean of the phase error (the loop bench's window, each step's skew on the drifted table)
  within the specification's 6 %; bisection of log(rate) from 10 to 100,000 %/µs, 14 model runs.
  0 means that 10 %/µs already fails;
- `frozen_span_pct_Fg` (mode 2): how far the delay may drift, the nearer side, before the phase
  error at the frozen code passes 6 %.

Run: `benches/model.py`'s `modes()` of commit cb6a5cb on the tables of CI run 2f992f8
(`build/signoff/boodle/spec/model/C/model_table.json`), a scratch driver, 13 s a corner; at ss
signoff sim cb6a5cb, model, ss printed the same figures (doc/model.md, "Tracking modes").

| corner, fin | lock | dither, % of T: m0 / m1 (N 1, 2, 3) / m2 | drift tracked, %/µs: m0 | m1 N 1 | m1 N 2 | m1 N 3 | m2 | m2 holds (slower / faster), % |
|---|---|---|---|---|---|---|---|---|
| tt, 1.0 GHz | 2, 20 | 4.23 / 4.23 / 0 | 996 | 608 | 285 | 134 | 0 | 10.8 / 2.7 |
| tt, 2.0 GHz | 1, 14 | 5.53 / 5.53 / 0 | 2008 | 860 | 309 | 0 (< 10) | 0 | 8.9 / 5.3 |
| ss, 1.0 GHz | 1, 22 | 3.82 / 3.82 / 0 | 1002 | 673 | 241 | 88 | 0 | 8.4 / 5.0 |
| ss, 2.0 GHz | 0, 20 | 3.60 / 3.60 / 0 | 1898 | 980 | 575 | 178 | 0 | 12.1 / 3.3 |
| ff, 1.0 GHz | 3, 20 | 4.42 / 4.42 / 0 | 1233 | 675 | 313 | 90 | 0 | 7.8 / 5.1 |
| ff, 2.0 GHz | 1, 19 | 4.26 / 4.26 / 0 | 2361 | 1072 | 507 | 173 | 0 | 10.2 / 3.7 |

Reading it:

- **Mode 1 does not shrink the dither.** Locked, a window at R sums early and moves up, a window
  at R + 1 sums late and moves down: the code still alternates R / R + 1, each held 2^N steps, so
  the pk-pk skew is the same LSB and only the period jumps are rarer (333, 164, 85 and 42 moves per
  µs at 1.0 GHz for mode 0 and N = 1, 2, 3; twice that at 2.0 GHz). A mode-1 output also sits at
  one side of the dither for 2^N steps, so a 10-step mean of its phase error is no longer centred:
  at tt 2.0 GHz (LSB 5.5 % of T) N = 3 passes 6 % at R8's span ends even at 10 %/µs.
- **Mode 2 removes the dither and tracks nothing**: the skew is constant at R (the largest early
  code, so its static error is about half an LSB late of the dither's mean: −3.6 % at tt 1.0 GHz
  against −1.5 %), and the phase error follows any drift; it holds 2.7 to 5.3 % of drift on the
  near side.
- **The modes' rates are far above a slow drift.** R8's drift is 7.5 %/µs; mode 0 tracks
  1,000-2,400 %/µs, each mode-1 step of N roughly halves it. At slow rates what binds is not the
  rate but the ±15 % span: the output path after the line (OBUF, spine) does not scale with the
  line and replica, so the static phase error moves by about 2 to 3 % of T at the span's ends in
  every mode. The model's mode-0 dither agrees with the transistor runs above within 0.1 % of T at
  every point (3.60 against 3.67 % at ss 2.0 GHz).
- Not modelled: the mode change itself while tracking (the logic starts a new window and run, its
  decision at that edge is dropped), MODE 3, noise on the decisions, and any drift shape other than
  R8's scaling of the line and replica.

### The model against the transistors: `model_error_pct` (design review R12) and S5

`loop.model_error_pct` (locked row `model_agreement`, every corner, 1.0 and 2.0 GHz) is printed by
benches/loop.py after the loop's own figures; benches/agreement.py holds the comparison, which the
S5 bench (benches/s5.py) uses as well.

- **Trajectory.** For each decision after the start, the phase error the loop itself judges: the
  decision's margin, the decision edge (sample_range's fall) less the fb edge SMP judged, in ps.
  The model's margin is taken against decision + aperture (its flip point), so the aperture is
  taken out of it and both are the same quantity. The output's phase error (the spine output's
  edge from the step's C1 launch less the source's C2 edge) is printed beside it, not judged.
- **Figure.** 100 · rms over the 8 decisions after the start of (m_tx − m_model), over the start's
  size S: the loop bench's phase step (10 % of T); in S5 the 3-LSB offset
  |d_line(b, c0) − d_line(b, R)| from the bench's table (c0 the start code, R the transistors' lock
  code), the phase error that start puts into the loop as the step does in the loop bench.
- **Table.** Measured in the same bench after the transistor run (model/tables.py, clock
  running), for the band the loop tracks in only: tracking never leaves it. Its runs count into
  the bench's `device_evals_m` (`model_table_evals_m` printed apart: 6.75 M at ss, band 0).
- **Start.** The model (model/loop.py, `simulate(..., start=(band, code, last, run))`) starts at
  the source edge of the C1 of the first decision's step with the transistors' band and code and
  the dither's phase (the last tracking decision and how many equal ones ended with it: the count
  of loss of lock); its source is the same (the C1 period 10 % of T longer for the phase step).
- **R12's sweep.** The model's step moved within one LSB at the start code, (j/8 − 1/2) LSB,
  j = 0..7, each run against the same transistor trajectory: `model_error_sweep_worst_pct` and
  `model_error_sweep_best_pct` (project row `r12_step_sweep`, ss 2.0 GHz, ≤ 20 %). The move enters
  the first decision's margin directly (at most LSB/2 over √8 in the rms); the sweep shows whether
  any position within an LSB flips a later decision. In every case below none did: each sequence
  was early, late, late, then the dither, as the transistors'.

In this loop the phase step gives one decision a margin 10 % of T larger; the code moves one over,
the next decision is late by about an LSB, and the dither returns to the same two codes two steps
later (the loop aligns its delay to a period, which the step does not change).

| corner, fin | run | start (band, code) | transistors: margins, ps | model: margins, ps | model_error_pct | sweep worst / best |
|---|---|---|---|---|---|---|
| ss, 2.0 GHz | signoff sim 9a5f2e1, loop, ss (fin_ghz 2.0) | 0, 21 | 49.9, −17.6, 0.3, 18.1, 0.1, 18.2, 0.2, 18.1 | 49.4, −18.6, −0.6, 17.4, −0.6, 17.4, −0.6, 17.4 | **1.57 %** | 6.88 / 1.57 % |
| ss, 1.0 GHz | scratch (below) | 1, 23 | 79.9, −57.6, −19.7, 18.3, −19.7, 18.2, −19.9, 18.2 | 76.2, −62.1, −23.8, 14.4, … | 4.03 % | 8.95 / 3.82 % |
| tt, 2.0 GHz | scratch | 1, 15 | 31.7, −45.6, −17.7, 9.5, … | 30.1, −47.5, −19.9, 7.8, … | 3.74 % | 11.45 / 3.74 % |
| tt, 1.0 GHz | signoff sim e0273fb, loop, tt (fin_ghz 1.0); scratch the same | 2, 21 | 99.3, −43.1, −0.9, 40.9, −0.2, 41.0, 0.0, 40.9 | 93.9, −48.2, −6.1, 36.2, −6.1, 36.2, −6.1, 36.2 | **5.22 %** | 10.53 / 4.87 % |
| ff, 2.0 GHz | scratch | 1, 20 | 45.4, −25.5, −4.3, 16.5, … | 43.0, −28.3, −7.0, 14.3, … | 5.02 % | 10.33 / 4.74 % |
| ff, 1.0 GHz | scratch | 3, 21 | 73.2, −71.1, −27.0, 17.3, … | 68.5, −75.7, −31.5, 12.7, … | 4.73 % | 10.45 / 4.44 % |

"scratch": the waveforms of the six loop runs of the clean-clone CI at 2f992f8 (this branch's
base; the loop's deck unchanged since), read by loopdeck.measure and compared by
benches/agreement.py on a table measured by a scratch driver with that run's header and cells
(model/tables.py of 9a5f2e1, the tracked band only). Not a sign-off figure: the bench itself ran
at ss 2.0 GHz and at tt 1.0 GHz (the same transient iterations as CI's runs, 90 640 and 134 168,
and at tt 1.0 GHz the same figures as the scratch evaluation to the last digit); ss 1.0, tt 2.0,
ff 1.0 and ff 2.0 GHz were not run with the bench. Both decision sequences agree at every point,
decision by decision, and every decision of the model has the transistors' sign. The model's
margins sit below the transistors' by a near constant at each point (the table's loop delay a
little long: 0.8 ps in band 0, 1.8 to 4 ps in band 1, about 5 ps in bands 2 and 3, so growing
with the line's delay; its cause is not looked into here), which is the whole of the figure. At ss 2.0 GHz the dither's
upper code lies within a ps of its boundary (transistors +0.1 to +0.3 ps, judged late: SMP's
aperture is −0.70 ps; model −0.6 ps, late): the case R12 names; it held.

doc/plots/agreement_ss_2g.png: both margin sequences after the phase step (signoff sim 9a5f2e1,
loop, ss, 2.0 GHz); doc/plots/agreement_s5_ss_2g.png: the same after the two S5 releases
(signoff sim e0273fb, s5, ss, 2.0 GHz). Both made by plots/agreement.py from the run's
printed output.

**S5 (benches/s5.py, ss, 2.0 GHz; rows `s5_start_high`, `s5_start_low`, ≤ 20 %).** One
transistor run of the whole loop with the loop bench's cost settings: acquisition and lock, then
four CTRL writes over APB (pclk 97.3 MHz, asynchronous; each at the first pclk rise at or after
its wanted time, two pclk cycles apart at least): MODE 3 with MAN_BAND = the band and MAN_CODE =
R + 3, acting two steps after lock or later (a write acts from the fifth `clk_sar` edge after it);
MODE 0 after the walk; MODE 3 with R − 3 after the 8 decisions that follow the release; MODE 0.
R is found before the run on the bench's own table with the model's acquisition (band search at
code 24, SAR), each band's line measured only when the band search reads it (bands 1 and 0 at ss
2.0 GHz, the aperture measured once). The release is the first step after the MODE 0 write whose
code is the held one and whose next is not; the model starts there with the transistors' band and
code and no previous decision (a mode change starts a new run of equal decisions). The start's
size S is the 3-LSB offset from the table, |d_line(b, R ± 3) − d_line(b, R)|.

| run | R (table / transistors) | start | S, ps | transistors: margins, ps | model: margins, ps | model_error_pct |
|---|---|---|---|---|---|---|
| signoff sim e0273fb, s5, ss, 2.0 GHz | 20 / 20 (band 0) | R + 3 = 23, decision 29 | 54.04 | −35.5, −17.4, 0.3, 18.1, 0.2, 18.1, 0.2, 18.2 | −36.7, −18.6, −0.6, 17.4, −0.6, 17.4, −0.6, 17.4 | **1.68 %** |
| | | R − 3 = 17, decision 57 | 54.02 | 71.6, 53.7, 35.7, 18.0, 0.1, 18.2, 0.1, 18.1 | 71.4, 53.4, 35.4, 17.4, −0.6, 17.4, −0.6, 17.4 | **1.09 %** |

Both decision sequences are the same decision by decision (R + 3: late three times down to 20,
then the dither 20 / 21; R − 3: early three times up to 20, then the dither). The walk to each
manual code took two and four steps (from 21 and from 20), the code held in MODE 3 for 13 steps
(the two pclk cycles between writes), lock, track and oe stayed high throughout. Cost: 261.15 M
evaluations (248.1 M the transistor run, 225.7 k iterations over 98.1 ns, 196 input cycles; 13.06 M
the tables of bands 1 and 0), 2868 s on the shared machine. The run cannot be much shorter at
pclk 100 MHz: four writes two pclk cycles apart take 61.7 ns, the acquisition 15 ns and the last
release's fifth edge and 8 decisions 20 ns; the manual holds (13 steps where 5 would do) are
that spacing.

The bench now runs each start as a point of its own (`s5_offset` +3 or −3), so that the two run side
by side (doc/cost.md, "The order"). Each run writes MODE 3 with MAN_CODE = R + s5_offset, then
MODE 0 at least WALK + 1 steps later, and ends ACT + 9 steps after the second write (it acts at the
fifth edge, then 8 decisions follow). The transistor run's lock code is printed beside the
table's R, and when they differ the bench says so and the model starts from the codes the
transistors held. The bench prints `model_error_pct_high` (+3) or `model_error_pct_low` (−3),
`r_model`, `r_transistors`, `start_code_high` or `start_code_low`, `lock_cycles`, the decisions,
and `device_evals_m` (the transistor run and the table's runs).
