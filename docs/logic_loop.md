# BOODLE datasheet: the logic, the behavioural blocks, the IP's netlist and the loop benches

## The logic: boodle_ctrl (rtl/boodle_ctrl.sv)

Synthesisable SystemVerilog, `timescale 1ns/1ps` (for ngspice's d_cosim through Icarus). Ports in the
architecture's order: `clk_sar restart early pclk presetn psel penable pwrite paddr[3:0]
pwdata[15:0]` in, `prdata[15:0] scode[31:0] band[1:0] track oe oe_clr retune lock range_err` out.

Two clock domains, both reset asynchronously by `presetn`:

- **clk_sar** (one rising edge a step, three input cycles): the sequencer. At each rising edge it
  takes `early` and `restart`.
- **pclk**: the APB registers.

### Sequence (at each rising clk_sar)

| step | line state | at clk_sar |
|---|---|---|
| reset | band 1, code 24 | |
| 1 | band 1, code 24 | early: band 2, else band 0 |
| 2 | band 2 or 0, code 24 | early: band + 1; SAR trial code 16 |
| 3 to 7 | SAR trial codes, bit 4 to bit 0 | keep the trial bit when early, set the next |
| after 7 | | R = SAR result, F = R - 1. F above 29: `range_err`, kind 1 (too slow); F below 2 (R = 0 or 1 included): `range_err`, kind 2 (too fast); the logic halts |
| 8 (verify) | one edge at F | early: `lock`, `track`, `oe` rise, code F + 1 = R. Late: back to step 1; a second failed verify: `range_err`, kind 3 |
| tracking | ±1 a step | early: code + 1, late: code - 1 (the thermometer register shifts one bit) |
| loss of lock | | 8 equal decisions in a row, or early at code 31, or late at code 0: `lock` falls, the code freezes, `retune` rises until `restart` is seen |
| restart | (TCTRL's flush cycle) | band 1, code 24, step 1; `lock`, `track`, `oe`, `range_err` low |

Lock comes at the eighth `clk_sar` after release (or after the restart edge): 2.5 cycles of
sequencer (rstn released at a falling ck edge, the benches' choice) + 7 × 3 + 2.5 cycles + the
logic's 150 ps: 26.2 cycles at 1.0 GHz, 26.4 at 2.0 GHz (loop_behav, below).

Decisions taken where the project conventions ("The logic's sequence") are silent:

- **The verify step's early decision is the first tracking move** (code F → F + 1 = R). R is the
  largest early code and R + 1 is late, so the dither R / R + 1 starts at once and the decisions
  alternate from the first tracking step (left at F, the first two tracking decisions would both be
  early by design). The verify decision itself is not counted as a tracking decision.
- **Range errors are checked in every band**, not only in band 3 (too slow) and band 0 (too fast);
  with a monotonic line a band search reaches F > 29 only in band 3 and F < 2 only in band 0.
- **After a range error the logic halts** (track, oe, lock low, the code kept) until a restart
  (a CTRL.RETUNE write) or reset. `lock` and `range_err` never hold together; one of them is set
  by the eighth (the seventh for a range error) `clk_sar`, 26.4 cycles at most.
- **After a failed verify, acquisition restarts directly** at step 1 (the line is in acquisition
  mode already, no flush is needed); the count of failed verifies clears at a restart or reset.
- **`oe = oe_q & ~restart`** (combinational on the `restart` input, as the conventions say) and
  **`oe_clr = ~presetn`** (reset only; `no_clock` does not exist yet).
- `scode` and `band` come straight from flops; `scode` is a 32-bit thermometer register
  (`scode[i] = 1` for i ≥ code): one bit changes a tracking step. A binary copy of the code drives
  the sequencing and a Gray copy the status register.

### Registers (APB, pclk; 16 data bits; paddr a byte address of 32-bit slots)

| address | name | bits |
|---|---|---|
| 0x0 | CTRL (RW) | 0 RETUNE: write 1 to restart acquisition; reads 1 while the request is out |
| 0x4 | STATUS (RO) | 0 lock, 1 range_err, 3:2 error kind (0 none, 1 too slow, 2 too fast, 3 verify failed twice), 5:4 band, 10:6 code, 11 track |

RETUNE is a pulse of 8 pclk cycles on `retune` (long enough for TCTRL's two-flop synchroniser at any
input rate of 1 GHz or more while pclk ≤ 4 GHz), ORed with the logic's own loss-of-lock request.
Status bits cross into pclk by two flops each; the code crosses in Gray code, which changes one bit
a tracking step, so a read while tracking returns a valid code (within one step).

### Minimal or missing

- No pclk-domain frequency monitor (design review R1: a 3 % change of the `clk_sar` count restarts
  acquisition; the monitor's out-of-window error kind) and no activity monitor (R5: `no_clock`
  after 16 pclk cycles without an edge, which also drives `oe_clr` and arms acquisition). Without
  them an unannounced frequency step can stay locked at two periods, and a stopped clock freezes
  the status.
- The error kinds are the three above; "monitor count outside 1.0 to 2.0 GHz" and `no_clock` are
  missing.
- No DVFS `retune` pin: the logic's port list has none; a pin would be ORed into `retune`.
- No register for the replica's trim (tied to 00 in the core), no interrupt, no lock counter.

### Checks

- Testbench tb/boodle_ctrl_tb.sv (Icarus, self-checking: a step-level line model with the plan's
  tt per-cell delays, TCTRL's restart emulated):
  `iverilog -g2012 -o build/rtl/boodle_ctrl_tb.vvp -s boodle_ctrl_tb rtl/boodle_ctrl.sv tb/boodle_ctrl_tb.sv && vvp -n build/rtl/boodle_ctrl_tb.vvp`
  Lock at the eighth `clk_sar` with the expected band and code R for every 0.05 GHz from 1.0 to
  2.0 GHz, the dither R / R + 1 alternating over 12 steps, one `scode` bit a tracking step and
  `scode` always a thermometer code, STATUS read back; range errors too slow (0.5 GHz) and too fast
  (7 GHz) with their kinds; one failed verify reacquires, two set kind 3; loss of lock by 8 equal
  decisions and by the code pushed past 31 and past 0, each followed by restart and relock at the
  eighth `clk_sar`; `oe` falls with `restart`; a CTRL.RETUNE write gives the `retune` pulse and a
  relock. Result: 5182 checks passed, 0 failed. Four planted faults (F = R instead of R - 1, 7
  instead of 8 equal decisions, no code move at lock, `oe` ignoring `restart`) each fail it.
- `yosys -p "read_slang rtl/boodle_ctrl.sv; synth -top boodle_ctrl"`: no error, no warning; 524
  cells, of which 86 flops.

## Behavioural blocks (spice/behav/)

One subcircuit each, with the transistor block's name and ports, built from XSPICE digital
primitives with every delay set (gates and flops 1 ps) between `adc_bridge` inputs (threshold
vdd/2) and `dac_bridge` outputs (0 to vdd, 5 ps edges). Delays are the architecture's plan at tt,
scaled by `behav_scale` (1 at tt, 4.7/3.7 at ss, 2.7/3.7 at ff, the inverter-chain probe), 50 % to
50 %:

| block | model | delay at tt |
|---|---|---|
| rx | buffer | 20 ps |
| tctrl | the conventions' step table: rstn and retune synchronisers, ÷3 ring, falling-edge gates | 15 ps from ck, `clk_edge` rise and `sample_range` fall matched exactly |
| smp | latch clock gate on fb, flop with a 20 ps reset-path delay, output latch closed by rst_dff | early 30 ps after fb |
| ldrv | the rcode and scode_bar equations | 20 ps |
| dcdl | 32 cells by the cell equations (entry at k, k + 1 cells, reset by rcode), band delay d_b = 15.1 + 12.33 b ps | d_b a cell, entry and pass alike |
| obuf | two falling-edge flops retime oe (cleared by oe_clr), AND gate, driver | 25 ps |
| replica | buffer, trim 3 ps a step | 125 ps at trim 00 |
| spine | buffer, 5 fF | 65 ps (so that replica = rx + tctrl + obuf + spine) |

They draw no supply current: power from a behavioural run is 0 by construction. The SMP is ideal
(no aperture offset, no metastability). ngspice runs one Icarus instance a run, which the logic
takes; hence no d_cosim in these blocks.

## The IP's top: spice/boodle_core.spice

`.subckt boodle_core pad clk_out rstn clk_sar restart early scode31 .. scode0 band1 band0 track oe
oe_clr retune fb dl_out vdd_ip vss_ip`: RX, TCTRL, SMP, LDRV, the 32-cell line, OBUF and the replica
(trim 00), wired as the block diagram. Plain names (`scode31`, not `scode[31]`): XSPICE lines read
brackets as vectors (docs/failures/core_bracket_names.md). The supply is `vdd_ip vss_ip`, not
`vdd vss`: ngspice-45 reads a node past the 100th of an X line (the line's has 102) that equals a
parameter name as the parameter (docs/failures/core_supply_param_name.md). Every block carries the wire load of the
nets it drives; the deck loads the nets that enter the core (pad, rstn, the logic's outputs).

## The loop benches (benches/loopdeck.py, loop_behav.py, loop.py)

The deck: the IP on its own supply (`Vip`, whose power is `power_uw`), the bench's parts (spine
stand-in) on another; the source through `50*r_spread` Ω with `30e-15*c_spread` F at the pad
(15 ps edges); the spine stand-in at clk_out with `20e-15*c_spread` F; the logic by d_cosim
(`build/rtl/boodle_ctrl.vvp`, rebuilt by `make rtl` when stale): inputs through `adc_bridge`s
(1 ps), outputs after a d_cosim delay such that their 50 % crossings come 150 ps after clk_sar's
(the architecture's budget), with 15 ps edges at vdd; every logic output and bench-driven net its
wire load; APB tied off (pclk still) except in the retune runs (pclk 97.3 MHz). `presetn` gets a
20 ps power-on pulse (docs/failures/cosim_reset_edge.md).

Stimulus: rstn released at the source's falling edge 1.5 cycles in; acquisition (steps 1-8);
11 tracking steps (9-19; step 9 opens OBUF's gate, 10-19 are the window); the source edges move
10 % of T later from C2 of step 20 on (docs/failures/phase_step_invisible.md); 8 more steps
(20-27); 85 input cycles. Measurements as the specification defines them (see the module's
docstring); each decision is printed as `# decision N: early=E margin=M ps` (decision edge less the
fb edge SMP judged).

