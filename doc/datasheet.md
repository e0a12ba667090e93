# BOODLE datasheet

BOODLE is a deskew delay-locked loop for the clock root of a system-on-chip. It delays a 1.0 to
2.0 GHz input clock through a resettable 32-cell line with four delay bands, so that the clock
spine's output lines up with the input one period late. A binary-search controller acquires lock
in a constant 25.5 input cycles after the sequencer's release and then tracks ±1 code a step. The
analog blocks are ASAP7 low-threshold FinFETs at 0.7 V ±5 %, -40 to 125 °C, pre-layout on
predictive models; the controller is SystemVerilog, co-simulated in the transistor deck, placed and
routed by OpenROAD, and driven by C++ bring-up code.

Every figure in this datasheet names its run. "CI ef6fbd8" is `.ci/run` on a clean clone of
commit ef6fbd8 (2026-12-22, CI's stock ngspice build, an empty HOME): SIGNOFF OPEN, every failing
row on `signoff/pending`, spec 94 of 108 items in 2,744 s on 8 cores. A figure is from the
schematic (pre-layout transistors with estimated wire loads) unless it says the model or the
flow.

## 1. Pins

The analog part (`spice/boodle_core.spice`) has these pins; the logic (`rtl/boodle_ctrl.sv`) adds
its APB port, the DVFS pin and the status outputs (section 13).

| pin | direction | function |
|---|---|---|
| `pad` | in | input clock after the package (50 Ω and 30 fF in every bench) |
| `clk_out` | out | OBUF's output to the spine (20 fF and the spine stand-in in every bench) |
| `rstn` | in | the sequencer's release |
| `clk_sar`, `restart`, `early` | out | to the logic |
| `scode[31:0]`, `band[1:0]`, `track`, `oe`, `oe_clr`, `retune` | in | from the logic |
| `fb`, `dl_out` | out | the replica's and the line's outputs (probes) |
| `vdd_ip`, `vss_ip` | supply | the IP's supply |

## 2. Operation

A step takes three input cycles. In C1 TCTRL launches one `ck` high phase into the line and SMP
judges whether the line and the replica together are shorter than one period. In C2 `rst_dcdl`
empties the line. In C3 `clk_sar` rises at the falling `ck` edge, the logic takes the decision, and
the new code reaches the cells while `ck` is low. Two band steps at code 24, five SAR steps and a
verify step give lock at the eighth `clk_sar` edge. The loop then tracks one code a step. Loss of
lock (8 equal updates, or a code end), a `retune` (register or pin) and the frequency and activity
monitors restart acquisition through TCTRL's flush, which shuts the output gate first. The design
conventions (`conventions.md`) give the step's timing in full.

## 3. Results

The README's results table gives each binding row of the specification at its worst point, with
its margin and its run (CI ef6fbd8). Every row that misses stands in `signoff/pending` with its
best figure and its attempts. The rows missed with the flow's late code outputs in the loop deck
(model_agreement at ss 2.0 GHz, and the project rows r12_step_sweep, s5_start_high and
s5_start_low) were met with the architecture's 150 ps (CI 8e38930: 1.57 to 5.22 % at all six
points); at ss, 2.0 GHz the code now reaches the line after the next launch
(`failures/loop_flow_delays.md`). The chapters hold each block's figures by corner, and
`design_review.rst` gives each design-review finding with its severity, its fix and its run.

## 4. Frequency range and band plan

The line reaches 1.0 to 2.0 GHz at every corner in the band that band search picks, with codes 2
to 29 lockable. The worst cover margin is 17.55 % of T and the least band overlap
88.02 % (CI ef6fbd8, `line`). Band 3 at code 24 reaches 1106 ps at ff against the
905 ps that 1.0 GHz needs (`r7_line_b3_c24`). `plots/tuning.png` shows delay against code, four
bands, three corners. The line's chapter is `line.md`.

![tuning curves](plots/tuning.png)

## 5. Lock and relock

