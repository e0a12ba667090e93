# BOODLE design review table

Each finding of the plan's design review (R1 to R14, "BOODLE design review of the plan") and of the
second review of the plan (cases S1 to S5, filed as an issue, "Cases from a second review of the
plan"), and of the second reading of the plan of the later work (T1 to T5, "BOODLE design review of
the plan", its second reading), the run that shows it, and its status. A run is a bench of `signoff/boodle.toml` (`signoff run`
runs it; `signoff sim signoff/boodle.toml BENCH --corner C` runs one corner) and the rows that judge
its figures. A finding whose run does not exist yet stands in `signoff/pending` under its id (a key
with no colon), with its reason. Figures quoted here name the run that made them; the sign-off run
of record is the one CI makes.

| id | finding (short) | run that shows it | rows | status |
|---|---|---|---|---|
| R1 | an unannounced frequency step locks at two periods | model: every ordered pair of the 0.1 GHz grid stepped unannounced while tracking; cocotb: 9 unannounced cases (steps up, down, during the SAR, inside 3 %); one ss transistor case | `r1_relock_unannounced` (≤ 10322 cycles, from the monitor's window), `r1_wrong_locks`, `r1_relock_failures`, `r1_wrong_lock_hold`; `logic` | frequency monitor built (256-pclk window, 3 % rule, doc/registers.md). Model at tt: worst unannounced relock 7093 cycles (1.9 → 1.8 GHz), no run ending at a wrong period; tracking follows an upward step onto two periods until the monitor restarts, at most 5022 cycles (signoff sim de63c3d, `model`, tt). cocotb: 8 of 9 cases met; **miss** `unannounced/r1_sar_2p0_to_1p0` at tt and ff: a 2.0 → 1.0 GHz step during the SAR locks at 0.49 periods (the single-edge verify sees only an early code; loss of lock restarts 8 steps later) (signoff sim de63c3d, `logic`, tt; pending `boodle:spec:logic`). Attempts 2 and 3 and a trial outside the specification did not fix it: the eight decisions equal a constant 1.83 to 1.92 GHz input's (doc/failures/logic_r1_sar_step.md; CI 878e187, `logic`, tt and ff: 1 of 155). Found with it and fixed: a slowing step during band search halted the logic in BAND_FAIL; F above 29 in bands 0 to 2 now retries once (doc/failures/logic_band_fail_step.md, planted fault `band_fail_no_retry`). The ss transistor case is built: bench `r1_tran` (`make r1-tran`, signoff/boodle-long.toml; doc/transistor_cases.md), locked at 1.0 GHz, unannounced step to 2.0 GHz, pclk at 640 MHz with the logic compiled to match; its run (`signoff sim signoff/boodle-long.toml r1_tran --corner ss` at 3d694ca, started 22:50 UTC) ended with its session after about 2 h 20 min of the 4.5 to 5.5 hours it needs here, with no figure (pending `R1`) |
| R2 | output enable gives the spine a runt pulse | `oe_runt`: OBUF and the spine stand-in, `oe` swept ±20 ps in 2 ps steps around both `dl_out` edges, opening and closing, 0.5 and 1 ns | `r2_min_pulse` (≥ 45 % of T), `r2_min_high` (≥ 90 % of vdd), `r2_runt_cases` (0), at ss | fixed in OBUF (two falling-edge retiming flops); `oe_runt` at ss: narrowest pulse 54.4 % of T, lowest peak 101.9 % of vdd, 0 of 172 cases bad (signoff sim d3b5906, `oe_runt`, ss) |
| R3 | relock after an announced `retune` takes 30-36 cycles | model: all 110 ordered grid pairs × 8 seeded pclk write phases; cocotb: the 110 pairs in one seeded chain, CTRL.RETUNE written at random pclk phases | locked `relock_cycles` (≤ 30); `r3_relock_failures`, `r3_cocotb_relock`, `r3_model_agreement` (≤ 1 cycle); `behav_relock_*` | met: model 26.85 cycles worst (1.1 → 2.0 GHz, tt), counted from `retune`'s fall; cocotb 26.48, the model within 0.32 cycle of it (signoff sim de63c3d, `model` and `logic`, tt); ss and ff in the datasheet's model chapter. Until the merge the model held one flush cycle more than the transistor TCTRL (27.85 against 26.48: doc/model.md) |
| R4 | out-of-range input hangs with no error | model: 0.85-0.99 and 2.01-2.2 GHz (68 inputs) and 201 inputs in range; cocotb: 0.850-0.995 and 2.005-2.150 GHz by 5 MHz and four far inputs; bring-up test: the C++ code's `boodle_wait_lock` at 0.9 and 2.2 GHz, 0.3 GHz and forced decisions (a failed band search), on each corner's table | `r4_wrong_kind`, `r4_false_errors`, `r4_bad_lock` (0); `logic`; `bringup`, `bringup_ss`, `bringup_ff` | met in the model and cocotb: right kind for every out-of-range input, no error in range, no lock at zero or two periods (signoff sim de63c3d, `model` and `logic`, tt). The line reaches 0.85 to 2.2 GHz at one period, so out-of-range inputs are reported by the frequency monitor (TOO_SLOW, TOO_FAST) after its window, not as BAND_FAIL (which cocotb reaches at 0.3 and 20 GHz). Bring-up test met at tt, ss and ff (signoff sim 389c78f, `bringup`, each corner; doc/bringup.md): the code reports 0.9 GHz as "too slow" and 2.2 GHz as "too fast" (the kind the logic raises, with lock low and the kind in STATUS), not the finding's "too slow, band search failed", which it reports at 0.3 GHz; forced early or late decisions at 1.5 GHz give "band search failed" |
| R5 | a stopped input clock freezes the status | cocotb: the input stopped 2 µs while tracking (then back at another frequency), 0.5 µs in the SAR, absent at release; bring-up test: the C++ code with no clock from the release and with the clock stopped after its lock, then the clock back | `r5_error_pclk` (≤ 64), `r5_relock` (≤ 30); `logic`; `bringup`, `bringup_ss`, `bringup_ff` | activity monitor built (NO_CLOCK after 16 pclk cycles without a `clk_sar` edge, `oe_clr`, restart on the return): error 18.19 pclk cycles after the stop, lock 28.5 cycles after the return's restart (37.5 from the return) (signoff sim de63c3d, `logic`, tt). Bring-up test met at tt, ss and ff (signoff sim 389c78f, `bringup`, each corner; doc/bringup.md): `boodle_wait_lock` reports "no clock" in both cases and locks at one period once the clock is back; TCTRL's clock-stop run is pending `tctrl_clock_stop` |
| R6 | band-0 step planned at the inverter limit | `dcdl_cell` in band 0 at ff, tt, ss; model sweep of 1.95-2.0 GHz at ss (1 MHz); `loop` at ss | `r6_cell_lsb0` (≤ 20 ps), `line_lsb0`; `r6_phase_error` (≤ 6 %), `r6_target_margin` (≥ 0) at ss; `lock_cycles`, `static_phase_error` at ss | met: AOI22 + NOR2 cell 18.0 ps at ss (`dcdl_cell`, ss); the model sweep at ss gives 2.04 % worst phase error (1.995 GHz, band 0) and 25.9 % target margin (branch `model` b651192, `model`, ss; the merge's run is in the model chapter) |
| R7 | binary cap weights give equal steps, not bands | `line` at ff: band 3 at code 24 reaches 905 ps; `cover_margin_pct` at ff; `loop` at 1.0 GHz ff | `r7_cell_b3_c24`, `r7_line_b3_c24` (≥ 905 ps), `range_cover`, `lock_cycles` at ff | bands `d_0 + b·u`: `line` at ff gives 1106 ps at code 24 in band 3, cover margin 19.4 % (helper runs of `signoff sim ... line`); the `loop` at ff, 1.0 GHz locks in band 3 at code 20 (F = 19 verified), 26.18 cycles (signoff sim with the bench's chgtol ladder; the same in sign-off run c137e6d with chgtol=1e-16; failure note `loop_ff_newton`) |
| R8 | band search at code 28 leaves 3 codes of headroom | model: lock at every grid frequency, line and replica drifted ±15 % while tracking; supply ramp 0.665 → 0.735 V over 2 µs at 1.39 GHz ss on tables at both supplies; transistors: the same ramp | `r8_drift_losses`, `r8_ramp_losses` (0) | model met: no loss of lock while drifting (codes reached 8 to 29 over the corners) or ramping (branch `model` b651192, `model`, tt, ss, ff). The transistor ramp is built: bench `r8_tran` (`make r8-tran`, signoff/boodle-long.toml; doc/transistor_cases.md); both runs (`signoff sim signoff/boodle-long.toml r8_tran --corner ss` at 3d694ca, 22:57 UTC, and bd8f669, 01:11 UTC) were stopped to leave the cores to the clean-clone CI, with no figure: the case needs 7.5 to 9 hours of one core here (pending `R8`) |
| R9 | a decoded code glitches the clock in tracking | `glitch`: line with LDRV at 2 GHz ss, clock running, one-bit 15/16 steps swept over the cycle | `r9_extra_edges`, `r9_missing_edges` (0, at ss) | fixed in the logic (`scode` a thermometer register from flops): 0 extra, 0 missing edges (`glitch`, ss) |
| R10 | half a period counted twice | static timing of `early` → code at the slow corner; `loop` at 2 GHz ss | `lock_cycles`, `static_phase_error` at ss, 2.0 GHz | `clk_sar` at the falling `ck` of C3 (TCTRL); the `loop` at ss 2.0 GHz locks in 26.41 cycles with 2.07 % static phase error (signoff sim d3b5906); the static timing of `early` → code at the flow's slow corner meets with 70.96 ps (signoff sim 941fc56, `flow`; doc/flow.md); with the flow's logic delays the `loop` at ss 2.0 GHz locks in 26.62 cycles with 4.22 % static phase error (signoff sim abfd3fa); the code's own delay to its pins misses its 150 ps (pending `flow_setup`) |
| R11 | jitter allocation to the line is too small | `jitter` at ss 1 GHz by block and by cell; a 10-stage chain probe | `jitter`, `jitter_chain_cell` | **open**: built, signoff sim 4bb825d (`signoff sim signoff/boodle.toml jitter --corner ss --at fin_ghz=1.0`): 1.712 ps, the line 1.698 ps, the chain probe 366 fs a cell against the re-derived 208 fs (doc/jitter.md); the sizing that meets 1.0 ps takes the line to 496 µW against its 250 µW, not taken (doc/failures/jitter_line_noise.md; pending `R11`, `boodle:spec:jitter`) |
| R12 | one flipped decision fails the model agreement | `loop` at ss 2 GHz: after the transistor run the bench measures the tracked band's table (clock running) and runs the model from the transistor state at the phase step (band, code, the dither's phase); both decision sequences side by side with each margin; the step's position swept over 8 places within an LSB in the model | `model_agreement` (≤ 20 %), `r12_step_sweep` (worst of the sweep ≤ 20 %, ss 2.0 GHz) | met: model_error_pct 1.57 % at ss 2.0 GHz, sweep 1.57 to 6.88 %, the eight decisions equal (signoff sim 9a5f2e1, `loop`, ss); 5.22 % at tt 1.0 GHz (signoff sim e0273fb). At ss 2.0 GHz the upper dither code sits +0.1 to +0.3 ps from its boundary, inside SMP's -0.70 ps aperture, and the model takes the same decision. Every corner and frequency: the sign-off run (README). With the flow's logic delays in the loop deck (256 ps at ss) the ss 2.0 GHz point misses: model_error_pct 48.56 %, sweep 50.76 % (CI ef6fbd8, `loop`; pending `boodle:spec:model_agreement`, `boodle:spec:r12_step_sweep`, cause `boodle:spec:flow_setup`); the other five points hold 3.69 to 5.09 % |
| R13 | the benches do not fit CI's time | every bench prints its device evaluations (`device_evals_m`, `ngspice_runs`: benches/common.py); `loop` prints its cost | `r13_loop_cost` (≤ 125 M device evaluations a run, the model's table for model_error_pct included) | counted bench by bench (doc/cost.md). The loop with trtol 2, a 30 ps largest step, start-up breakpoints and chgtol 1e-16 at ss, 3e-16 at tt and ff, and the tracked band's table: tt 157.3 / 103.0 M, ss 156.3 / 107.7 M, ff 182.9 / 132.9 M at 1.0 / 2.0 GHz (CI 8e38930; the transistor runs alone 149.2 / 95.5, 148.7 / 100.9, 174.5 / 125.6 M), every judged figure held; met at tt and ss 2.0 GHz only: pending `boodle:spec:r13_loop_cost`, out of reach at 1.0 GHz with this deck (tracking costs 2.2 to 2.6 M evaluations a simulated ns over an 85-cycle window; ten attempts, failure note `loop_cost_trtol`). The other benches cut to what their rows need, figures held (doc/cost.md) |
| R14 | SMP not reset before the first step | `startup`: TCTRL and SMP from power-up, SMP's storage forced to 0 and 1, `fb` early and late | `r14_startup_wrong` (0) | fixed: `rst_dff` high while `rstn` is low and in the release flush; 0 wrong of 4 at tt, ss, ff (`startup`) |
| S1 | the sampler is reset on the edge at which the logic captures `early` | `smp`: `early_hold_ps` from `clk_sar`'s rise | `s1_early_hold` (margin to the next C1 ≥ 0) | fixed in SMP: an output latch closed by `rst_dff` before the flop's delayed reset; `early` still holds the decision at the next C1 with 14.6 ps to spare at the worst corner (ff; 24.4 ps at the best; sign-off run f16032f, `smp`). The flow's SDC holds early's true minimum change time (264.6 ps after the falling `ck` of C3, the least of ss and ff, signoff sim d4133c6, `smp`); early's hold in the routed logic at the flow's fast corner: +213.20 ps (signoff sim 941fc56, `flow`; doc/flow.md) |
| S2 | every announced `retune` cuts a clock pulse short | the retune sequence: TCTRL holds two cycles while `oe = oe_q & ~restart` shuts OBUF through its falling-edge flops, then flushes; bench `s2`: the whole transistor loop at ss 1.0 GHz locked, `retune_pin` high 6 cycles, every spine output pulse from the retune to relock | `behav_relock_*`; `tctrl`'s `protocol_errors`; planted fault `oe_ignores_restart`; `s2_min_pulse` (≥ 45 % of T), `s2_min_high` (≥ 90 % of vdd) | the retune cuts no pulse: the gate shuts about 1 ns before the flush and reopens with whole pulses 3.3 ns after relock (26.15 cycles from the pin's fall), every high pulse 54.47 % of T or more and 101.77 % of vdd (signoff sim 92c8b71 and 0874d06, `s2`, ss). `s2_min_pulse` misses at 41.61 %: a low pulse in ordinary tracking, a dither step of one LSB (3.85 % of T) on a 54.5 % high phase (OBUF's and the spine stand-in's skewed drivers; failure note `s2_low_pulse_dither`): pending `boodle:spec:s2_min_pulse` |
| S3 | logic-started restarts leave the gate open during trials | loss of lock, the frequency monitor and the clock's return go out as one-shots on `retune` through TCTRL's sequence | `logic_tb_failures`, `logic`; planted faults `oneshot_at_restart`, `freq_step_32pct` | fixed: every restart source goes through the retune sequence (conventions, "Restart sources"); `oe` low while `restart` is high is checked in every cocotb case (signoff sim de63c3d, `logic`) |
| S4 | the verify step has no margin | final code F = R − 1, verified there; cocotb noise run: 1 ps rms on every decision, 1,000 seeded acquisitions | `s4_late_locks`, `s4_false_errors` (0); planted fault `final_code_r` | met: 0 late locks, 0 false range errors in 1,000 acquisitions, slowest 26.5 cycles from the pin's fall (signoff sim de63c3d, `logic`, tt); `loop` prints the verify's margin |
| S5 | the phase-step test gives the loop nothing to recover from | bench `s5`, ss 2.0 GHz: the transistor loop locked, then CTRL MODE 3 with MAN_CODE = R + 3, MODE 0, 8 decisions, MODE 3 with R - 3, MODE 0, 8 decisions (one run, R from the bench's own table by the model's acquisition); the model from the transistor state at each release | `s5_start_high`, `s5_start_low` (≤ 20 % of the 3-LSB offset) | met: 1.68 % and 1.09 %, R 20 from the table and from the transistors (signoff sim e0273fb, `s5`, ss); the phase step lands inside a step (failure note `phase_step_invisible`). With the flow's logic delays in the loop deck both miss: 27.50 % and 69.39 % (CI ef6fbd8, `s5`; pending, cause `boodle:spec:flow_setup`) |
| T1 | cost caps that cannot add up | each bench's device evaluations, listed in the datasheet; S5 and S2 as one-corner benches with their own counts | `r13_loop_cost`; each bench's `device_evals_m` | counted and listed (doc/cost.md, a run named for each count); the whole run is about 1,996 M against 1,000 M (CI ef6fbd8): the loop 840 (its tables 46), s5 261, line_mm 202, tctrl 101, s2 97, line, glitch and dcdl_cell 112, model and logic 108, bringup 51, tctrl_mm 44, oe_runt 41, jitter 28, tctrl_cases 25, ripple 21, the rest 66, and the flow's 16 minutes of two cores; about 100 minutes of a two-core machine at CI's 5.3 us an evaluation (doc/cost.md, "The total"): **open**, pending `T1` and `boodle:spec:r13_loop_cost` |
| T2 | `relock_cycles` judged on the unannounced step | `model`: the announced step (`retune`) for the locked row; the unannounced relock printed under its own name | `relock_cycles`; `r1_relock_unannounced` | fixed: the row reads the announced relock (26.85 cycles worst at tt); the unannounced one is `relock_unannounced_cycles` with its own row from the monitor's window (signoff sim de63c3d, `model`, tt) |
| T3 | a `retune` level held through a frequency change leaves the loop stuck | TCTRL (transistors) holds the flush while the synchronised `retune` is high; the logic's sources as levels and one-shots; cocotb: pin and register held 200 ns across 2.0 → 1.2 GHz | `tctrl_held_flush`, `tctrl_retune_release(_min)`; `logic`; planted faults `pin_ignored`, `idle_in_retune`, `oneshot_at_restart` | fixed: `tctrl` at tt, ss, ff: 0 held-flush errors, fall to step 1 in 2.15 to 2.45 cycles (branch `tctrl` c2ab903); cocotb relock from the pin's fall 25.92 cycles (signoff sim de63c3d, `logic`, tt). The former row `tctrl_retune` (a 3-cycle retune to step 1 ≤ 5 cycles) now reads 5.45: pending `boodle:spec:tctrl_retune` |
| T4 | tracking modes trip loss of lock | cocotb: each mode (continuous, every 2^N with N = 0, 2, 7, frozen, manual) held 10 µs; the model has modes 0, 1 and 2, and the modes group feeds the logic's own decisions to the model's tracking update, which must give the logic's code at every launch | `logic`; planted faults `lol_per_decision`, `every_2n_plus_1` | fixed: loss of lock counts once per code update and is off in frozen and manual modes; every mode case met, no restart (signoff sim de63c3d, `logic`, tt); the model's modes equal the logic's in every decision of the modes cases (signoff sim cb6a5cb, `logic`, ss) |
| T5 | jitter integrated only to f/2 drops the white noise | `jitter` at ss 1 GHz | `jitter` | **met**: signoff sim 4bb825d (`signoff sim signoff/boodle.toml jitter --corner ss --at fin_ghz=1.0`) integrates each stage's spectrum from 1 MHz to 1000 THz and fails when a spectrum's last decade holds 1 % of it; thermal 1.710 and flicker 0.079 ps printed apart; the same spectra cut at f/2 give 0.511 ps against 1.712 ps (doc/jitter.md) |