### loop_behav results (every block behavioural, tt plan delays)

Run: `signoff sim signoff/boodle.toml loop_behav --corner tt` (28 s for four runs, two at a time).

| figure | 1.0 GHz | 2.0 GHz |
|---|---|---|
| lock_cycles | 26.19 | 26.38 |
| lock at | band 2, code 20 (F = 19 verified, margin +76 ps) | band 0, code 23 (F = 22, +23.7 ps) |
| lock_periods | 0.985 | 0.999 |
| phase_error_pct | 1.19 % (-11.9 ps: dither 20 / 21 at +35.4 / -2.8 ps) | 0.72 % |
| track_failures | 0 of 10 | 0 of 10 |
| after the phase step | early +97 ps, one code over, dither back in 2 steps | early +42.5 ps, the same |
| relock_cycles (CTRL.RETUNE while tracking) | 28.53 | 28.42 |
| sim_iterations, wall | 100 k, 12 s | 58 k, 9 s |

### loop results (every block transistors, the logic co-simulated)

Settings of benches/loop.py now: transient maximum step 3 ps, `method=trap` with `xmu=0.45`,
`rshunt=1e9`, `chgtol=1e-16`, one run at every corner (docs/failures/loop_op_ff.md,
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
| ff, 1.0 GHz | scratch, 18:49 | 3 ps | no operating point (docs/failures/loop_op_ff.md) | | | | | | | |
| tt, 1.0 GHz | scratch, 17:39 | 2.5 ps | 26.19 | band 2, code 20 | 0.986 | 1.45 | 150.8 | 0 | 124.3 k | 1265 s |
| tt, 1.0 GHz | signoff, 17:08 | 3 ps | aborted at 81.4 ns ("timestep too small") | | | | | | 209 k | |
| ff, 1.0 GHz | scratch, 17:45 | 3 ps | no operating point (docs/failures/loop_op_ff.md) | | | | | | | |
| ff, 1.0 GHz | scratch, 18:00-18:40 | 3 ps / 2.5 ps, rshunt | aborted at 4.85 / 17.2 ns (docs/failures/loop_ff_newton.md) | | | | | | | |

Limits: lock_cycles ≤ 30 and lock_periods 0.5 to 1.5 (every corner, 1.0 and 2.0 GHz), phase error
≤ 6 % (ss), power ≤ 1000 µW (tt, 2.0 GHz): met in every run that finished, at every corner and both frequencies. Not run: tt/ss/ff with `wire_ff = 0.3`, and the loop's model comparison (model_error_pct: the
model does not exist in this checkout).