The transistor loop locks at every corner at 1.0 and 2.0 GHz in 26.17 to 26.62 cycles from the
sequencer's release, at 0.962 to 1.008 periods (CI ef6fbd8, `loop`). The model gives the relock
after an announced frequency step, worst over every pair of the 0.1 GHz grid: 26.84 to 26.88 (tt, ss, ff) cycles
(`model`). cocotb runs the logic against the model at each corner's table (`cocotb.md`); one case,
an unannounced 2.0 to 1.0 GHz step during the SAR, locks at half a period and is a listed miss
(`failures/logic_r1_sar_step.md`). `plots/lock_tt_1g.png` is the lock transient at tt, 1.0 GHz.

## 6. Static phase error

The static phase error, magnitude of the mean over the tracking dither with no trim, is
0.12 % of T at 1.0 GHz and 4.22 % at 2.0 GHz on the slow corner (CI ef6fbd8, `loop`),
against 6 %. The model's sweep of 1.950 to 2.000 GHz in 1 MHz steps at ss gives 2.04 % worst
(`model`, `r6_phase_error`). The static error worst over the whole range, under mismatch and
against the input edge are not yet measured (pending U7, U8, U9).

## 7. Tracking dither

In continuous tracking the code dithers between R and R + 1, so the spine output's skew to the
source moves by one LSB each step: 3.90 to 5.56 % of T pk-pk at five of the six loop points, and
9.49 % at ss, 2.0 GHz, where the late code outputs give two and a half LSB (CI ef6fbd8, `loop`;
stretch row `dither_stretch`, 2 %). The fine interpolating stage of the later work is for this gap
(`logic_loop.md`, "Tracking dither").

## 8. Added random jitter

The added random jitter from the pad to OBUF's output at the ss 1.0 GHz lock (band 1, code 21) is
1.712 ps rms against the 1.0 ps row (0.5 ps stretch), 1.710 ps thermal and 0.079 ps flicker, and
1.713 ps from 10 kHz (CI ef6fbd8, `jitter`, the same as signoff sim 4bb825d). The line gives
1.698 ps of it (22 cells of about 366 fs), OBUF 0.191, RX 0.080, TCTRL 0.077 and the source
resistor 0.009 ps. The figures are estimates from `.noise` at each stage's switching bias over its
edge's slope, integrated far past each node's bandwidth; the kit's model cards carry no noise
parameters, so BSIM-CMG's defaults set the flicker part. A line sized to meet the row (drive ×4,
band load ×4.8: 0.970 ps) takes 496 µW at tt 2 GHz against the line's 250 µW budget, so the row
is open (`jitter.md`, `failures/jitter_line_noise.md`).

![jitter spectral density by source](plots/jitter_sources.png)

## 9. Supply ripple

With the code frozen at the ss 2.0 GHz lock, 20 mV pk-pk at 10 MHz on the supply moves the
output edge by 3.02 % of T pk-pk (0.752 ps/mV), against 5 % (CI ef6fbd8, `ripple`).
`plots/ripple.png` shows the edge's delay against the supply.

## 10. Power

The transistor blocks take 191.0 µW at tt, 2.0 GHz while tracking, the 20 fF load included
(CI ef6fbd8, `loop`). The logic's power from the flow at the typical Liberty corner,
tracking at 2.0 GHz with the bus idle, is 386.5 µW (signoff sim da43d1e, `flow`; `flow.md`). The
IP takes about 580 µW in all, against the 1000 µW row, which judges the transistor loop.
The blocks' budgets at tt, 2.0 GHz:

| block | budget (µW) | measured (µW) | run |
|---|---|---|---|
| rx | 60 | 5.85 | CI ef6fbd8, `rx` |
| tctrl | 80 | 23.14 | CI ef6fbd8, `tctrl` |
| smp | 10 | 2.37 | CI ef6fbd8, `smp` |
| ldrv | 20 | 0.41 | CI ef6fbd8, `glitch`, band 1 |
| dcdl | 250 | 117.1 | CI ef6fbd8, `glitch`, band 1 |
| obuf | 60 | 27.91 | CI ef6fbd8, `obuf` |
| replica | 60 | 17.01 | CI ef6fbd8, `replica` |
| boodle_ctrl (flow) | none given | 386.5 | signoff sim da43d1e, `flow` |

