# BOODLE datasheet

BOODLE is a deskew delay-locked loop for the clock root of a system-on-chip. It delays a 1.0 to
2.0 GHz input clock through a resettable 32-cell line with four delay bands, so that the clock
spine's output lines up with the input one period late. A binary-search controller acquires lock
in a constant 25.5 input cycles after the sequencer's release and then tracks ±1 code a step. The
analog blocks are ASAP7 low-threshold FinFETs at 0.7 V ±5 %, -40 to 125 °C, pre-layout on
predictive models; the controller is SystemVerilog, co-simulated in the transistor deck, placed and
routed by OpenROAD, and driven by C++ bring-up code.

Every figure in this datasheet names its run. "CI ef6fbd8" is `.ci/run` on a clean clone of
commit ef6fbd8 with CI's stock ngspice build and an empty HOME (2026-12-22). It ended SIGNOFF OPEN
with every failing row on `signoff/pending`, and met 94 of 108 specification items in 2,744 s on
8 cores. A figure is from the schematic (pre-layout transistors with estimated wire loads) unless
it says the model or the flow.

## 1. Pins

The logic (`rtl/boodle_ctrl.sv`) has its own APB port, DVFS pin and status outputs (section 13).
The analog part (`spice/boodle_core.spice`) has the pins in the table below.

| pin | direction | function |
|---|---|---|
| `pad` | in | input clock after the package (50 Ω and 30 fF in every bench) |
| `clk_out` | out | OBUF's output to the spine (20 fF and the spine stand-in in every bench) |
| `rstn` | in | the sequencer's release |
| `clk_sar`, `restart`, `early` | out | to the logic |
| `scode[31:0]`, `band[1:0]`, `track`, `oe`, `oe_clr`, `retune` | in | from the logic |
| `fb`, `dl_out` | out | the replica's and the line's outputs (probes) |
| `vdd_ip`, `vss_ip` | supply | the IP's supply |

Inside the core, RX drives `ck` to TCTRL. TCTRL launches `clk_edge` into the line, drives
`sample_range`, `smp_en` and `rst_dff` to SMP and `rst_dcdl` to LDRV. LDRV gives the line
`rcode` and `scode_bar`, the line's output `dl_out` feeds OBUF and the replica, and the replica's
`fb` returns to SMP. The replica's trim is tied to its reset value 00, so no loop figure includes
a trim.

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
its margin and its run (CI ef6fbd8). The specification's limits are in
`signoff/boodle.limits.toml`, which `signoff/boodle.toml` includes and `signoff run` compares with
its lock. Every row that misses stands in `signoff/pending` with its best figure and its attempts.
Four rows miss with the flow's late code outputs in the loop deck (section 15): model_agreement at
ss 2.0 GHz and the project rows r12_step_sweep, s5_start_high and s5_start_low. They were met with
the architecture's 150 ps (CI 8e38930: 1.57 to 5.22 % at all six points;
`failures/loop_flow_delays.md`). The chapters hold each block's figures by corner (section 16),
and `design_review.rst` gives each design-review finding with its severity, its fix and its run.

## 4. Frequency range and band plan

The line reaches 1.0 to 2.0 GHz at every corner in the band that band search picks, with codes 2
to 29 lockable. The worst cover margin is 17.55 % of T and the least band overlap 88.02 %
(CI ef6fbd8, `line`). Band 3 at code 24 reaches 1106 ps at ff against the 905 ps that 1.0 GHz
needs (`r7_line_b3_c24`). `plots/tuning.png` shows the delay against the code in the four bands at
three corners, and the line's chapter is `line.md`.

![tuning curves](plots/tuning.png)

## 5. Lock and relock

The transistor loop locks at every corner at 1.0 and 2.0 GHz in 26.17 to 26.62 cycles from the
sequencer's release, at 0.962 to 1.008 periods (CI ef6fbd8, `loop`). The model gives the relock
after an announced frequency step as 26.84 to 26.88 cycles (tt, ss, ff) with the logic's outputs
at the architecture's 150 ps, worst over every pair of the 0.1 GHz grid (`model`); with the
routed logic's delays at ss, announced steps to 2.0 GHz relock at a wrong code in the model.
cocotb runs the logic against the model at each corner's table
(`cocotb.md`). One case, an unannounced 2.0 to 1.0 GHz step during the SAR, locks at half a period
and is a listed miss (`failures/logic_r1_sar_step.md`). `plots/lock_tt_1g.png` is the lock transient at tt, 1.0 GHz.

## 6. Static phase error

The static phase error, magnitude of the mean over the tracking dither with no trim, is
0.10 % of T at 1.0 GHz and 3.70 % at 2.0 GHz on the slow corner (clean-clone CI of 626e011,
`loop`), against 6 %; with RX's input stage resized for the input edge (section 19) it is 4.80 %
at ss 2.0 GHz (signoff sim 4447d6d, `loop`; 4.80 % and 0.45 % at 1.0 GHz in the clean-clone CI of
b3c2c56). The model's sweep of 1.950 to 2.000 GHz in 1 MHz steps at ss gives 1.87 %
worst (signoff sim 7c2c550, `model`, `r6_phase_error`).

Over the whole range the error is worst mid-range, not at the ends. Band search takes the coarser
band wherever the finer one needs a code above 24, and right after such a switch the loop tracks
at a low code, where half an LSB is up to 3.4 % of T (`failures/u8_static_range.md`). The model
bench sweeps 1.000 to 2.000 GHz in 1 MHz steps at each corner on its own tables (rows
`u8_static_worst`, 6 %, and `u8_dither_worst`); every input locked. The table below gives the
worst over the range beside the range ends, in % of T (signed mean; model: signoff sim 7c2c550,
`model`; transistors at the range ends: the clean-clone CI of 626e011, `loop`).

| corner | model, worst over the range (f, band, R) | model, 1.0 GHz (band, R) | model, 2.0 GHz (band, R) | transistors, 1.0 / 2.0 GHz (magnitude) |
|---|---|---|---|---|
| tt | −2.81 (1.258 GHz, band 2, R 15) | −1.60 (2, 20) | +1.27 (1, 14) | 1.99 / 0.89 |
| ss | −3.76 (1.767 GHz, band 1, R 10) | +0.45 (1, 22) | −1.33 (0, 20) | 0.10 / 3.70 |
| ff | −2.73 (1.624 GHz, band 2, R 15) | +0.72 (3, 20) | −0.85 (1, 19) | 0.49 / 1.12 |

`make worst` runs the transistor loop at each corner's worst frequency from the model's sweep and
writes the next table (runs: `make -j 2 worst` at 7c2c550, signoff sim 7c2c550, `model` and
`loop`, fast build; table by `benches/worst_table.py`). The loop's error is the magnitude over its
window, with the signed mean beside it; its lock code is the verify's R.

| corner | f (GHz) | model error (% of T) / band / R | model dither (% of T) | loop phase_error_pct (signed mean) (% of T) | loop dither pk-pk (% of T) | loop lock | run |
|---|---|---|---|---|---|---|---|
| tt | 1.258 | -2.81 / 2 / 15 | 5.32 | 2.32 (+2.32) | 5.31 | 26.282 cycles, 1.024 periods, band 2, code 16 | signoff sim 7c2c550, model and loop |
| ss | 1.767 | -3.76 / 1 / 10 | 6.77 | 3.85 (-3.85) | 7.71 | 26.548 cycles, 0.965 periods, band 1, code 10 | signoff sim 7c2c550, model and loop |
| ff | 1.624 | -2.73 / 2 / 15 | 5.32 | 1.77 (-1.77) | 10.67 | 26.277 cycles, 0.982 periods, band 2, code 16 | signoff sim 7c2c550, model and loop |

Every run locked. On transistors the worst over the range is 3.85 % of T at ss, 1.767 GHz (band 1,
code 10), against 3.70 % at the 2.0 GHz end (CI 626e011). At ff, 1.624 GHz, one
tracking decision does not alternate (`loop_tracks`, 1) and the dither spans two LSBs. At tt
the transistors lock a code above the model's R (band 2, code 16 against R 15), so the error
changes sign.