Run time (design review R13): the row `r13_loop_cost` holds a run at 125 M device evaluations
(Newton iterations × 1082 devices; every bench now counts its own, docs/cost.md). In sign-off run
c137e6d (chgtol=1e-16, trtol 1, 3 ps) the loop took 241.2 / 161.9 M at tt, 177.5 / 124.9 M at ss
and 285.8 / 230.1 M at ff (1.0 / 2.0 GHz). The settings below cut about a fifth; see there.

### The loop's simulation settings (design review R13)

benches/loop.py now runs the transient with ngspice's truncation-error test acting (chgtol=1e-16)
at trtol 2 (`set xtrtol=2`: XSPICE forces trtol to 1 in a deck with A devices), a largest step of
30 ps in place of 3 ps, and start-up breakpoints every 5 ps over the first 300 ps (a source on its
own node). The window is unchanged: 85 input cycles, the least that lock, ten tracking steps for
the phase error, the 10 % phase step and eight steps after it need. Attempts and why each setting
is where it is: docs/failures/loop_cost_trtol.md; cost of every bench: docs/cost.md.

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

docs/plots/lock_tt_1g.png: the lock transient of the signoff run of 18:49 (tt, 1.0 GHz, every block
transistors): code and band against input cycles, lock, track, oe, range_err, and each decision's
margin (early green, late orange, x: no fb edge inside SMP's window).

The transistor TCTRL gives one `clk_sar` edge with `restart` high before step 1 (printed as
"decision 1: none"): the logic restarts there into the state it already holds, so lock still comes
at the eighth edge after it, 26.2 cycles after release.