## 11. Mismatch

Seeded mismatch is `delvtrand` on every device from a normal of 15 mV, 30 samples. The largest
line step is 1.222 LSB against 1.5 and the smallest 0.769 LSB (monotonic), worst over
every band and corner (CI ef6fbd8, `line_mm`). TCTRL's decision edge against the launch it
judges is 2.31 ps as max(|μ + 3σ|, |μ − 3σ|) at ss, 2.0 GHz, against its 3 ps budget (the
release run, `tctrl_mm`; mean 0.75 ps, σ 0.52 ps). The static phase error under mismatch is not
yet measured (pending U7).

## 12. Doubled wire loads

Every net carries `wire_ff*1e-15*c_spread` of wire (conventions.md); all three corners of the
specification set `wire_ff` = 0.15 fF. The variant `signoff run signoff/boodle.toml -D wire=2`
runs every bench at every corner with every wire load doubled, the limits unchanged:
signoff/boodle.toml's `[vars] wire = "1"` and `[spice] include = ["spice/wire_x$wire.spice"]` put
spice/wire_x2.spice (`.param wire_ff=0.3`) into each deck's header after the corner's
`.param wire_ff=0.15`, and the later `.param` wins. A bench whose corner sets another `wire_ff`
stops (benches/common.py, `wire_factor`). A 2x rx run at ss gives the same figures as
`--at wire_ff=0.3` (rx_delay_ps 15.977 both, 14.942 at 1x). The configuration's name is unchanged:
CI (`make test`) runs the 1x sign-off into build/signoff/boodle as before, and the pending list's
`boodle:` keys cover the variant.

`make wire2x WIRE1X_RUN="signoff run COMMIT, ..."` runs the variant into its own folder
(build/signoff/boodle-wire2, beside the 1x run of `make test`), then `benches/wire_table.py`
writes `wire_loads.md`: every row, locked and project, with its limit, its worst figure, margin and
point at 1x and at 2x, from the two runs' spec/values.csv and report.json (each run's wire load
read from its decks' headers), and `benches/plot_tuning.py` draws `plots/tuning_wire2x.png`.

