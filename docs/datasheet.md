# BOODLE datasheet

A deskew delay-locked loop for an SoC clock root: 1.0 to 2.0 GHz input, ASAP7 low-threshold
FinFETs, 0.7 V ±5 %, -40 to 125 °C, pre-layout. Every analog block is transistors; the controller is
SystemVerilog, co-simulated in the transistor deck and run by cocotb against an edge-by-edge model
of the loop.

## Chapters

| chapter | blocks | benches |
|---|---|---|
| The delay line (`line.md`) | `dcdl_cell`, `dcdl`, `ldrv` | `dcdl_cell`, `line`, `line_mm`, `glitch` |
| The timing controller and the sampler (`tctrl_smp.md`) | `tctrl`, `smp` | `tctrl`, `smp`, `startup` |
| The receiver, the output buffer, the replica and the spine stand-in (`rx_obuf.md`) | `rx`, `obuf`, `replica`, `spine` | `rx`, `obuf`, `oe_runt`, `replica`, `s2` |
| The logic, the behavioural blocks, the IP's netlist and the loop benches (`logic_loop.md`) | `boodle_ctrl`, `boodle_core` | `logic_tb`, `loop_behav`, `loop` |
| The register map and the logic's pins (`registers.md`) | `boodle_ctrl` (APB, monitors) | `logic_tb`, `logic` |
| The edge-by-edge model (`model.md`) | `model/` | `model` |
| The logic against the model, cocotb (`cocotb.md`) | `tb/`, `tests/cases/` | `logic` |
| The cost of the benches, design review R13 (`cost.md`) | every bench's count of device evaluations by corner, CI time, `minutes` | all |
| Design conventions (`conventions.md`) | loads, spreads, the step's timing, the logic's sequence | |
| The design review table (`review.md`) | R1 to R14, second-review cases S1 to S5, T1 to T5 | |

## Pins (spice/boodle_core.spice, the analog part of the IP)

`pad` (input clock through the package: 50 Ω and 30 fF in the benches), `clk_out` (to the spine,
20 fF), `rstn` (the sequencer's release), the logic's side (`clk_sar restart early` out to the
logic; `scode[31:0] band[1:0] track oe oe_clr retune` in from it), `fb` and `dl_out` (probes), and
`vdd_ip vss_ip`. The logic, `boodle_ctrl`, adds the APB port of the registers (`pclk presetn psel
penable pwrite paddr[3:0] pwdata[15:0] prdata[15:0] pslverr`), the DVFS controller's `retune_pin`
and the status `lock`, `range_err` (the register map: `registers.md`). Each
block's ports are in the architecture's order and listed in its chapter.

## Operation in brief

After `presetn` and the sequencer's release, each step takes three input cycles (C1 launch and
decide, C2 clear the line, C3 settle the code while the sampler resets). Two band steps at code 24,
five SAR steps and a verify step at the SAR result less one give lock at the eighth `clk_sar` edge:
26.2 cycles at 1.0 GHz and 26.4 at 2.0 GHz (tt, sign-off run c137e6d). The loop then tracks ±1
code a step; `lock` falls after 8 equal decisions in a row or at a code end, and the logic restarts
through the `retune` sequence, which shuts the output gate on the falling edges of the line output
before the code moves.

## Figures

The table of results, each figure with the run that made it, is in the README; each chapter holds
its block's figures by corner. Plots: `plots/tuning.png` (delay against code, four bands, three
corners; `line` runs), `plots/lock_tt_1g.png` (the lock transient at tt, 1.0 GHz, every block
transistors), `plots/tctrl_timing.png` (TCTRL's outputs over a step), `plots/agreement_ss_2g.png`
and `plots/agreement_s5_ss_2g.png` (the model's and the transistors' decision margins after the
phase step and after the S5 releases, ss, 2.0 GHz: `logic_loop.md`, "The model against the
transistors"), `plots/s2_retune_ss_1g.png` (the spine's pulses through an announced retune, ss,
1.0 GHz, every block transistors; `s2`).

Run-time frequency changes: the SoC's DVFS controller raises `retune_pin` (or software sets
CTRL.RETUNE), changes the frequency and drops it; the loop stays flushed with the output gate shut
while it is high and relocks from its fall (worst 26.85 cycles over every pair of the 0.1 GHz grid
in the model, tt; 26.48 in cocotb: `model.md`, `cocotb.md`). A frequency monitor restarts the loop
on an unannounced change of more than 3 % and reports inputs outside 1.0 to 2.0 GHz; an activity
monitor reports a stopped clock and shuts the output (`registers.md`).

## Doubled wire loads (`wire_loads.md`, `make wire2x`)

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

The whole 2x run has not been made; `wire_loads.md` now holds the rows of the benches and corners
run at 2x with `signoff sim ... -D wire=2` (named there), beside CI run 2f992f8 at 1x. Rows missed
at 2x so far, each with a failure note (cause, and what a fix costs):

| row | 1x worst | 2x worst | bar | note |
|---|---|---|---|---|
| line_lsb0 (project) | 17.96 ps, ss | 21.09 ps, ss | <= 20 | failures/wire2x_line_lsb0.md |
| r6_cell_lsb0 (project) | 18.02 ps, ss | 21.12 ps, ss | <= 20 | failures/wire2x_line_lsb0.md |
| replica_tracking (project) | 0.156 %, ss | 2.377 %, ss | <= 2 | failures/wire2x_replica_tracking.md |

The locked rows hold at 2x where they were run: static_phase_error at ss 4.04 % of T at 2.0 GHz
and 1.42 % at 1.0 GHz (2.149 and 0.125 % at 1x; most of the rise is the replica's), power at tt,
2.0 GHz 201.2 uW (191.0), lock_cycles 26.21 to 26.43 and lock_periods 0.988 to 1.001 (ss at both
frequencies, tt at 2.0 GHz), relock_cycles 26.89 or less (model, every corner), line_step 1.21 LSB and
line_monotonic 0.77 LSB at worst (line_mm, every corner), range_cover 17.4 % of T and band_overlap 88.8 % or more
(line, every corner). Not run at 2x here (the whole run covers them): oe_runt (R2's rows; the bench
runs two ngspice at once, over this work's share of the machine), the loop at ff and at tt,
1.0 GHz, and logic (cocotb on the 2x tables).

For the variant to run at all, transient ends set at 1x now follow the wire load (the line and
dcdl_cell benches' caps, the code-0 run of the model's tables that the model and logic benches
share: failures/wire2x_bench_windows.md), and one check was mended: obuf_gate, which read 0 at 2x until the obuf bench's
"stays low" check stopped reading the cleared pulse's falling tail as a rise
(failures/wire2x_obuf_gate.md). At 1x the decks are as before (the line and dcdl_cell decks
written against CI run 2f992f8's header equal that run's; the obuf bench at ss reads CI's figures).

![tuning curves at 1x and 2x wire loads](plots/tuning_wire2x.png)

`plots/tuning_wire2x.png`: 1x from CI run 2f992f8, 2x from signoff sim 6ecbbfb, line, tt, ss and
ff, `-D wire=2`. At 2x the bands' reach grows (band 3 at code 24: 1166 ps at ff against 1106), the
2 GHz lock at ss stays in band 0 (code 16 against 20) and 1 GHz at ff in band 3 (code 18 against
19); range_cover holds at 17.4 % of T (ss) or more.

## Not in this datasheet yet

The phase-noise and jitter figures by source, the logic's flow, the bring-up code, the layout: none
is built (`signoff/pending`).
