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

## Not in this datasheet yet

The phase-noise and jitter figures by source, the supply-ripple figure, the table of how each margin moves when every wire load doubles,
the logic's flow, the bring-up code, the layout: none is built (`signoff/pending`).