The whole 2x run: `signoff run signoff/boodle.toml -D wire=2 -j 8` on a clean clone of 8e38930
(2026-12-21, SIGNOFF FAIL, spec 88 of 100 items in 4,123 s on 8 cores), against CI 8e38930 at 1x;
`wire_loads.md` holds every row at every corner from those two runs. Every locked row that is
measured holds at 2x: static_phase_error at ss 4.04 % of T at 2.0 GHz (2.149 % at 1x; most of the
rise is the replica's), power at tt 2.0 GHz 201.2 uW (191.0), lock_cycles 26.43 at worst,
model_agreement 5.54 % at worst, relock_cycles 26.89, line_step 1.21 LSB, range_cover 17.4 % of T,
supply_ripple 2.91 % of T. Three project rows met at 1x miss at 2x in that run, and a fourth (obuf_gate) under the restored check, each with a failure note
(cause, and what a fix costs); the rows missed at 1x (obuf_duty, s2_min_pulse, r13_loop_cost,
tctrl_retune, the stretch dither) miss at 2x as well:

| row | 1x worst | 2x worst | bar | note |
|---|---|---|---|---|
| line_lsb0 (project) | 17.96 ps, ss | 21.09 ps, ss | <= 20 | failures/wire2x_line_lsb0.md |
| r6_cell_lsb0 (project) | 18.02 ps, ss | 21.12 ps, ss | <= 20 | failures/wire2x_line_lsb0.md |
| replica_tracking (project) | 0.156 %, ss | 2.377 %, ss | <= 2 | failures/wire2x_replica_tracking.md |
| obuf_gate (project) | 1, ss (out under 10 % of vdd 60.0 ps after oe_clr) | **0**, ss (63.2 ps, against 60) | >= 1 | failures/wire2x_obuf_gate.md: `wire_loads.md` shows it met at 2x, from a check that had been eased and is restored; the 2x figure here is signoff sim f24eb5a, obuf, ss, `-D wire=2` |

For the variant to run at all, transient ends set at 1x now follow the wire load (the line and
dcdl_cell benches' caps, the code-0 run of the model's tables that the model and logic benches
share: failures/wire2x_bench_windows.md), and one check was mended: obuf_gate, which read 0 at 2x until the obuf bench's
"stays low" check stopped reading the cleared pulse's falling tail as a rise
(failures/wire2x_obuf_gate.md). At 1x the decks are as before (the line and dcdl_cell decks
written against CI run 2f992f8's header equal that run's; the obuf bench at ss reads CI's figures).

The benches added since (jitter, bringup, flow, tctrl_mm, tctrl_cases) and the flow's logic
delays in the loop deck are not in that table: the 2x run was not repeated. The jitter bench alone
was run at 2x (1.586 ps at F 18, signoff sim 40d3a67, `-D wire=2`).

![tuning curves at 1x and 2x wire loads](plots/tuning_wire2x.png)

`plots/tuning_wire2x.png`: 1x from CI 8e38930, 2x from the whole 2x run of 8e38930 (`line`, tt, ss
and ff). At 2x the bands' reach grows (band 3 at code 24: 1166 ps at ff against 1106), the
2 GHz lock at ss stays in band 0 (tracking codes 16/17 against 20/21) and 1 GHz at ff in band 3
(19/20 against 20/21; `loop` in the two runs); range_cover holds at 17.4 % of T (ss) or more.

## 13. Register map and the logic's pins

The logic has four 16-bit registers on APB (CTRL, STATUS, CODE, FREQ), the DVFS pin
`retune_pin`, and the outputs `lock` and `range_err`. `registers.md` gives every field, its
access and reset value, and the monitors. The one register description is `sw/boodle_regs.toml`;
the C header is generated from it, and a unit test holds it equal to the RTL and to
`registers.md`.

## 14. Bring-up sequence

The bring-up code (`sw/`, C++17 with a C interface, `bringup.md`) takes four callbacks from the
SoC: read, write, wait a number of `pclk` cycles, change the input clock.

1. `boodle_init(bus, mode, n)` clears LOL_COUNT, writes CTRL with the tracking mode and RESTART,
   and reads CTRL back.
2. `boodle_wait_lock(bus, max_polls, poll_pclk, &polls)` polls STATUS a counted number of times
   and reports lock, or the error kinds, once they have held for 576 `pclk` cycles (two monitor
   windows and 64 cycles).
3. `boodle_retune(bus, f_khz, ...)` raises CTRL.RETUNE, calls the SoC's clock change, drops
   RETUNE and waits for lock.
4. `boodle_read_status` reads STATUS, CODE and FREQ; the error kinds are reported by name: too
   slow, too fast, band search failed, verify failed twice, no clock.

A bad argument returns an error before any register access. The bench `bringup` runs the code
through ctypes against the logic under cocotb with the model answering `early`, on each corner's
table: 24 cases, none failing at tt, ss or ff (CI ef6fbd8). A lock is reported after 37
polls (6.9 µs); an input at 0.9 GHz is reported as too slow and one at 2.2 GHz as too fast, after
64 polls, by the frequency monitor, because the line still reaches one period there.

## 15. The logic's flow

OpenROAD-flow-scripts takes `boodle_ctrl` to a routed block on ASAP7 (`flow.md`): 2,934 cells
(349 flops) on a 34.5 µm square die. The worst setup slack is −107.15 ps at the slow Liberty
corner with the 5 % derate, because `scode` and `band` arrive 225.6 and 256.3 ps after `clk_sar`
against the 150 ps budget; hold is met with 17.59 ps; the flow's KLayout deck gives 116 markers
(signoff sim da43d1e, `flow`). The loop deck takes these delays by corner (`flow/logic_delays.json`).
At ss, 2.0 GHz the code then reaches the line after the next launch: the loop locks and tracks,
but its static error, dither and the model agreement grow (section 3).

![placed block](plots/flow_placed.png)

## 16. Chapters

| chapter | blocks | benches |
|---|---|---|
| The delay line (`line.md`) | `dcdl_cell`, `dcdl`, `ldrv` | `dcdl_cell`, `line`, `line_mm`, `glitch`, `ripple` |
| The timing controller and the sampler (`tctrl_smp.md`) | `tctrl`, `smp` | `tctrl`, `tctrl_mm`, `tctrl_cases`, `smp`, `startup` |
| The receiver, the output buffer, the replica and the spine stand-in (`rx_obuf.md`) | `rx`, `obuf`, `replica`, `spine` | `rx`, `obuf`, `oe_runt`, `replica`, `s2` |
| The logic, the behavioural blocks, the IP's netlist and the loop benches (`logic_loop.md`) | `boodle_ctrl`, `boodle_core` | `logic_tb`, `loop_behav`, `loop`, `s5` |
| The register map and the logic's pins (`registers.md`) | `boodle_ctrl` | `logic_tb`, `logic` |
| The edge-by-edge model (`model.md`) | `model/` | `model` |
| The logic against the model, cocotb (`cocotb.md`) | `tb/`, `tests/cases/` | `logic` |
| Added random jitter (`jitter.md`) | the path from the pad to OBUF | `jitter` |
| The logic's flow (`flow.md`) | `boodle_ctrl` on ASAP7 | `flow`, `flow_loads` |
| The bring-up code (`bringup.md`) | `sw/` | `bringup` |
| The long transistor cases, design review R1 and R8 (`transistor_cases.md`) | the whole loop at ss: an unannounced step, a supply ramp | `r1_tran`, `r8_tran` (signoff/boodle-long.toml, not CI) |
| The cost of the benches (`cost.md`) | every bench's count by corner | all |
| Doubled wire loads (`wire_loads.md`, generated by benches/wire_table.py) | every row at 1x and 2x | all, run twice (`make wire2x`) |
| Design conventions (`conventions.md`) | loads, spreads, the step's timing, the logic's sequence | |
| The design review record (`design_review.rst`) | R1 to R14, S1 to S5, T1 to T5, U1 to U10, V1 to V5, each with its severity | |

## 17. Off the frequency grid

`make offgrid` runs the transistor loop at five frequencies a corner off the 0.1 GHz grid and
writes this table (generated by `benches/offgrid.py`; not CI).

<!-- begin offgrid table (generated by benches/offgrid.py: do not edit by hand) -->
Not run yet.
<!-- end offgrid table -->

## 18. Crossing corners

`make crossings` runs each block's shortest bench once at each crossing that the ranges allow, and
the loop at 1.0 and 2.0 GHz at the first two, and writes this table (generated by
`benches/crossings.py`; not CI).

<!-- begin crossings table (generated by benches/crossings.py: do not edit by hand) -->
Not run yet.
<!-- end crossings table -->

## 19. Open items

Every row that misses and every part not built stands in `signoff/pending` with its best figure
and its attempts. At this release they are the rows jitter (and its stretch and chain-cell rows), flow_setup, flow_drc,
model_agreement, r12_step_sweep, s5_start_high and s5_start_low (the flow's late code outputs),
logic and logic_ff (one listed case), obuf_duty, s2_min_pulse, tctrl_retune and r13_loop_cost; the
whole run's cost (T1); the transistor runs of R1 and R8, built but without a result; the stretch
rows dither_stretch and jitter_stretch; and the parts that the later issues build (the planted
circuit and layout faults, the crossing runs, off-grid step control, the review record with
severities, U1 to U10).