Under seeded mismatch (section 11) the error at the range's worst frequency is 10.43 % of T as
max(|μ ± 3σ|) at ss, 1.767 GHz, because the draws lock on either side of a band-1 code boundary
there, against 3.48 % at 2.0 GHz and 1.13 % at 1.0 GHz (signoff sim 9073196, `static_mm`). The
error against the input edge is in section 19. Three attempts on the model (band search's probe
code 25, a geometric band plan, both) did not bring the worst over the range with these terms
under 6 % and none was taken (`failures/u8_static_range.md`, `failures/u7_static_mismatch.md`).
The fix is the fine interpolating stage of the later work (pending U8 and `static_mm_worst`).

## 7. Tracking dither

In continuous tracking the code dithers between R and R + 1, so the spine output's skew to the
source moves by one LSB each step: 3.90 to 5.56 % of T pk-pk at five of the six loop points, and
9.49 % at ss, 2.0 GHz, where the late code outputs give two and a half LSB (CI ef6fbd8, `loop`;
stretch row `dither_stretch`, 2 %). The fine interpolating stage of the later work is for this gap
(`logic_loop.md`, "Tracking dither").

Over the whole range the one-LSB dither (the model's max − min of the phase error over the codes
tracking visits, 1.000 to 2.000 GHz in 1 MHz steps; stretch row `u8_dither_worst`, 2 %) is worst
where the loop tracks a coarse band at a low code. The table below gives it beside the range ends
and beside the transistor loop, in % of T pk-pk (model: signoff sim 7c2c550, `model`; transistors
at the range ends: CI 626e011, `loop`; at the worst static-error frequency: `make worst` above).

| corner | model, worst over the range (f, band, R) | model, 1.0 / 2.0 GHz | transistors, 1.0 / 2.0 GHz | transistors at the static-error worst (f) |
|---|---|---|---|---|
| tt | 5.53 (2.000 GHz, band 1, R 14) | 4.23 / 5.53 | 4.26 / 5.56 | 5.31 (1.258 GHz) |
| ss | 6.87 (1.795 GHz, band 1, R 10) | 3.82 / 3.60 | 3.87 / 9.68 | 7.71 (1.767 GHz) |
| ff | 5.54 (1.690 GHz, band 2, R 15) | 4.42 / 4.25 | 4.46 / 4.25 | 10.67 (1.624 GHz, two LSBs) |

The model counts one LSB; the transistor loop adds what the late code outputs give at ss, 2.0 GHz
(9.68 % in CI 626e011, 9.49 % in CI ef6fbd8) and a two-LSB dither at ff, 1.624 GHz
(10.67 %, `failures/u8_static_range.md`).

## 8. Added random jitter

The added random jitter from the pad to OBUF's output at the ss 1.0 GHz lock (band 1, code 21) is
1.712 ps rms against the 1.0 ps row (0.5 ps stretch), 1.710 ps thermal and 0.079 ps flicker, and
1.713 ps from 10 kHz (CI ef6fbd8, `jitter`, the same as signoff sim 4bb825d). The line gives
1.698 ps of it (22 cells of about 366 fs), OBUF 0.191, RX 0.080, TCTRL 0.077 and the source
resistor 0.009 ps. The figures are estimates from `.noise` at each stage's switching bias over its
edge's slope, integrated far past each node's bandwidth. The kit's model cards carry no noise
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
The table gives each block's budget and its measured power at tt, 2.0 GHz.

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

Seeded mismatch is `delvtrand` on every device from a normal of 15 mV (`vt_sigma_mv`), 30 draws
with fixed seeds. The largest line step is 1.222 LSB against 1.5 and the smallest 0.769 LSB
(monotonic), worst over every band and corner (CI ef6fbd8, `line_mm`).

The bench `static_mm` (ss only, signoff sim 9073196, static_mm, ss) measures the static phase error
under mismatch. Each draw puts `delvtrand` on all 387 devices of RX, TCTRL, SMP, OBUF, the spine and
the replica. Short decks measure each draw's block delays:

- TCTRL alone from an ideal `ck`, one run a draw;
- RX, and OBUF with the spine and the replica behind one ideal `dl_out` edge for each band, with
  every draw in one deck;
- SMP's flip point by six halvings of ±6 ps, one sampler a run.

Each delay enters the model's own table slot (`rx_ps`, `launch_ps`, `decide_ps`, `aperture_ps`,
`obuf_ps`, `spine_ps`, `replica_ps`). The slot's value is the nominal table's value plus the draw's
change from the nominal instance of the same deck. The offset comes from the slots as the model
derives it (decision edge − launch + aperture): no skew is added, and the launch delay cancels at
lock. The line stays nominal in the model (its mismatch is `line_mm`'s). The model runs each draw
at 1.0 GHz, at 2.0 GHz, and at the range's worst frequency on the nominal table. A 1 MHz sweep of
1.000 to 2.000 GHz (`modellib.worst_over_range`) puts that frequency at 1.767 GHz: −3.76 %, band 1,
R = 10. The same sweep gives the worst one-LSB dither as 6.87 % at 1.795 GHz.

The three rows are max(|μ + 3σ|, |μ − 3σ|) of the signed error over the 30 draws, against 6 % of T
(signoff sim 9073196, static_mm, ss):

| row | frequency | nominal table | μ | σ | max(\|μ ± 3σ\|) | |
|---|---|---|---|---|---|---|
| `static_mm_1p0` | 1.000 GHz | +0.45 % | +0.50 % | 0.21 % | 1.13 % | met |
| `static_mm_2p0` | 2.000 GHz | −1.33 % | −1.17 % | 0.77 % | 3.48 % | met |
| `static_mm_worst` | 1.767 GHz | −3.76 % | +0.15 % | 3.43 % | 10.43 % | missed (pending) |

On U9's resized RX (section 19) the three rows are 0.66 %, 3.27 % and 10.56 % (the clean-clone CI
of b3c2c56, `static_mm`, ss), and the model bench's `u8_static_worst` at ss is 3.64 % at 1.787 GHz.

The worst frequency is where the target lies on a code boundary of band 1, whose step is 38.3 ps
(6.8 % of T). Every draw then locks at R = 10 (13 draws, −2.8 to −4.1 %) or at R = 11 (17 draws,
+2.6 to +3.9 %), so the figure is about 3 LSB / 2 whatever the mismatch's size. Three design
attempts were tried in the model: sizing, band search's probe code, and a finer band plan
(doc/failures/u7_static_mismatch.md). None meets the row over the whole range at every corner. A
step of about 4 % of T or less is what meets it: the fine interpolating stage.

The next figure shows the 30 draws' signed errors at the three frequencies, with their mean and
mean ± 3σ (doc/plots/static_mm.png, signoff sim 9073196, static_mm, ss; plots/static_mm.py):

![static_mm](plots/static_mm.png)

The next table gives the σ of each slot's change over the 30 draws, in ps, for the bands locked at
2.0 GHz (band 0) and at 1.0 GHz and the worst frequency (band 1) (same run):

| slot | RX | launch (cancels) | decision edge | aperture | OBUF | spine | replica | target shift |
|---|---|---|---|---|---|---|---|---|
| band 0 | 0.52 | 0.46 | 0.38 | 0.47 | 0.99 | 1.07 | 1.59 | 2.38 |
| band 1 | 0.52 | 0.46 | 0.38 | 0.47 | 1.59 | 1.08 | 2.18 | 3.07 |

The target shift is rx + decision edge + aperture + OBUF + spine − replica. Its mean is +0.27 ps in
band 0 and +0.54 ps in band 1.

TCTRL's draws also give `sr_match_mismatch`: the decision edge against the launch it judges, 2.31 ps
as max(|μ + 3σ|, |μ − 3σ|) against its 3 ps budget (mean 0.75 ps, σ 0.52 ps, the acquisition step).
These are the former `tctrl_mm` runs, with the same seeds and decks, and the figure is unchanged.
The bench counts 105.5 M device evaluations at ss (18.0 M for the nominal tables, 43.8 M for TCTRL,
0.9 M for RX, 18.2 M for SMP, and 24.7 M for OBUF, the spine and the replica). It ran in 9.0 minutes
with the development build (signoff sim 9073196, one core).

