# BOODLE design review table

Each finding of the plan's design review (R1 to R14, "BOODLE design review of the plan") and of the
second review of the plan (cases S1 to S5, filed as an issue, "Cases from a second review of the
plan"), the run that shows it, and its status. A run is a bench of `signoff/boodle.toml` (`signoff run`
runs it; `signoff sim signoff/boodle.toml BENCH --corner C` runs one corner) and the rows that judge
its figures. A finding whose run does not exist yet stands in `signoff/pending` under its id (a key
with no colon), with its reason. Figures quoted here name the run that made them; the sign-off run
of record is the one CI makes.

| id | finding (short) | run that shows it | rows | status |
|---|---|---|---|---|
| R1 | an unannounced frequency step locks at two periods | model and cocotb: lock on the ss and ff tables, step to 1.9 and 2.0 GHz unannounced; one ss transistor case | none yet | **open, not built**: no pclk frequency monitor in the logic, no model, no cocotb bench (pending `R1`) |
| R2 | output enable gives the spine a runt pulse | `oe_runt`: OBUF and the spine stand-in, `oe` swept ±20 ps in 2 ps steps around both `dl_out` edges, opening and closing, 0.5 and 1 ns | `r2_min_pulse` (≥ 45 % of T), `r2_min_high` (≥ 90 % of vdd), `r2_runt_cases` (0), at ss | fixed in OBUF (two falling-edge retiming flops); `oe_runt` at ss: narrowest pulse 54.4 % of T, lowest peak 101.9 % of vdd, 0 of 172 cases bad (signoff sim d3b5906, `oe_runt`, ss) |
| R3 | relock after an announced `retune` takes 30-36 cycles | cocotb with the model, pclk asynchronous, all 110 grid pairs | `behav_relock_1g`, `behav_relock_2g` stand in for the sequence | sequence built (TCTRL's synchroniser, hold and flush; the logic's restart): `loop_behav` relock 28.53 cycles at 1.0 GHz, 28.42 at 2.0 GHz; the R3 run itself (cocotb, model, 110 pairs) **not built** (pending `R3`) |
| R4 | out-of-range input hangs with no error | cocotb on the ff table, 0.85 to 1.0 GHz and above 2.0 GHz; bring-up test at 0.9 GHz | `logic_tb_failures` covers the logic's side | `range_err` with kinds built; the logic's testbench runs too slow (0.5 GHz) and too fast (7 GHz) cases; the R4 run on the ff table and the bring-up test **not built** (pending `R4`) |
| R5 | a stopped input clock freezes the status | cocotb: stop the input 2 µs while tracking; bring-up test with no clock | none yet | **open, not built**: no activity monitor, no `no_clock` (pending `R5`) |
| R6 | band-0 step planned at the inverter limit | `dcdl_cell` in band 0 at ff, tt, ss; model sweep of 1.95-2.0 GHz at ss; `loop` at ss | `r6_cell_lsb0` (≤ 20 ps), `line_lsb0`; `lock_cycles`, `static_phase_error` at ss | the discrete cell missed (25.8-29.2 ps at ss, failure note `line_cell_discrete`); AOI22 + NOR2 cell: 18.0 ps at ss (`dcdl_cell`, ss). The model sweep is **not built** (pending `R6`) |
| R7 | binary cap weights give equal steps, not bands | `line` at ff: band 3 at code 24 reaches 905 ps; `cover_margin_pct` at ff; `loop` at 1.0 GHz ff | `r7_cell_b3_c24`, `r7_line_b3_c24` (≥ 905 ps), `range_cover`, `lock_cycles` at ff | bands `d_0 + b·u`: `line` at ff gives 1106 ps at code 24 in band 3, cover margin 19.4 % (helper runs of `signoff sim ... line`); the `loop` at ff, 1.0 GHz locks in band 3 at code 20 (F = 19 verified), 26.18 cycles (signoff sim with the bench's chgtol ladder; the same in sign-off run c137e6d with chgtol=1e-16; failure note `loop_ff_newton`) |
| R8 | band search at code 28 leaves 3 codes of headroom | model drift ±15 %; transistors: lock at 1.39 GHz ss, ramp vdd 0.665 → 0.735 V over 2 µs | none yet | band search at code 24 built (logic); the runs are **not built** (pending `R8`) |
| R9 | a decoded code glitches the clock in tracking | `glitch`: line with LDRV at 2 GHz ss, clock running, one-bit 15/16 steps swept over the cycle | `r9_extra_edges`, `r9_missing_edges` (0, at ss) | fixed in the logic (`scode` a thermometer register from flops): 0 extra, 0 missing edges (`glitch`, ss) |
| R10 | half a period counted twice | static timing of `early` → code at the slow corner; `loop` at 2 GHz ss | `lock_cycles`, `static_phase_error` at ss, 2.0 GHz | `clk_sar` at the falling `ck` of C3 (TCTRL); the `loop` at ss 2.0 GHz locks in 26.41 cycles with 2.07 % static phase error (signoff sim d3b5906); the static timing (flow) is **not built** (pending `R10`) |
| R11 | jitter allocation to the line is too small | `jitter` at ss 1 GHz by block and by cell; a 10-stage chain probe | `jitter` | **open, not built** (pending `R11`); the line's pass devices are 1.5 times the logic minimum, not 2 (datasheet, line section) |
| R12 | one flipped decision fails the model agreement | `loop` at ss 2 GHz: model and transistor decisions side by side | `model_agreement` | each decision's margin is printed by `loop`; the model is **not built** (pending `R12`) |
| R13 | the benches do not fit CI's time | CI prints each bench's wall time; `loop` prints its cost | `r13_loop_cost` (≤ 125 M device evaluations a run) | `loop` prints `wall_s`, `sim_iterations`, `device_evals_m`. With chgtol=1e-16 at every corner (failure notes `loop_ff_newton`, `loop_rerun_void`): tt 241.2 / 161.9 M, ss 177.5 / 124.9 M, ff 285.8 / 230.1 M at 1.0 / 2.0 GHz (sign-off run c137e6d); only ss 2.0 GHz within the row. With ngspice's default chgtol tt 1.0 GHz took 121.4 M (sign-off run f16032f), but ff aborted. Over the row: pending `boodle:spec:r13_loop_cost` |
| R14 | SMP not reset before the first step | `startup`: TCTRL and SMP from power-up, SMP's storage forced to 0 and 1, `fb` early and late | `r14_startup_wrong` (0) | fixed: `rst_dff` high while `rstn` is low and in the release flush; 0 wrong of 4 at tt, ss, ff (`startup`) |
| S1 | the sampler is reset on the edge at which the logic captures `early` | `smp`: `early_hold_ps` from `clk_sar`'s rise | `s1_early_hold` (margin to the next C1 ≥ 0) | fixed in SMP: an output latch closed by `rst_dff` before the flop's delayed reset; `early` still holds the decision at the next C1 with 14.6 ps to spare at the worst corner (ff; 24.4 ps at the best; sign-off run f16032f, `smp`). The flow's SDC (the true minimum change time) is **not built** (pending `S1`) |
| S2 | every announced `retune` cuts a clock pulse short | the retune sequence: TCTRL holds two cycles while `oe = oe_q & ~restart` shuts OBUF through its falling-edge flops, then flushes | `behav_relock_*`; `tctrl`'s `protocol_errors`; planted fault `oe_ignores_restart` | fixed (TCTRL, logic); relock 28.5 cycles (`loop_behav`). A transistor run of a retune measuring the spine's pulse widths is **not built** (pending `S2`) |
| S3 | logic-started restarts leave the gate open during trials | loss of lock goes out on `retune` through the same sequence | `logic_tb_failures` | fixed for loss of lock (logic, testbench); the monitor's restarts wait for the monitor (pending `S3`) |
| S4 | the verify step has no margin | final code F = R − 1, verified there; tracking starts with the verify's early decision | `logic_tb_failures`; planted fault `final_code_r` | fixed in the logic; `loop` prints the verify's margin (tt 1.0 GHz: +77 ps, F = 19 in band 2). A noise run that counts late locks is **not built** (pending `S4`) |
| S5 | the phase-step test gives the loop nothing to recover from | runs that start tracking three codes too high and too low, model against transistors over 8 decisions | `model_agreement` and its new runs | the phase step now lands inside a step, where one decision sees it (failure note `phase_step_invisible`); the model and the ±3-code runs are **not built** (pending `S5`) |
