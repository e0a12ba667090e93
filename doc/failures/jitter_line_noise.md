# The line's noise misses the 1.0 ps jitter row; the sizing that meets it misses the line's power

**What failed.** The added random jitter at ss, 1.0 GHz is 1.712 ps rms against the locked row's
1.0 ps (and the 0.5 ps stretch): `signoff sim signoff/boodle.toml jitter --corner ss --at
fin_ghz=1.0` at 4bb825d. The line gives 1.698 ps of it, 22 cells at the band-1 lock (F 21) of
about 366 fs each; RX, TCTRL, OBUF and the source resistor together 0.222 ps. The project row
`jitter_chain_cell` (the chain probe's 366 fs a cell against the 208 fs that leaves the row met)
misses with it.

**Cause.** Each line cell has two switching nodes. The AOI22 node `x` (288 fs) is pulled down
through the din and scode_bar NMOS in series (3 + 3 fins), which give 89 % of its noise; the NOR2
output (224 fs) rises slowly (0.0114 V/ps) into the band load, and half its noise is the band
switch's channel behind the output node's own small capacitance. At a fixed line delay (the period less the
replica, about 790 ps at ss, 1 GHz) a stage's timing variance over its delay goes as kT over its
current and swing: the jitter falls only as the line's current, and so its power, rises. The
variance must fall 3.1 times; the line's budget (row `dcdl_power`, 250 µW at tt, 2 GHz, band 1)
allows 2.1 times its present 117 µW.

**Attempts.** Scratch runs of benches/jitter.py at 4bb825d on a copy of the cells with dcdl_cell's
fins scaled (ss, 1.0 GHz, each run with its own lock search; /tmp/jt/trial.py), and of the line's
benches with the same scaled netlist in build/cells (`signoff sim signoff/boodle.toml BENCH`,
2026-12-21, restored afterwards). None was taken; the cells are as they were.

| trial | lock | rj_ps | line_rj_ps | chain cell | delay a cell | fs/√ps | line benches |
|---|---|---|---|---|---|---|---|
| cells as built (4bb825d) | band 1, F 21 | 1.712 | 1.698 | 366.0 fs | 38.28 ps | 59.2 | glitch tt band 1: line 117 µW (doc/datasheet.md) |
| 1: every fin x 2 | band 1, F 22 (band 1 at code 24 late by only 2.1 ps) | 1.252 | 1.236 | 261.2 fs | 35.95 ps | 43.6 | every row met at tt, ss, ff (below); model at ff aborts |
| 2: every fin x 4 | band 2, F 14 (band 1 at code 24 early by 26.9 ps) | 1.152 | 1.121 | 295.2 fs | 54.32 ps | 40.1 | not run |
| 3: drive x 4, band switches and MOS capacitors x 4.8 (band delays as built) | band 1, F 20 | **0.970** | 0.948 | 209.5 fs | 39.52 ps | 33.3 | glitch tt band 1: **line_power_uw 495.66** (dcdl_power 250: missed); extra and missing edges 0; ldrv_power 0.87 µW |
| 4: the static stack devices x 3 (Npe2, Nnp2, Npr) | not found: the lock search's band-1 line run stopped before its measured launch, the cells being faster than its bound allows | | | 243.1 fs | 26.38 ps | 47.3 | not run |

Trial 1's line benches (`signoff sim` of each at tt, ss and ff on the x 2 netlist, line_mm at
ss and tt with `--out build/sim_t1_lmm_C`): every row of dcdl_cell, line, line_mm and glitch met.

| row | tt | ss | ff | as built (CI 8e38930) |
|---|---|---|---|---|
| range_cover (%) | 18.63 | 16.81 | 18.88 | 17.5 (ss, worst) |
| band_overlap (%) | 87.78 | 87.43 | 87.54 | 88.0 (ff, least) |
| line_lsb0 / r6_cell_lsb0 (ps) | 12.12 / 12.28 | 16.35 / 16.45 | 9.34 / 9.55 | 18.0 (ss) |
| r7_line_b3_c24 / r7_cell_b3_c24 (ps) | 1377.3 / 1394.7 | 1891.7 / 1898.5 | 1075.5 / 1108.4 | 1106 (ff) |
| ldrv_settle_rst / _scode (ps) | 24.27 / 23.34 | 32.25 / 30.48 | 19.49 / 19.33 | |
| line_rst_clears, line_cover_final | 1, 0 | 1, 0 | 1, 0 | |
| line_step / line_monotonic (LSB, 30 samples) | 1.2358 / 0.7410 | 1.2493 / 0.7234 | 1.2316 / 0.7736 | 1.2216 / 0.7688 (tt) |
| glitch: r9 extra / missing edges | 0 / 0 (band 1) | 0 / 0 | | |
| glitch: dcdl_power / ldrv_power (µW, tt band 1) | 221.69 / 0.567 | | | 117 / 1.0 |

It was not taken: it leaves the locked row missed (1.252 ps), and the model bench at ff aborts on
it (`signoff sim signoff/boodle.toml model --corner ff -j 1 --out build/sim_t1_model_ff`: "mline0:
Timestep too small; time = 6.72e-10 ... trouble with node xrep.g"), the fragility that pending's
`model_ff_step_fragile` names for any change of the cells on dl_out. At ss the line bench's own
search also moves the 1 GHz lock from band 1 (code 21, doc/line.md) to band 2 (code 14), and the jitter bench's lock sits 2.1 ps from
band 1's search limit: the band at 1 GHz, ss, would depend on a few ps of offset.

Trial 3 meets the locked row (0.970 ps) and would leave the stretch missed; it is the only one
that does, and its line takes 496 µW at tt, 2 GHz against the 250 µW of `dcdl_power`, so it was
not taken. Trial 4's cells are 31 % faster, so the bands would move (band 1 could not reach the
1 GHz lock at code 24); its chain figure says what the static devices alone give: 1.56 times less
variance over delay, about 1.33 ps for the line at 790 ps.

No length trial was made: the conventions draw every device at `l=20n` and size it by `nfin`
(doc/conventions.md, "Devices and drawings"), and the flicker part that a longer gate would cut
is 0.079 ps of the 1.712.

**Fix.** None within the line's power budget. Trial 3 gives 3.2 times less variance for 4.2 times
the line's power; the row needs 3.0 times, about 470 µW at tt, 2 GHz. The IP's 1 mW row would
still hold (the loop's whole supply power at tt, 2 GHz, is 191 µW today, CI 8e38930), the
project row `dcdl_power` would not. What is left is the project's decision: the line's power
budget against the jitter row, or a line with fewer switching stages at 1 GHz.