`make loop_mm` runs the transistor loop at ss, 2.0 GHz, under `static_mm`'s draws 0 to 3: the same
values on RX, TCTRL, SMP, OBUF, the spine and the replica. It also draws the line's cells
(`dcdl_cell`, `ldrv`) per instance with `agauss`, seeded by the draw. `signoff sim
signoff/boodle-long.toml loop_mm --corner ss --at fin_ghz=2.0 --at mm_draw=-1,0,1,2,3 --at mm_line=0`
runs every cell nominal (-1), and the four draws with the line's cells nominal. The next table
compares the transistor loop with the model's error on each draw's table slots, signed, in % of T
(model and "line drawn": `make loop_mm` at 8b04029; "line nominal"
and the nominal run: signoff sim a63c4b5, loop_mm, ss, 2.0 GHz; the table by
benches/loop_mm_table.py over both):

| draw | model: error (band, R) | model less nominal | loop, line drawn | loop, line nominal | loop (line nominal) less nominal |
|---|---|---|---|---|---|
| nominal | −1.33 % | | | −3.70 % (band 0, code 19, dither 9.7 %) | |
| 0 | −1.34 % (0, 20) | −0.01 % | −3.66 % (band 0, code 19, dither 10.1 %) | −3.75 % (band 0, code 19, dither 9.7 %) | −0.05 % |
| 1 | −0.47 % (0, 20) | +0.85 % | −6.39 % (band 0, code 18, dither 9.6 %) | −2.91 % (band 0, code 19, dither 9.5 %) | +0.80 % |
| 2 | −1.17 % (0, 20) | +0.16 % | −2.88 % (band 0, code 19, dither 9.8 %) | −3.52 % (band 0, code 19, dither 9.6 %) | +0.18 % |
| 3 | −1.26 % (0, 20) | +0.07 % | −2.93 % (band 0, code 19, dither 9.5 %) | −3.68 % (band 0, code 19, dither 9.6 %) | +0.03 % |

The composition holds for the blocks that `static_mm` draws. With the line nominal, each draw moves
the transistor loop's error from nominal within 0.05 % of T of the model's move (−0.05 against
−0.01, +0.80 against +0.85, +0.18 against +0.16, and +0.03 against +0.07).

Two terms lie outside the model's rows:

- The model and the transistor loop differ by 2.4 % of T on nominal devices at ss, 2.0 GHz (−1.33
  against −3.70 %). There the logic's late code outputs give the 9.7 % dither of section 7, which
  the model's tracking does not carry.
- The line's own mismatch moves the error by −3.48 to +0.75 % of T across the four draws (line drawn less line nominal). In draw 1
  the loop locks a code lower (18 against 19) and reads −6.39 %, beyond 6 %. SMP judges code 19
  late at a +1.6 to +2.2 ps margin there, and the line's step from 18 to 19 sets how far that
  moves the output. `static_mm` leaves the line nominal, as its brief sets, so its rows do not
  include this term.

## 12. Doubled wire loads

Every net carries `wire_ff*1e-15*c_spread` of wire (conventions.md), and the three corners of the
specification set `wire_ff` = 0.15 fF. The variant `signoff run signoff/boodle.toml -D wire=2`
runs every bench at every corner with every wire load doubled and the limits unchanged.

