# BOODLE datasheet: a manual band change while tracking (design review U3 and V1)

In MODE 3 a new MAN_BAND reaches the line only through the order of the logic's rule U3 (issue 14):
at clk_sar edge e0 `oe` falls and the code freezes for one whole tracking step, in which OBUF's
falling-edge flops shut the gate; at e1 the band bits move to MAN_BAND and the code to MAN_CODE
together (band and code load whole, rtl/boodle_ctrl.sv, S_MB_OFF) and `track` falls, so the step
after e1 is an acquisition step (one C1 launch, `rst_dcdl` high over all of C2, the line emptied);
at e2 `track` rises; at e3 `oe` rises, and nothing walks after it. The bench `glitch_band`
(benches/glitch_band.py) runs that order through the IP's analog blocks on transistors and judges
every pulse that reaches the spine: none may be narrower than 45 % of T or lower than 90 % of vdd
(V1: a check at the logic's pins passes a runt, so the judge is at the spine).

## The bench

- **Deck.** spice/boodle_core.spice with the loop bench's cells (RX, TCTRL, SMP, LDRV, the 32-cell
  line, OBUF, the replica; 1,091 BSIM-CMG instances with the spine), 20 fF and the spine stand-in
  at `clk_out`, the input clock through Rs and Cpad, the sequencer's release at 1.5 T: the loop
  deck without the logic. The loop is open: no decision is read.
