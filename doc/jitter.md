# BOODLE datasheet: added random jitter (bench `jitter`)

The added random jitter is the rms timing noise that the IP's own devices put on the rising edge at
OBUF's output, from the pad to `out`, at the code that the loop locks to at 1.0 GHz on the slow
corner (specification, `jitter.rj_ps`; locked rows `jitter`, 1.0 ps, and `jitter_stretch`, 0.5 ps).
ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure
in this chapter is an estimate from simulated edge slopes and device noise (`.noise` at each
stage's bias point). None of them is the jitter of a noiseless run.

## 1. Method

The bench (`benches/jitter.py`) is a Python bench, not a plain deck: its stimulus needs the lock
code found at the corner, and its noise decks are built from the transient's bias points.

1. **Lock code.** `model/tables.lock_search`, as the ripple bench does: the input path, SMP's
   aperture and the line's code-31 runs of the bands that the band search reads are measured at
   the bench's own corner, and the model's band search and SAR give band, R and F = R - 1. The
   line is held at F, the code the loop holds after acquisition.
2. **Path transient.** The pad source (15 ps edges) through Rs ({50*r_spread} ohm) and Cpad
   ({30e-15*c_spread} F), RX, TCTRL running with `track` high (clk_edge = ck every cycle), the
   32-cell line at band and F (code levels as LDRV makes them with `rst_dcdl` low), and on
   `dl_out` the loop's own loads: OBUF open into 20 fF with the spine stand-in behind it, and the
   replica with SMP's fb stand-in. Largest step 1 ps. The pad's seventh rising edge is measured;
   the line has carried the clock for two cycles by then.
3. **Stages.** Each switching stage on the path is found from the flattened netlist: the node it
   drives and every node joined to it through a channel (the channel-connected group, stack nodes
   and the band switches' nodes included), and every device with a terminal on those nodes (its
   loads included). The path has 51 stages at the ss lock: the pad (Rs), RX's two inverters
   (the second one observed at TCTRL's pass gate output `ckt`), TCTRL's `ceg` NAND and clk_edge
   driver, the entry cell's and each pass cell's AOI22 node `x` and NOR2 output, OBUF's gate
   node `g` and its output `out`.
4. **Bias points.** At the instant each stage's node crosses vdd/2 (the first crossing after the
   stage before it, less 20 ps), every node of the stage takes its transient value: the nodes
   outside the stage on ideal DC sources, the stage's own nodes on the DC currents that hold them
   there (a first `op` run finds those currents with sources on the nodes; the noise run checks
   that each node sits within 2 mV of its transient value). The edge's slope is the waveform's
   central difference over ±0.25 ps at the crossing.
5. **Noise.** `.noise` at each stage's node, 20 points a decade from 10 kHz to 1000 THz, with
   ngspice's default sparse solver (KLU breaks `.noise`). Each device's spectrum is kept with its
   flicker part (`1overf`) apart; everything else (channel thermal, gate and terminal resistances,
   gate currents) counts as thermal. The integral of each spectrum, from 1 MHz (10 kHz for the
   second figure) up to the grid's end, over the square of the slope, is that device's timing
   variance at that stage. The bench fails when any stage's last decade holds 1 % or more of its
   integral (the spectrum has not fallen off before the grid's end).
6. **Sum.** Independent sources add in power: rj_ps is the root of the sum over every stage and
   device. By block, by line cell and by noise type are the same sums taken over the devices of
   that block, cell or type.

The integration goes well past each node's bandwidth (design review T5). At the band-1 lock the
NOR2 outputs carry a second shelf up to about 1 THz: the band switch's channel noise, filtered
only by the switch's resistance and the output node's own small capacitance. Cut short, the same
spectra give 1.548 ps to 100 GHz and 0.511 ps to f/2 (signoff sim 4bb825d, comment lines), against
1.712 ps over the whole band: integrating to f/2 would read 3.3 times low. Note that a stage held
at one instant's bias counts its node's noise at every frequency in full, also where the noise is
faster than the edge itself, so the figure errs high rather than low.

**Noise parameters.** The kit's ASAP7 model cards carry no noise parameters, so BSIM-CMG's defaults
(NOIA, NOIB, NOIC, EF = 1) set the flicker noise, and the flicker figures below rest on those
defaults. The thermal part comes from the model's channel and resistance noise and needs no card
parameter.

## 2. Results

All figures in this section: `signoff sim signoff/boodle.toml jitter --corner ss --at fin_ghz=1.0`
at commit 4bb825d ("signoff sim 4bb825d"), the cells as on this branch; the same command at
83df6a1 printed every figure the same (rj_ps 1.71188, chain_cell_rj_fs 365.989). The lock search gave band 1,
R 22, F 21: the rising edge enters at cell 21 and passes 22 cells; the path takes 907.3 ps from the
pad's crossing to OBUF's output crossing.

The totals, from 1 MHz unless stated:

| figure | printed as | result | limit |
|---|---|---|---|
| added random jitter | rj_ps | **1.712 ps rms** | 1.0 (`jitter`): **missed**; 0.5 (`jitter_stretch`): missed |
| thermal part | thermal_rj_ps | 1.710 ps | |
| flicker part | flicker_rj_ps | 0.079 ps | |
| from 10 kHz | rj_10k_ps | 1.713 ps (flicker 0.100 ps) | datasheet figure |

By block (each device's share summed in power over every stage it loads or drives):

| block | printed as | rj (ps rms) | the architecture's plan |
|---|---|---|---|
| source resistor (Rs, 57.5 ohm at ss) | source_rj_ps | 0.009 | (in rx's 0.3) |
| RX | rx_rj_ps | 0.080 | 0.3 |
| TCTRL (clk_edge path) | tctrl_rj_ps | 0.077 | 0.2 |
| line, 22 cells | line_rj_ps | **1.698** | 0.75 |
| OBUF | obuf_rj_ps | 0.191 | 0.2 |
| loads' gate noise (spine, replica, stand-ins) | load_rj_ps | 0.001 | |

By cell of the line: the entry cell 21 gives 281.6 fs (line_entry_rj_fs), each pass cell 361.2 to
368.8 fs (line_cell20_rj_fs to line_cell0_rj_fs; the worst, line_worst_pass_cell, is cell 0 at
368.8 fs, which drives dl_out's load). In a pass cell the AOI22 node `x` falls at 0.037 V/ps with
288 fs (thermal; the din-gated NMOS and the scode_bar NMOS of the pull-down stack give 53 % and
36 % of its variance) and the NOR2 output rises at 0.0114 V/ps with 224 fs (the weight-1 band switch,
on in band 1, 52 %; the NOR's PMOS stack 48 %). Flicker adds 14 fs and 9 fs to them.

![jitter spectral density by source](plots/jitter_sources.png)

`plots/jitter_sources.png` (plots/jitter.py from the run's `jitter_density.csv`): each
block's node noise over its stages' slopes, summed in power, before the edges' sampling folds it
into the band of the output's phase spectrum. The line's white plateau runs to about 10 GHz, and its
second shelf to 1 THz is the band switches' noise.

At doubled wire loads (`signoff sim signoff/boodle.toml jitter --corner ss --at fin_ghz=1.0 -D
wire=2` at 40d3a67, not a CI point) the lock is band 1, F 18 (19 slower cells) and rj_ps is
1.586 ps (the line 1.570, OBUF 0.196; chain cell 363.6 fs), 27.59 M evaluations.

## 3. The chain probe and the allocations (design review R11)

The probe is a chain of 12 line cells in the same bench: the first entered from the bench's clock
driver, 10 passing at the lock band, the last one as their load. The same stage method gives per
pass cell (signoff sim 4bb825d):

| figure | printed as | result |
|---|---|---|
| jitter a cell | chain_cell_rj_fs | 366.0 fs (thermal 365.6, flicker 16.9) |
| worst cell of the ten | chain_worst_cell_rj_fs | 368.8 fs |
| delay a cell (band 1, ss) | chain_cell_delay_ps | 38.28 ps |
| jitter per root of delay | chain_rj_per_sqrt_ps_fs | 59.2 fs/√ps |
| the line at the lock, 22 cells | chain_line_estimate_ps | 1.717 ps (the path's line: 1.698) |

The measured blocks other than the line add up to 0.222 ps in power, so the line's allocation
under the 1.0 ps row is √(1.0² − 0.222²) = 0.975 ps, or 208 fs a cell over the 22 cells of the
ss 1.0 GHz lock (95 fs a cell under the 0.5 ps stretch). The chain gives 366 fs: the line needs
3.1 times less variance a cell. These allocations replace the architecture's plan (line 0.75 ps with
the line sized for noise, rx 0.3, tctrl 0.2, obuf 0.2 ps). The project row
`jitter_chain_cell` (signoff/boodle.toml) holds the chain's figure to 208 fs.

## 4. Sizing for noise

The row misses on the current cells. Four sizing trials of the line cell are recorded with their
jitter and line-bench figures in `failures/jitter_line_noise.md`; none was taken, and the cells are
as section 2 measured them:

| trial | rj_ps | why not taken |
|---|---|---|
| every fin x 2 | 1.252 | misses the row; every line row holds at tt, ss, ff (line 222 µW), but the model bench's ff line run aborts |
| every fin x 4 | 1.152 | misses the row: the 1 GHz lock moves to band 2 |
| drive x 4, band load x 4.8 | **0.970** | meets the row; the line takes 496 µW at tt, 2 GHz, against `dcdl_power`'s 250 µW |
| static stack devices x 3 | (chain only: 47.3 fs/√ps against 59.2) | the cells run 31 % faster and the bands move |

At a fixed line delay the timing variance falls only as the line's current rises. The row needs
the line's variance 3 times lower, which trial 3 buys with 4.2 times the line's power; the
stretch needs it about 14 times lower.

## 5. Cost

One point (ss, 1.0 GHz): 27.62 M device evaluations in 19 ngspice runs (signoff sim 4bb825d): the
lock search 8.0 M (input path 2.5, aperture 1.3, line bands 0 and 1 4.2), the path transient
18.3 M (21586 iterations of 850 devices), the frozen stages' `op` and `.noise` 0.14 M, the chain
probe 1.14 M.
doc/cost.md has the row.