The whole 2x run is `signoff run signoff/boodle.toml -D wire=2 -j 8` on a clean clone of 8e38930
(2026-12-21). It ended SIGNOFF FAIL with 88 of 100 specification items in 4,123 s on 8 cores and
is set against CI 8e38930 at 1x. `wire_loads.md` holds every row at every corner from those two
runs. Every locked row that is measured holds at 2x: static_phase_error at ss 4.04 % of T at
2.0 GHz (2.149 % at 1x, most of the rise being the replica's), power at tt 2.0 GHz 201.2 uW
(191.0), lock_cycles 26.43 at worst, model_agreement 5.54 % at worst, relock_cycles 26.89,
line_step 1.21 LSB, range_cover 17.4 % of T and supply_ripple 2.91 % of T. The rows missed at 1x
(obuf_duty, s2_min_pulse, r13_loop_cost, tctrl_retune and the stretch dither) miss at 2x as well.

The table lists the project rows met at 1x that miss at 2x: three in that run, and obuf_gate under
the restored check. Each has a failure note with its cause and the cost of a fix.

| row | 1x worst | 2x worst | bar | note |
|---|---|---|---|---|
| line_lsb0 (project) | 17.96 ps, ss | 21.09 ps, ss | <= 20 | failures/wire2x_line_lsb0.md |
| r6_cell_lsb0 (project) | 18.02 ps, ss | 21.12 ps, ss | <= 20 | failures/wire2x_line_lsb0.md |
| replica_tracking (project) | 0.156 %, ss | 2.377 %, ss | <= 2 | failures/wire2x_replica_tracking.md |
| obuf_gate (project) | 1, ss (out under 10 % of vdd 60.0 ps after oe_clr) | **0**, ss (63.2 ps, against 60) | >= 1 | failures/wire2x_obuf_gate.md: `wire_loads.md` shows it met at 2x, from a check that had been eased and is restored; the 2x figure here is signoff sim f24eb5a, obuf, ss, `-D wire=2` |

At 2x the bands' reach grows (band 3 at code 24: 1166 ps at ff against 1106). The 2 GHz lock at
ss stays in band 0 (tracking codes 16/17 against 20/21) and 1 GHz at ff in band 3 (19/20 against
20/21; `loop` in the two runs), and range_cover holds at 17.4 % of T (ss) or more.
`plots/tuning_wire2x.png` draws 1x from CI 8e38930 and 2x from the whole 2x run of 8e38930
(`line`, tt, ss and ff).

![tuning curves at 1x and 2x wire loads](plots/tuning_wire2x.png)

These figures are from 8e38930's cells and have not been made again on this release's balanced
OBUF, its spine stand-in and the loop's chgtol 1e-16 (pending `wire2x_table`). Of the blocks,
only OBUF was run at 2x on this release. `signoff sim signoff/boodle.toml obuf -D wire=2` at
5499fc1 meets every OBUF row at tt, ss and ff (duty 51.10 / 51.58 / 50.91 %, obuf_gate passes, the
clear 38.49 ps at ss), where the skewed gate missed obuf_gate at ss. The benches added since
(jitter, bringup, flow, tctrl_mm, tctrl_cases) and the flow's logic delays in the loop deck are
not in the table, because the 2x run was not repeated. The jitter bench alone was run at 2x
(1.586 ps at F 18, signoff sim 40d3a67, `-D wire=2`).

signoff/boodle.toml's `[vars] wire = "1"` and `[spice] include = ["spice/wire_x$wire.spice"]`
put spice/wire_x2.spice (`.param wire_ff=0.3`) into each deck's header after the corner's
`.param wire_ff=0.15`, and the later `.param` wins. A bench whose corner sets another `wire_ff`
stops (benches/common.py, `wire_factor`). A 2x rx run at ss gives the same figures as
`--at wire_ff=0.3` (rx_delay_ps 15.977 both, 14.942 at 1x). The configuration's name is
unchanged, so CI (`make test`) runs the 1x sign-off into build/signoff/boodle as before, and the
pending list's `boodle:` keys cover the variant.

`make wire2x WIRE1X_RUN="signoff run COMMIT, ..."` runs the variant into build/signoff/boodle-wire2,
beside the 1x run of `make test`. `benches/wire_table.py` then writes `wire_loads.md` from the two
runs' spec/values.csv and report.json, with each run's wire load read from its decks' headers. It
gives every row, locked and project, with its limit, its worst figure, margin and point at 1x and
at 2x. `plots/tuning.py` draws `plots/tuning_wire2x.png`.

For the variant to run at all, transient ends set at 1x follow the wire load (the line and
dcdl_cell benches' caps, and the code-0 run of the model's tables that the model and logic benches
share: failures/wire2x_bench_windows.md). The obuf bench's "stays low" check read the cleared
pulse's falling tail as a rise, so obuf_gate read 0 at 2x until it was mended
(failures/wire2x_obuf_gate.md). At 1x the decks are as before. The line and dcdl_cell decks
written against CI run 2f992f8's header equal that run's, and the obuf bench at ss reads CI's
figures.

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
4. `boodle_read_status` reads STATUS, CODE and FREQ and names the error kinds (too slow, too
   fast, band search failed, verify failed twice, no clock).

A bad argument returns an error before any register access. The bench `bringup` runs the code
through ctypes against the logic under cocotb with the model answering `early`, on each corner's
table. None of its 24 cases fails at tt, ss or ff (CI ef6fbd8). A lock is reported after 37 polls
(6.9 µs). An input at 0.9 GHz is reported as too slow and one at 2.2 GHz as too fast after 64
polls, by the frequency monitor, because the line still reaches one period there.

## 15. The logic's flow

OpenROAD-flow-scripts takes `boodle_ctrl` to a routed block on ASAP7 (`flow.md`): 2,934 cells
(349 flops) on a 34.5 µm square die. The worst setup slack is −107.15 ps at the slow Liberty
corner with the 5 % derate, because `scode` and `band` arrive 225.6 and 256.3 ps after `clk_sar`
against the 150 ps budget. Hold is met with 17.59 ps, and the flow's KLayout deck gives 116
markers (signoff sim da43d1e, `flow`). The loop deck takes these delays by corner
(`flow/logic_delays.json`).
At ss, 2.0 GHz the code then reaches the line after the next launch. The loop locks and tracks,
but its static error, dither and the model agreement grow (section 3).

![placed block](plots/flow_placed.png)

## 16. Chapters

Each chapter below holds the design and the figures of the blocks and benches beside it.

| chapter | blocks | benches |
|---|---|---|
| The delay line (`line.md`) | `dcdl_cell`, `dcdl`, `ldrv` | `dcdl_cell`, `line`, `line_mm`, `glitch`, `ripple` |
| The timing controller and the sampler (`tctrl_smp.md`) | `tctrl`, `smp` | `tctrl`, `static_mm`, `tctrl_cases`, `smp`, `startup` |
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
writes this table (generated by `benches/offgrid.py`; not CI). The ff points ran in a second
checkout of the same commit, because the machine was shared with the clean-clone CI.

<!-- begin offgrid table (generated by benches/offgrid.py: do not edit by hand) -->
Run: signoff sim 5499fc1, loop. Every run locked and none aborted (an aborted or missing run stops the generator). Frequencies: the centres of five equal sub-bands of 1.0-2.0 GHz moved up by a third of the 0.1 GHz grid step (benches/offgrid.py, FREQS).

| corner | fin (GHz) | lock_cycles | lock_periods | phase_error_pct (% of T) | dither_pkpk (ps / % of T) | track_failures | aborts | chgtol (C) | M evaluations |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.133 | 26.254 | 1.018 | 1.75 | 42.4 / 4.81 | 0 | 0 | 1e-16 | 193.1 |
| tt | 1.333 | 26.297 | 1.004 | 0.33 | 27.7 / 3.69 | 0 | 0 | 1e-16 | 183.7 |
| tt | 1.533 | 26.341 | 0.985 | 1.61 | 27.9 / 4.28 | 0 | 0 | 1e-16 | 170.1 |
| tt | 1.733 | 26.388 | 1.019 | 1.85 | 27.7 / 4.79 | 0 | 0 | 1e-16 | 155.0 |
| tt | 1.933 | 26.433 | 0.977 | 2.38 | 27.7 / 5.36 | 0 | 0 | 1e-16 | 146.3 |
| ss | 1.133 | 26.352 | 1.008 | 0.58 | 38.8 / 4.39 | 0 | 0 | 1e-16 | 146.5 |
| ss | 1.333 | 26.417 | 0.981 | 2.16 | 38.8 / 5.18 | 0 | 0 | 1e-16 | 135.1 |
| ss | 1.533 | 26.476 | 1.012 | 0.95 | 39.0 / 5.98 | 0 | 0 | 1e-16 | 122.8 |
| ss | 1.733 | 26.542 | 1.012 | 0.85 | 43.0 / 7.44 | 0 | 0 | 1e-16 | 114.1 |
| ss | 1.933 | 26.604 | 0.965 | 3.73 | 41.6 / 8.03 | 0 | 0 | 1e-16 | 113.6 |
| ff | 1.133 | 26.192 | 0.987 | 1.25 | 44.7 / 5.06 | 0 | 0 | 1e-16 | 222.7 |
| ff | 1.333 | 26.227 | 1.015 | 1.51 | 33.0 / 4.40 | 0 | 0 | 1e-16 | 230.7 |
| ff | 1.533 | 26.261 | 1.015 | 1.56 | 32.9 / 5.05 | 0 | 0 | 1e-16 | 206.0 |
| ff | 1.733 | 26.296 | 1.003 | 0.33 | 21.2 / 3.68 | 0 | 0 | 1e-16 | 211.8 |
| ff | 1.933 | 26.329 | 0.996 | 0.33 | 21.4 / 4.13 | 0 | 0 | 1e-16 | 195.1 |
<!-- end offgrid table -->

## 18. Crossing corners

`make crossings` runs each block's shortest bench once at each crossing that the ranges allow, and
the loop at 1.0 and 2.0 GHz at the first two, and writes this table (generated by
`benches/crossings.py`; not CI). The block benches below ran on this release's cells; the loop's
four crossing runs are from c8e67ce, before the spine stand-in's and the replica's last change and
the loop's chgtol of 1e-16 at ff, and stand in `crossings_loop.md` (pending `crossings`).

<!-- begin crossings table (generated by benches/crossings.py: do not edit by hand) -->
Runs: `make crossings` (9171676). Each line is one figure of a row at one point, read from the run's spec/values.csv and judged against the row's limit (signoff/boodle.toml and the locked signoff/boodle.limits.toml); the verdict signoff printed for the row agrees with it. Margin: distance to the nearer bar, positive inside, in the figure's unit and in % of the bar. Each run's deck headers carry the crossing's model file, `.temp`, `vdd`, `r_spread` and `c_spread`, and every deck of the run includes its point's header. Every row of each bench is judged at each crossing, also a row whose own corners are fewer (its corners are named beside it). The loop's deck takes the logic's output delays and its behavioural scale by the corner's name (flow/logic_delays.json, benches/loopdeck.py), so at A it has the slow Liberty corner's and at B the fast one's. The generator writes nothing, and fails, on a run that crashed or did not finish, a missing figure, a row with no printed verdict, a verdict that disagrees with the limits, or a line of a log or values.csv that it cannot read.

**Partial**: this table holds 28 of the 30 runs; not in it: loop_A, loop_B.

**Crossing A**: ss devices at -40 C, 0.665 V, spreads 1.15 (`signoff sim signoff/boodle.toml BENCH --corner ss --at temp=-40 --at vdd=0.665 --at r_spread=1.15 --at c_spread=1.15`).

| bench | row | kind | point | figure | limit | margin | verdict | run |
|---|---|---|---|---|---|---|---|---|
| rx | `rx_delay` | project | fin_ghz 2 | 14.87 ps | <= 25 | 10.13 (+40.5 %) | met | signoff sim 9171676, rx, crossing A |
| rx | `rx_slew` | project | fin_ghz 2 | 7.085 ps | <= 20 | 12.91 (+64.6 %) | met | signoff sim 9171676, rx, crossing A |
| rx | `rx_power` | project, its corners tt | fin_ghz 2 | 4.601 uW | <= 60 | 55.4 (+92.3 %) | met | signoff sim 9171676, rx, crossing A |
| rx | `rx_duty` | project | fin_ghz 2 | 50.15 % | 48 to 52 | 1.854 (+3.6 %) | met | signoff sim 9171676, rx, crossing A |
| tctrl | `tctrl_clk_edge` | project | fin_ghz 2 | 12.18 ps | <= 20 | 7.818 (+39.1 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_sr_match` | project | fin_ghz 1 | 0.6481 ps | <= 3 | 2.352 (+78.4 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_sr_match` | project | fin_ghz 2 | 0.6515 ps | <= 3 | 2.348 (+78.3 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_power` | project, its corners tt | fin_ghz 2 | 18.35 uW | <= 80 | 61.65 (+77.1 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_protocol` | project | fin_ghz 1 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_protocol` | project | fin_ghz 2 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_retune` | project | fin_ghz 2 | 5.45 cycles | <= 5 | -0.45 (-9.0 %) | **missed** (listed) | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_retune_to_flush` | project | fin_ghz 2 | 3.45 cycles | <= 4 | 0.55 (+13.7 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_retune_release` | project | fin_ghz 1 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_retune_release` | project | fin_ghz 2 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 1 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 2 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_held_flush` | project | fin_ghz 1 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing A |
| tctrl | `tctrl_held_flush` | project | fin_ghz 2 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing A |
| smp | `smp_aperture` | project | - | 0.08179 ps | -3 to 3 | 2.918 (+97.3 %) | met | signoff sim 9171676, smp, crossing A |
| smp | `smp_early_valid` | project | - | 42.32 ps | <= 100 | 57.68 (+57.7 %) | met | signoff sim 9171676, smp, crossing A |
| smp | `s1_early_hold` | project | - | 22.75 ps | >= 0 | 22.75 | met | signoff sim 9171676, smp, crossing A |
| smp | `smp_errors` | project | - | 0 decisions | <= 0 | 0 | met | signoff sim 9171676, smp, crossing A |
| smp | `smp_power` | project, its corners tt | - | 2.065 uW | <= 10 | 7.935 (+79.4 %) | met | signoff sim 9171676, smp, crossing A |
| obuf | `obuf_delay` | project | fin_ghz 2 | 20.41 ps | <= 30 | 9.589 (+32.0 %) | met | signoff sim 9171676, obuf, crossing A |
| obuf | `obuf_power` | project, its corners tt | fin_ghz 2 | 27.29 uW | <= 60 | 32.71 (+54.5 %) | met | signoff sim 9171676, obuf, crossing A |
| obuf | `obuf_gate` | project | fin_ghz 2 | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, obuf, crossing A |
| obuf | `obuf_duty` | project | fin_ghz 2 | 51.01 % | 48 to 52 | 0.9934 (+1.9 %) | met | signoff sim 9171676, obuf, crossing A |
| replica | `replica_tracking` | project | fin_ghz 2 | 0.01032 % of period | <= 2 | 1.99 (+99.5 %) | met | signoff sim 9171676, replica, crossing A |
| replica | `replica_power` | project, its corners tt | fin_ghz 2 | 13.91 uW | <= 60 | 46.09 (+76.8 %) | met | signoff sim 9171676, replica, crossing A |
| dcdl_cell | `r6_cell_lsb0` | project | - | 15.6 ps | <= 20 | 4.396 (+22.0 %) | met | signoff sim 9171676, dcdl_cell, crossing A |
| dcdl_cell | `r7_cell_b3_c24` | project | - | 1446 ps | >= 905 | 541.2 (+59.8 %) | met | signoff sim 9171676, dcdl_cell, crossing A |
| line | `range_cover` | locked | - | 19.1 % of period | >= 0 | 19.1 | met | signoff sim 9171676, line, crossing A |
| line | `band_overlap` | locked | - | 90.18 % | >= 10 | 80.18 (+801.8 %) | met | signoff sim 9171676, line, crossing A |
| line | `r7_line_b3_c24` | project | - | 1520 ps | >= 905 | 615.1 (+68.0 %) | met | signoff sim 9171676, line, crossing A |
| line | `line_lsb0` | project | - | 15.63 ps | <= 20 | 4.369 (+21.8 %) | met | signoff sim 9171676, line, crossing A |
| line | `line_rst_clears` | project | - | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, line, crossing A |
| line | `line_cover_final` | project | - | 0 frequencies | <= 0 | 0 | met | signoff sim 9171676, line, crossing A |
| line | `ldrv_settle_rst` | project | - | 21.2 ps | <= 40 | 18.8 (+47.0 %) | met | signoff sim 9171676, line, crossing A |
| line | `ldrv_settle_scode` | project | - | 20.07 ps | <= 40 | 19.93 (+49.8 %) | met | signoff sim 9171676, line, crossing A |

**Crossing B**: ff devices at 125 C, 0.665 V, spreads 0.85 (`signoff sim signoff/boodle.toml BENCH --corner ff --at temp=125 --at vdd=0.665 --at r_spread=0.85 --at c_spread=0.85`).

| bench | row | kind | point | figure | limit | margin | verdict | run |
|---|---|---|---|---|---|---|---|---|
| rx | `rx_delay` | project | fin_ghz 2 | 12.67 ps | <= 25 | 12.33 (+49.3 %) | met | signoff sim 9171676, rx, crossing B |
| rx | `rx_slew` | project | fin_ghz 2 | 7.033 ps | <= 20 | 12.97 (+64.8 %) | met | signoff sim 9171676, rx, crossing B |
| rx | `rx_power` | project, its corners tt | fin_ghz 2 | 6.227 uW | <= 60 | 53.77 (+89.6 %) | met | signoff sim 9171676, rx, crossing B |
| rx | `rx_duty` | project | fin_ghz 2 | 50.1 % | 48 to 52 | 1.896 (+3.6 %) | met | signoff sim 9171676, rx, crossing B |
| tctrl | `tctrl_clk_edge` | project | fin_ghz 2 | 10.91 ps | <= 20 | 9.091 (+45.5 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_sr_match` | project | fin_ghz 1 | 0.04956 ps | <= 3 | 2.95 (+98.3 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_sr_match` | project | fin_ghz 2 | 0.06543 ps | <= 3 | 2.935 (+97.8 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_power` | project, its corners tt | fin_ghz 2 | 25.09 uW | <= 80 | 54.91 (+68.6 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_protocol` | project | fin_ghz 1 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_protocol` | project | fin_ghz 2 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_retune` | project | fin_ghz 2 | 5.45 cycles | <= 5 | -0.45 (-9.0 %) | **missed** (listed) | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_retune_to_flush` | project | fin_ghz 2 | 3.45 cycles | <= 4 | 0.55 (+13.7 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_retune_release` | project | fin_ghz 1 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_retune_release` | project | fin_ghz 2 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 1 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 2 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_held_flush` | project | fin_ghz 1 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing B |
| tctrl | `tctrl_held_flush` | project | fin_ghz 2 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing B |
| smp | `smp_aperture` | project | - | -0.7361 ps | -3 to 3 | 2.264 (+75.5 %) | met | signoff sim 9171676, smp, crossing B |
| smp | `smp_early_valid` | project | - | 31.98 ps | <= 100 | 68.02 (+68.0 %) | met | signoff sim 9171676, smp, crossing B |
| smp | `s1_early_hold` | project | - | 17.13 ps | >= 0 | 17.13 | met | signoff sim 9171676, smp, crossing B |
| smp | `smp_errors` | project | - | 0 decisions | <= 0 | 0 | met | signoff sim 9171676, smp, crossing B |
| smp | `smp_power` | project, its corners tt | - | 2.416 uW | <= 10 | 7.584 (+75.8 %) | met | signoff sim 9171676, smp, crossing B |
| obuf | `obuf_delay` | project | fin_ghz 2 | 14.32 ps | <= 30 | 15.68 (+52.3 %) | met | signoff sim 9171676, obuf, crossing B |
| obuf | `obuf_power` | project, its corners tt | fin_ghz 2 | 24.83 uW | <= 60 | 35.17 (+58.6 %) | met | signoff sim 9171676, obuf, crossing B |
| obuf | `obuf_gate` | project | fin_ghz 2 | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, obuf, crossing B |
| obuf | `obuf_duty` | project | fin_ghz 2 | 51.15 % | 48 to 52 | 0.8524 (+1.6 %) | met | signoff sim 9171676, obuf, crossing B |
| replica | `replica_tracking` | project | fin_ghz 2 | 0.06591 % of period | <= 2 | 1.934 (+96.7 %) | met | signoff sim 9171676, replica, crossing B |
| replica | `replica_power` | project, its corners tt | fin_ghz 2 | 17.46 uW | <= 60 | 42.53 (+70.9 %) | met | signoff sim 9171676, replica, crossing B |
| dcdl_cell | `r6_cell_lsb0` | project | - | 12.87 ps | <= 20 | 7.133 (+35.7 %) | met | signoff sim 9171676, dcdl_cell, crossing B |
| dcdl_cell | `r7_cell_b3_c24` | project | - | 1589 ps | >= 905 | 683.6 (+75.5 %) | met | signoff sim 9171676, dcdl_cell, crossing B |
| line | `range_cover` | locked | - | 19.33 % of period | >= 0 | 19.33 | met | signoff sim 9171676, line, crossing B |
| line | `band_overlap` | locked | - | 87.17 % | >= 10 | 77.17 (+771.7 %) | met | signoff sim 9171676, line, crossing B |
| line | `r7_line_b3_c24` | project | - | 1485 ps | >= 905 | 580.3 (+64.1 %) | met | signoff sim 9171676, line, crossing B |
| line | `line_lsb0` | project | - | 12.74 ps | <= 20 | 7.257 (+36.3 %) | met | signoff sim 9171676, line, crossing B |
| line | `line_rst_clears` | project | - | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, line, crossing B |
| line | `line_cover_final` | project | - | 0 frequencies | <= 0 | 0 | met | signoff sim 9171676, line, crossing B |
| line | `ldrv_settle_rst` | project | - | 18.19 ps | <= 40 | 21.81 (+54.5 %) | met | signoff sim 9171676, line, crossing B |
| line | `ldrv_settle_scode` | project | - | 17.88 ps | <= 40 | 22.12 (+55.3 %) | met | signoff sim 9171676, line, crossing B |

**Crossing C**: ss devices at 125 C, 0.665 V, spreads 0.85 (`signoff sim signoff/boodle.toml BENCH --corner ss --at temp=125 --at vdd=0.665 --at r_spread=0.85 --at c_spread=0.85`).

| bench | row | kind | point | figure | limit | margin | verdict | run |
|---|---|---|---|---|---|---|---|---|
| rx | `rx_delay` | project | fin_ghz 2 | 14.99 ps | <= 25 | 10.01 (+40.1 %) | met | signoff sim 9171676, rx, crossing C |
| rx | `rx_slew` | project | fin_ghz 2 | 9.17 ps | <= 20 | 10.83 (+54.2 %) | met | signoff sim 9171676, rx, crossing C |
| rx | `rx_power` | project, its corners tt | fin_ghz 2 | 4.834 uW | <= 60 | 55.17 (+91.9 %) | met | signoff sim 9171676, rx, crossing C |
| rx | `rx_duty` | project | fin_ghz 2 | 50.18 % | 48 to 52 | 1.82 (+3.5 %) | met | signoff sim 9171676, rx, crossing C |
| tctrl | `tctrl_clk_edge` | project | fin_ghz 2 | 13.29 ps | <= 20 | 6.712 (+33.6 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_sr_match` | project | fin_ghz 1 | 0.5034 ps | <= 3 | 2.497 (+83.2 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_sr_match` | project | fin_ghz 2 | 0.5077 ps | <= 3 | 2.492 (+83.1 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_power` | project, its corners tt | fin_ghz 2 | 19.59 uW | <= 80 | 60.41 (+75.5 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_protocol` | project | fin_ghz 1 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_protocol` | project | fin_ghz 2 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_retune` | project | fin_ghz 2 | 5.45 cycles | <= 5 | -0.45 (-9.0 %) | **missed** (listed) | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_retune_to_flush` | project | fin_ghz 2 | 3.45 cycles | <= 4 | 0.55 (+13.7 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_retune_release` | project | fin_ghz 1 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_retune_release` | project | fin_ghz 2 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 1 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 2 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_held_flush` | project | fin_ghz 1 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing C |
| tctrl | `tctrl_held_flush` | project | fin_ghz 2 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing C |
| smp | `smp_aperture` | project | - | -0.7629 ps | -3 to 3 | 2.237 (+74.6 %) | met | signoff sim 9171676, smp, crossing C |
| smp | `smp_early_valid` | project | - | 42.88 ps | <= 100 | 57.12 (+57.1 %) | met | signoff sim 9171676, smp, crossing C |
| smp | `s1_early_hold` | project | - | 22.43 ps | >= 0 | 22.43 | met | signoff sim 9171676, smp, crossing C |
| smp | `smp_errors` | project | - | 0 decisions | <= 0 | 0 | met | signoff sim 9171676, smp, crossing C |
| smp | `smp_power` | project, its corners tt | - | 2.012 uW | <= 10 | 7.988 (+79.9 %) | met | signoff sim 9171676, smp, crossing C |
| obuf | `obuf_delay` | project | fin_ghz 2 | 20.49 ps | <= 30 | 9.509 (+31.7 %) | met | signoff sim 9171676, obuf, crossing C |
| obuf | `obuf_power` | project, its corners tt | fin_ghz 2 | 22.68 uW | <= 60 | 37.32 (+62.2 %) | met | signoff sim 9171676, obuf, crossing C |
| obuf | `obuf_gate` | project | fin_ghz 2 | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, obuf, crossing C |
| obuf | `obuf_duty` | project | fin_ghz 2 | 51.43 % | 48 to 52 | 0.5724 (+1.1 %) | met | signoff sim 9171676, obuf, crossing C |
| replica | `replica_tracking` | project | fin_ghz 2 | 0.006324 % of period | <= 2 | 1.994 (+99.7 %) | met | signoff sim 9171676, replica, crossing C |
| replica | `replica_power` | project, its corners tt | fin_ghz 2 | 14.28 uW | <= 60 | 45.72 (+76.2 %) | met | signoff sim 9171676, replica, crossing C |
| dcdl_cell | `r6_cell_lsb0` | project | - | 17.21 ps | <= 20 | 2.795 (+14.0 %) | met | signoff sim 9171676, dcdl_cell, crossing C |
| dcdl_cell | `r7_cell_b3_c24` | project | - | 1935 ps | >= 905 | 1030 (+113.8 %) | met | signoff sim 9171676, dcdl_cell, crossing C |
| line | `range_cover` | locked | - | 17.46 % of period | >= 0 | 17.46 | met | signoff sim 9171676, line, crossing C |
| line | `band_overlap` | locked | - | 87.79 % | >= 10 | 77.79 (+777.9 %) | met | signoff sim 9171676, line, crossing C |
| line | `r7_line_b3_c24` | project | - | 1930 ps | >= 905 | 1025 (+113.3 %) | met | signoff sim 9171676, line, crossing C |
| line | `line_lsb0` | project | - | 17.14 ps | <= 20 | 2.863 (+14.3 %) | met | signoff sim 9171676, line, crossing C |
| line | `line_rst_clears` | project | - | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, line, crossing C |
| line | `line_cover_final` | project | - | 0 frequencies | <= 0 | 0 | met | signoff sim 9171676, line, crossing C |
| line | `ldrv_settle_rst` | project | - | 23.27 ps | <= 40 | 16.73 (+41.8 %) | met | signoff sim 9171676, line, crossing C |
| line | `ldrv_settle_scode` | project | - | 22.03 ps | <= 40 | 17.97 (+44.9 %) | met | signoff sim 9171676, line, crossing C |

**Crossing D**: ff devices at -40 C, 0.735 V, spreads 1.15 (`signoff sim signoff/boodle.toml BENCH --corner ff --at temp=-40 --at vdd=0.735 --at r_spread=1.15 --at c_spread=1.15`).

| bench | row | kind | point | figure | limit | margin | verdict | run |
|---|---|---|---|---|---|---|---|---|
| rx | `rx_delay` | project | fin_ghz 2 | 11.93 ps | <= 25 | 13.07 (+52.3 %) | met | signoff sim 9171676, rx, crossing D |
| rx | `rx_slew` | project | fin_ghz 2 | 5.348 ps | <= 20 | 14.65 (+73.3 %) | met | signoff sim 9171676, rx, crossing D |
| rx | `rx_power` | project, its corners tt | fin_ghz 2 | 7.479 uW | <= 60 | 52.52 (+87.5 %) | met | signoff sim 9171676, rx, crossing D |
| rx | `rx_duty` | project | fin_ghz 2 | 50.1 % | 48 to 52 | 1.9 (+3.7 %) | met | signoff sim 9171676, rx, crossing D |
| tctrl | `tctrl_clk_edge` | project | fin_ghz 2 | 9.131 ps | <= 20 | 10.87 (+54.3 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_sr_match` | project | fin_ghz 1 | 0.03421 ps | <= 3 | 2.966 (+98.9 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_sr_match` | project | fin_ghz 2 | 0.0328 ps | <= 3 | 2.967 (+98.9 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_power` | project, its corners tt | fin_ghz 2 | 29.27 uW | <= 80 | 50.73 (+63.4 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_protocol` | project | fin_ghz 1 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_protocol` | project | fin_ghz 2 | 0 edges | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_retune` | project | fin_ghz 2 | 5.45 cycles | <= 5 | -0.45 (-9.0 %) | **missed** (listed) | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_retune_to_flush` | project | fin_ghz 2 | 3.45 cycles | <= 4 | 0.55 (+13.7 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_retune_release` | project | fin_ghz 1 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_retune_release` | project | fin_ghz 2 | 2.45 cycles | <= 3 | 0.55 (+18.3 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 1 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_retune_release_min` | project | fin_ghz 2 | 2.15 cycles | >= 2 | 0.15 (+7.5 %) | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_held_flush` | project | fin_ghz 1 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing D |
| tctrl | `tctrl_held_flush` | project | fin_ghz 2 | 0 errors | <= 0 | 0 | met | signoff sim 9171676, tctrl, crossing D |
| smp | `smp_aperture` | project | - | -0.05249 ps | -3 to 3 | 2.948 (+98.3 %) | met | signoff sim 9171676, smp, crossing D |
| smp | `smp_early_valid` | project | - | 27.8 ps | <= 100 | 72.2 (+72.2 %) | met | signoff sim 9171676, smp, crossing D |
| smp | `s1_early_hold` | project | - | 15.59 ps | >= 0 | 15.59 | met | signoff sim 9171676, smp, crossing D |
| smp | `smp_errors` | project | - | 0 decisions | <= 0 | 0 | met | signoff sim 9171676, smp, crossing D |
| smp | `smp_power` | project, its corners tt | - | 2.974 uW | <= 10 | 7.026 (+70.3 %) | met | signoff sim 9171676, smp, crossing D |
| obuf | `obuf_delay` | project | fin_ghz 2 | 12.66 ps | <= 30 | 17.34 (+57.8 %) | met | signoff sim 9171676, obuf, crossing D |
| obuf | `obuf_power` | project, its corners tt | fin_ghz 2 | 35.93 uW | <= 60 | 24.07 (+40.1 %) | met | signoff sim 9171676, obuf, crossing D |
| obuf | `obuf_gate` | project | fin_ghz 2 | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, obuf, crossing D |
| obuf | `obuf_duty` | project | fin_ghz 2 | 50.92 % | 48 to 52 | 1.078 (+2.1 %) | met | signoff sim 9171676, obuf, crossing D |
| replica | `replica_tracking` | project | fin_ghz 2 | 0.04231 % of period | <= 2 | 1.958 (+97.9 %) | met | signoff sim 9171676, replica, crossing D |
| replica | `replica_power` | project, its corners tt | fin_ghz 2 | 21.03 uW | <= 60 | 38.97 (+64.9 %) | met | signoff sim 9171676, replica, crossing D |
| dcdl_cell | `r6_cell_lsb0` | project | - | 10.49 ps | <= 20 | 9.508 (+47.5 %) | met | signoff sim 9171676, dcdl_cell, crossing D |
| dcdl_cell | `r7_cell_b3_c24` | project | - | 1156 ps | >= 905 | 251.2 (+27.8 %) | met | signoff sim 9171676, dcdl_cell, crossing D |
| line | `range_cover` | locked | - | 18.84 % of period | >= 0 | 18.84 | met | signoff sim 9171676, line, crossing D |
| line | `band_overlap` | locked | - | 88.31 % | >= 10 | 78.31 (+783.1 %) | met | signoff sim 9171676, line, crossing D |
| line | `r7_line_b3_c24` | project | - | 1128 ps | >= 905 | 222.7 (+24.6 %) | met | signoff sim 9171676, line, crossing D |
| line | `line_lsb0` | project | - | 10.35 ps | <= 20 | 9.652 (+48.3 %) | met | signoff sim 9171676, line, crossing D |
| line | `line_rst_clears` | project | - | 1 pass | >= 1 | 0 (+0.0 %) | met | signoff sim 9171676, line, crossing D |
| line | `line_cover_final` | project | - | 0 frequencies | <= 0 | 0 | met | signoff sim 9171676, line, crossing D |
| line | `ldrv_settle_rst` | project | - | 15.45 ps | <= 40 | 24.55 (+61.4 %) | met | signoff sim 9171676, line, crossing D |
| line | `ldrv_settle_scode` | project | - | 15.05 ps | <= 40 | 24.95 (+62.4 %) | met | signoff sim 9171676, line, crossing D |

Cost of each run (device evaluations, the benches' device_evals_m summed over the run's points):

| crossing | bench | M evaluations | deck headers checked |
|---|---|---|---|
| A | rx | 0.06 | 1 |
| A | tctrl | 34.35 | 2 |
| A | smp | 3.78 | 1 |
| A | obuf | 4.06 | 1 |
| A | replica | 6.94 | 1 |
| A | dcdl_cell | 1.54 | 1 |
| A | line | 17.35 | 1 |
| B | rx | 0.06 | 1 |
| B | tctrl | 31.93 | 2 |
| B | smp | 3.48 | 1 |
| B | obuf | 3.93 | 1 |
| B | replica | 6.85 | 1 |
| B | dcdl_cell | 1.56 | 1 |
| B | line | 16.28 | 1 |
| C | rx | 0.06 | 1 |
| C | tctrl | 29.36 | 2 |
| C | smp | 3.68 | 1 |
| C | obuf | 4.05 | 1 |
| C | replica | 7.00 | 1 |
| C | dcdl_cell | 1.64 | 1 |
| C | line | 19.50 | 1 |
| D | rx | 0.06 | 1 |
| D | tctrl | 37.54 | 2 |
| D | smp | 3.62 | 1 |
| D | obuf | 3.96 | 1 |
| D | replica | 6.89 | 1 |
| D | dcdl_cell | 1.47 | 1 |
| D | line | 14.57 | 1 |
| all | all | 265.58 (the loop's 0.00) | |

4 of 156 figures miss: tctrl `tctrl_retune` at A (fin_ghz 2), 5.45 cycles against <= 5; tctrl `tctrl_retune` at B (fin_ghz 2), 5.45 cycles against <= 5; tctrl `tctrl_retune` at C (fin_ghz 2), 5.45 cycles against <= 5; tctrl `tctrl_retune` at D (fin_ghz 2), 5.45 cycles against <= 5. A miss marked (listed) is a row that signoff/pending holds (boodle:spec:ROW) for its miss at the specification's corners.
<!-- end crossings table -->

## 19. Input clock

The input contract (architecture, "Errors and restarts"): from the sequencer's release to lock the
input frequency holds still, or the change is announced by `retune` (CTRL.RETUNE or `retune_pin`,
which may be as short as two input cycles: every restart that TCTRL takes is reported to the
monitor, design review U1). `presetn` may be released before the input clock runs: the release
flush that follows the clock's first edges serves NO_CLOCK's return, so lock comes 25.5 cycles
after the clock's first edge at 1.0 and 2.0 GHz for gaps of 0.13 to 5 µs (cocotb, 76 cases, every
corner's table; rows `u4_bringup_lock` and `u4_bringup_restarts`, signoff sim b8aeeef, logic, tt).
The table below gives how long `lock` can stay high at a wrong period after an unannounced step,
from the model's runs on each corner's table (signoff sim b8aeeef, model, tt, ss and ff).

| unannounced step | longest `lock` high at a wrong period | what ends it |
|---|---|---|
| during band search or the SAR, with the decisions of a wrong constant input | 9 cycles in cocotb (`unannounced/r1_sar_2p0_to_1p0`, 2.0 to 1.0 GHz); 24 to 27 cycles in the model, whose tracking window sees the first decisions alternate | loss of lock: in MODE 0 four equal updates right after lock (U6), else eight |
| after the verify's decision, 1.0 to 1.2 GHz up to 1.8 to 2.0 GHz | no bound: the loop settles at two periods and the monitor's reference is taken at the new frequency (21 / 23 / 29 of 2,640 runs at tt / ss / ff past 9.3 cycles) | nothing but a restart (`retune`, CTRL.RESTART); pending `boodle:spec:u6_wrong_lock_hold` |
| while tracking, once the monitor holds its reference (one clean window after lock) | 4,962 / 4,965 / 3,561 cycles at tt / ss / ff (`r1_wrong_lock_hold`, model, 14 runs at a wrong period) | the frequency monitor's 3 % rule: a restart at the end of the window after the step |

A step of 3 % or less while tracking is followed by tracking alone. The IP therefore needs every
frequency change announced by `retune`; the unannounced cases above are what a missed
announcement costs, not a mode of use.

### Static phase error against the input edge

The loop bench takes the input edge as `--at src_edge_ps=E`, 20-80 % at the pad (RX's input).
The ideal source then ramps 0-100 % in the time that gives E through Rs and Cpad, and the bench
prints the pad's measured 20-80 % edge as `pad_edge_ps`. Without the parameter the source keeps
its 15 ps 0-100 % ramp, which is 9.27 ps (20-80 %) at the pad at ss and 9.17 ps at tt (signoff
sim 4447d6d, loop, ss 2.0 GHz and tt 1.0 GHz). Runs with the parameter take a 5 ps largest step,
because at 30 ps the 60 ps edges aborted (`failures/u9_input_edge.md`). `make edges` runs the six
points of the table below.

The table below gives the signed static error at 2.0 GHz, spine output less the ideal source, mean
over the tracking window, in % of T (`make edges`: signoff sim 4447d6d, `loop`, 15 and 60 ps;
signoff sim f214165, `loop`, 30 ps, on the same cells; table by `benches/edges_table.py`).

| corner | edge at the pad, 20-80 % (ps) | signed error (% of T) | dither pk-pk (% of T) | lock (cycles) |
|---|---|---|---|---|
| ss | 15.09 | −4.63 | 9.67 | 26.62 |
| ss | 30.03 | −4.38 | 9.74 | 26.62 |
| ss | 60.01 | −4.08 | 9.87 | 26.62 |
| tt | 15.05 | +0.08 | 5.56 | 26.44 |
| tt | 30.02 | +0.25 | 5.56 | 26.45 |
| tt | 60.01 | +0.45 | 5.54 | 26.45 |

From 15 to 60 ps the error moves by +0.54 % of T at ss and +0.37 % at tt. On the cells before
(RX input stage 4 P / 4 N) it moved by +0.73 % at ss and +0.58 % at tt from 15 to 30 ps (make
edges, signoff sim 6df61ee, loop, 2.0 GHz), and by +1.63 % at ss from 15 to 60 ps (the 60 ps point
with a 5 ps largest step, run on the same deck). RX's input stage is now 16 P / 20 N fins.

An RX input stage of 12 P / 20 N moved the error by only +0.19 % (tt, 15 to 60 ps; signoff sim
8420011), but it widened ck's high phase at slow edges (52 % at 60 ps, ss). At ss with a 60 ps
edge that loop then lost lock after locking: ck's falling edge times clk_sar, and the logic's late
code outputs at ss (pending `flow_setup`) reach the line while a launched edge is in flight.

The IP needs an input edge of 60 ps or faster (20-80 % at the pad): over 15 to 60 ps the static
error moves by at most 0.54 % of T at 2.0 GHz (ss). Slower edges were not run.

## 20. Manual band change

In MODE 3 a new MAN_BAND loads behind a shut gate, with MAN_CODE, in the order of design review U3
(`registers.md`). The transistor run of that order drives the IP's analog blocks with TCTRL's own
timing and the logic's outputs as sources and is judged at the spine (signoff sim of b8aeeef's
working tree, `glitch_band`, ff and ss; `u3_band_change.md`). It meets both rows at the two points
in the table.

| point | narrowest spine pulse (≥ 45 % of T) | lowest pulse height (≥ 90 % of vdd) | runts |
|---|---|---|---|
| ff, 1.0 GHz, band 3 to 0 at code 21 | 46.30 % | 103.71 % | 0 |
| ss, 2.0 GHz, band 0 to 1, MAN_CODE 9 | 45.57 % | 102.47 % | 0 |

A MAN_CODE whose line delay is near two periods narrows the clock whatever the order. Band 1 at
code 21 at ss 2.0 GHz gives 42.31 % (`failures/u3_band_code_frozen.md`), and the safe band and
code region is not mapped.

## 21. Cost of the sign-off run

The table gives each bench's device evaluations (BSIM-CMG Newton iterations times instances, summed
over its points) in the clean-clone CI of 3833841 (`.ci/run` on a clean clone, CI's stock ngspice,
8 cores), with s5 at its cut counts (signoff sim af9343c, s5, ss, 2.0 GHz, s5_offset +3 and -3:
145.09 and 149.25 M, every figure as in that CI), and each bench's time on one core of a 2-core
machine at 5.62 us an evaluation with its Python and cocotb time.

| bench | points | M evaluations | one core (min) |
|---|---|---|---|
| loop | 6 | 1,048.9 | 98.3 |
| s5 | 2 | 294.3 | 27.6 |
| line_mm | 3 | 202.1 | 19.0 |
| glitch_band | 2 | 110.5 | 10.4 |
| tctrl | 6 | 100.8 | 9.5 |
| s2 | 1 | 97.4 | 9.1 |
| model | 3 | 65.7 | 8.7 |
| logic | 3 | 59.5 | 13.6 |
| bringup | 3 | 59.5 | 6.4 |
| glitch | 2 | 55.8 | 5.2 |
| line | 3 | 50.2 | 4.7 |
| static_mm (in place of tctrl_mm's 43.8 M; signoff sim 9073196) | 1 | 105.5 | 9.9 |
| oe_runt | 1 | 42.0 | 3.9 |
| jitter | 1 | 27.6 | 2.7 |
| tctrl_cases | 1 | 25.3 | 2.4 |
| startup | 3 | 22.6 | 2.1 |
| replica | 3 | 20.9 | 2.0 |
| ripple | 1 | 20.7 | 1.9 |
| obuf | 3 | 12.0 | 1.1 |
| smp | 3 | 10.8 | 1.0 |
| dcdl_cell | 3 | 4.6 | 0.4 |
| rx | 3 | 0.2 | 0.0 |
| flow (OpenROAD, KLayout, STA) | 1 | 0 | 16.0 on both cores |
| loop_behav, logic_tb | 2 | 0 | 1.2 |
| **spec check** | 60 | **2,375.1** | |
| faults check (19 planted faults) | 21 | 40.9 | |

The whole run on two cores and on CI's eight, with CI's stock ngspice:

| figure | value | run |
|---|---|---|
| seconds an evaluation, two stock runs at once | 5.35 us (loop, tt, 1.0 GHz), 5.62 us (s5, ss, -3) | `FARM_NGSPICE=0 make sim` beside `FARM_NGSPICE=0 signoff sim s5` (3833841, 8-core machine with other work on it) |
| `signoff run` on 2 cores, estimated | 139.2 min (spec 134.6, faults 4.6) against the 100-minute target, about 142 min with static_mm's net 61.7 M: **pending** (T1) | benches/cost_estimate.py on CI 3833841's output, s5's cut counts, 5.62 us |
| the same at 5.35 us | 133.9 min | the same |
| `.ci/run` on 8 cores, measured | 38.2 min (spec 2,075 s, faults 214 s), SIGNOFF OPEN, exit 0 | clean-clone CI of 3833841, FARM_NGSPICE=0 |
| `.ci/run` on 8 cores, measured, this release | 36.4 min (spec 1,945 s, faults 229 s), SIGNOFF OPEN, exit 0 | clean-clone CI of b3c2c56, FARM_NGSPICE=0, empty HOME |
| `signoff run` on 2 cores, estimated, this release | 143.2 min at 5.62 us (137.4 at 5.35 us) against 100: **pending** (T1); s5's points 149.07 / 152.64 M on U9's RX, the second over 150 M | benches/cost_estimate.py on the output of the clean-clone CI of b3c2c56 |
| one loop run (the longest point), 8 cores | 1,421 s, 241.7 M (ff, 1.0 GHz) | the same |

The estimate schedules the points in signoff's start order (the order of the first row that needs
each, the locked file's rows first) onto two cores, gives the flow both cores for its 16 minutes,
and adds each bench's Python and cocotb time from its log (doc/cost.md, "The 2-core estimate").

## 22. Open items

Every row that misses and every part not built stands in `signoff/pending` with its best figure
and its attempts. At this release they are:

- the rows jitter (with its stretch and chain-cell rows), flow_setup and flow_drc;
- model_agreement, r12_step_sweep, s5_start_high and s5_start_low (the flow's late code outputs);
- logic and logic_ff (one listed case), U6's wrong-lock bound (u6_wrong_lock_hold) and the
  model's two unannounced cases (model_logic_cases);
- tctrl_retune, r13_loop_cost and the whole run's cost (T1);
- the transistor runs of R1 and R8, built but without a result;
- the stretch rows dither_stretch and jitter_stretch;
- the doubled-wire-load table, not yet made again on this release's OBUF (`wire2x_table`);
- the design review's findings U7 to U9 (static error over the range, under mismatch and against
  the input edge).