- **TCTRL is transistors.** `clk_edge`, `rst_dcdl` and `clk_sar` are TCTRL's own, so the race of
  V1 (the acquisition step's C1 launch against `rst_dcdl`) is TCTRL's and LDRV's real timing.
- **The logic's outputs are sources** (scode, band, track, oe, oe_clr, retune) with 20 ps edges,
  each change placed LOGIC_DELAY after the clk_sar edge that makes it: the loop deck's logic delay
  at the corner (flow/logic_delays.json: 136.46 ps at ff, 256.35 ps at ss). Where clk_sar rises is
  a table of the bench (the source's falling edge to clk_sar, 33.8 ps at ff and 56.5 ps at ss,
  measured by these runs); each run checks its own clk_sar edges against it and fails beyond
  5 ps (the runs below: within 0.1 ps at ff, 0.6 ps at ss).
- **The sequence.** `track` and `oe` high from the start (oe_clr high until the release, so that
  OBUF's flops start cleared): step 1 is a tracking step and the gate opens after two falling
  `dl_out` edges. The old band at its lock code R; at clk_sar(1) the dither's move R -> R + 1;
  e0 = clk_sar(2) (the code frozen at R + 1), e1 = clk_sar(3): the band bits and the code move
  together, LOGIC_DELAY after clk_sar, the code to MAN_CODE as one whole thermometer change (every
  scode bit between R + 1 and MAN_CODE at once); e2 = clk_sar(4), e3 = clk_sar(5); steps 6 and 7
  track in the new band at MAN_CODE; the run ends 1.3 cycles into step 8 (26.55 ns at 1.0 GHz,
  13.28 ns at 2.0 GHz).
- **Checks that void a run.** Launches per step 3 3 3 1 3 3 3 (step 4 the acquisition step),
  `rst_dcdl` high in step 4's C2 and low in every other C2, each band bit moving once where
  planned, the code moving where planned (scode[R] once at the dither, each bit of the change to
  MAN_CODE once at e1 with the band bits, within 2 ps, no other bit: the moving bits are written
  to glitch_band_code.dat), clk_sar within 5 ps of the plan, at least one `dl_out` pulse while the
  gate is shut, and at least two whole spine pulses after e3 (else the reopening is not shown).
- **Judged.** Every whole pulse at `spine_out` over the run, s2's rules (benches/s2.py, pulses):
  width at vdd/2, a high excursion above 0.1 vdd that misses vdd/2 a runt of width 0, a low one
  below 0.9 vdd likewise; height is a high pulse's peak or a low pulse's depth.

The points. Each corner's default is the design review's (`--at fin_ghz=F,band_from=A,band_to=B,
code=R,code_to=M` runs another; at ss code_to must be given with another frequency or new band):

- **ff, 1.0 GHz, band 3 -> 0, R = 20, MAN_CODE = R + 1 = 21** (the loop locks there in band 3 at
  code 20 and tracks 20/21: logic_loop.md; datasheet.md, the wire-load paragraph): the band
  changes at the same code, so no scode bit moves at e1; the line shortens from 927 to 226 ps.
- **ss, 2.0 GHz, band 0 -> 1, R = 20, MAN_CODE = 9** (the loop locks in band 0 at code 20 and
  tracks 20/21): code 9 is band 1's code whose line + replica is nearest one period (500 ps) at ss
  2.0 GHz. It was found with model.tables' own line run of band 1 at ss (`line_deck(c, 1)` and
  `line_read`, the 32-cell line at code 31 with OBUF, the spine stand-in and the replica behind
  it, clock at 0.7 ns; the ss corner's header and cells of the first run's folder; scratch run
  /work/runs/u3/tab_ss_b1, 2.52 M evaluations): replica 95.1 ps; line + replica 450.7 ps at code
  8, **489.0 ps at code 9**, 527.2 ps at code 10 (the bench's own line gives 391.6 ps at code 9,
  the table 393.9). The line's delay stays near 0.78 T (390.8 ps in band 0 at code 21, 391.6 ps
  in band 1 at code 9), so what the order has to hold back is the pulses cut in the line when the
  band bits and 12 scode bits move together, 63 ps after the input's rise of step 4's C1 (V1's
  case: the acquisition step's single launch, then `rst_dcdl`).

The bench prints the following figures. `u3_min_pulse_pct`, `u3_min_high_width_pct` and
`u3_min_low_width_pct` are the narrowest pulses at `spine_out` in % of T, and `u3_min_height_pct`
the lowest height in % of vdd. `u3_pulses` counts the high pulses judged, `u3_pulses_before` those
rising before the band bits move and `u3_pulses_after` those after oe's rise at e3; `u3_runts`
counts runts. `u3_gate_shut` is 1 when OBUF's retimed enable is low from before the band bits move
until e3 and `clk_out` carries no excursion above 0.1 vdd in that time, and `u3_shut_margin_ps` is
the band bits' move less en's fall. `u3_gate_reopened` is 1 with two or more whole high pulses after
e3. `u3_line_delay_old_ps` and `u3_line_delay_new_ps` are the first launch into an empty line
(step 1's and step 5's C1) to dl_out's next rise. `u3_dl_out_min_pulse_pct` and `u3_dl_out_runts`
show what the shut gate held back and are not judged, and `clk_out_min_pulse_pct` and
`clk_out_min_height_pct` are printed for OBUF's output. `u3_clk_sar_error_ps` is the worst distance
of a clk_sar edge from its planned place. The step control is the loop bench's, with trtol set as an
`.option` because the deck has no XSPICE device. `glitch_band.dat` keeps the columns of `VECTORS`,
which plots/u3.py reads.

## Results

`signoff sim /work/runs/u3/boodle_u3.toml glitch_band --corner C -j 1 --out /work/runs/u3/sim2_C`
(the configuration includes signoff/boodle.toml and adds the bench entry and the two rows),
2026-12-22, fast build (default), `FARM_NGSPICE` not set, the two points side by side (two
ngspice of this work at a time, other runs on the machine beside them). The runs are **signoff sim
of b8aeeef's working tree, glitch_band, ff/ss**: the logic's change committed as b8aeeef, this
bench not yet committed (it reads none of the tree's other work but the corners and cells of
signoff/boodle.toml).

| figure | ff, 1.0 GHz, 3 -> 0, code 20/21 -> 21 (sim2_ff) | ss, 2.0 GHz, 0 -> 1, code 20/21 -> 9 (sim2_ss) |
|---|---|---|
| u3_min_pulse_pct (row >= 45) | 46.30 (a low pulse, band 3, before the change), met | 45.57 (a low pulse, band 0, before the change), met |
| u3_min_high_width_pct / u3_min_low_width_pct | 50.94 / 46.30 | 48.15 / 45.57 |
| u3_min_height_pct (row >= 90) | 103.71, met | 102.47, met |
| u3_pulses (before the band's move, after e3) | 12 (6, 6) | 11 (6, 5) |
| u3_runts | 0 | 0 |
| u3_gate_shut / u3_gate_reopened | 1 / 1 | 1 / 1 |
| u3_shut_margin_ps (en's fall to the band's and code's move) | 1120.5 | 813.4 |
| u3_dl_out_min_pulse_pct (held back by the shut gate) | 10.48 (peak 104.6 % of vdd) | 37.06 (peak 100.6 %) |
| line delay, old band / new band (ps) | 927.3 / 226.2 | 390.8 / 391.6 |
| clk_out_min_pulse_pct / clk_out_min_height_pct | 46.18 / 100.78 | 45.54 / 100.46 |
| u3_clk_sar_error_ps | 0.09 | 0.60 |
| device_evals_m / ngspice seconds / wall | 77.69 / 466.7 / 468.1 s | 32.85 / 177.5 / 178.8 s |

**The order holds the gate shut over the band and code change at both points.** OBUF's enable
falls 1.12 ns (ff) and 0.81 ns (ss) before the band bits and the code move, stays low until after
e3, and `clk_out` stays under 0.1 % of vdd in between (0.06 and 0.04 %); no runt reaches `clk_out`
or the spine. At ff the band's move cuts the band-3 pulse in flight to 10.48 % of T at `dl_out`
(12.995 ns): the runt of design review U3's failing case. At ss the move cuts the acquisition
step's C1 pulse to 37.06 % of T at `dl_out` (7.074 ns). Both are held back by the shut gate. The
first spine pulse after the reopening is as wide as the ones after it (ff 50.94 %, ss 48.58 %;
the next ones 50.94-50.95 % and 48.56-48.61 %): the gate adds nothing, and with MAN_CODE loaded at
e1 nothing walks after e3.

**Both rows are met; the narrowest pulse of each run is not from the order.** At ff it is the low
phase of steady band-3 tracking at code 20/21 (46.30 %, 1.3 % of T above the row); at ss the low
phase of steady band-0 tracking at code 20/21, 45.57 to 45.60 % of T (0.57 % of T, 2.9 ps, above
the row), the same as in the first run. The dither's move (the code reaching the line 256 ps
after clk_sar, during the next C1 pulse) shortens one high pulse to 48.15 % at ss. After the
change the ss run's spine pulses are 48.56-48.61 % high and 51.41-51.43 % low.

**The first run of this bench (the code frozen at R + 1 through the change, as rule U3 read
before MAN_CODE loaded with the band) missed at ss:** 42.31 % of T with band 1 at code 21 at
2.0 GHz, a line delay of 849.5 ps. That run, its cause (the line narrows the high phase at a
delay near two periods) and the fix are in doc/failures/u3_band_code_frozen.md, with its figures
(signoff sim of the working tree on 9fce7c3 with the first bench: /work/runs/u3/sim_ff, sim_ss,
sim_ss_b2, sim_ss_b1_c8). sim_ff's figures equal sim2_ff's (the same deck but for the code's
vectors).

`plots/u3_band_change_ss_2g.png` (plots/u3.py on the ss run, sim2_ss) shows the band
change at ss, 2.0 GHz: `oe`, `track`, the band bits, `dl_out` and the spine.

![U3 band change, ss 2.0 GHz](plots/u3_band_change_ss_2g.png)

## What is left open: MODE 3's contract

Loading MAN_CODE with the band puts the line at the code the software chose, with the gate shut
and the line emptied. A MAN_CODE whose line delay in the new band is far past a period still
narrows the output's high phase in steady state, whatever the order (band 1 at code 21 at ss
2.0 GHz: 42.3 %; band 2: 16.8 %; band 3: no output; doc/failures/u3_band_code_frozen.md). The
safe (band, code) region at each frequency is not mapped; a line bench sweep of `dl_out`'s high
phase against band and code at ss 2.0 GHz would give it. Until then MODE 3 promises the 45 % only
where the new band at MAN_CODE carries the clock, and the datasheet should say so.

## Cost

One ngspice run a point: 1,091 instances; ff 1.0 GHz 71,205 transient iterations, 77.69 M device
evaluations, 466.7 s of ngspice (468.1 s wall); ss 2.0 GHz 30,110 iterations, 32.85 M, 177.5 s
(178.8 s wall) (sim2_ff, sim2_ss; the first run's ss point at code 21: 30,429 iterations, 33.20 M).
About 2.9 M evaluations a simulated ns at ff, 2.5 at ss (the loop bench: 2.2 to 2.6). At
doc/cost.md's 12 us an evaluation: 15.5 and 6.6 minutes of CI, `minutes = 47` (three times the
larger, rounded up). The two points add about 111 M to the whole run. The table run that chose
MAN_CODE at ss (one line run, 2.52 M, 11.8 s) is not part of the bench.
