# BOODLE datasheet: the edge-by-edge model (model/) and its bench `model`

The model is Python (numpy, scipy) in `model/`: `tables.py` measures the blocks' delays with ngspice
at the corner a bench is given, `blocks.py` holds one function a block (the equation in its
docstring), `loop.py` runs the loop edge by edge on a table: TCTRL's cycles, SMP's window, the
logic's sequence and the pclk-domain monitors. The bench `model` (`benches/model.py`, scenarios in
`benches/modellib.py`) measures the tables and runs the model over frequency steps; the cocotb bench
runs the logic against the same functions. Nothing is cached between benches: each bench calls
`tables.measure` at its own corner.

## Interface

```python
from model import tables, blocks, loop
tab = tables.measure(corner, vdd=None, bands=None, aperture_from=None)
band, R, F, decisions, tab = tables.lock_search(corner, period_ps)   # the lock code only
blocks.loop_delay_ps(tab, band, code)            # launch to fb, ps
blocks.margin_ps(tab, period_ps, band, code)     # decision edge (+ aperture) less fb edge, ps (> 0: early)
blocks.early(tab, period_ps, band, code, noise_ps=0.0, rng=None)
loop.simulate(tab, schedule, t_end, retune=(), pclk_mhz=100.0, pclk_phase=0.0, ...,
              start=None, mode=loop.CONTINUOUS, n=2)   # CTRL.MODE 0, 1 or 2 and N while tracking
```

`corner` is `benches.common.Corner` (signoff's environment). `$SIGNOFF_NETLIST` must hold
dcdl_cell, obuf, spine, replica, rx, tctrl and smp (the bench's `cell` list; `measure` fails
otherwise); LDRV is not simulated, see "Tables". `vdd` overrides the supply (the
header's `.param vdd` is overridden after it); `bands` limits the line runs to some bands (the
others are NaN); `aperture_from` lends another table's SMP aperture. `lock_search` runs
`blocks.acquire` at one period on a table of the path, the aperture and only the bands the search
reads (each band's line run measured when a decision first reads it; no code-0 run, code 0 is
never read), and fails if a decision read an entry not measured; measure and lock_search build
their tables with the same `tables.assemble` (the ripple bench's lock code: doc/line.md, "Supply
ripple"; the model bench at ss after the change gave every figure of doc/cost.md's model row,
24.34 M: signoff sim 0c74018, model, ss). The table is a plain dict (ps):

| key | what | measured as |
|---|---|---|
| `line_ps[4][32]` | clk_edge rising to dl_out rising at band b, code k | the line with the clock running (below) |
| `pass_ps[4][32]`, `entry_ps[4]`, `entry0_ps[4]` | each cell's pass delay; the entry delay of cells 1-31 and of cell 0 | the same runs |
| `line_fall_ps[4][32]`, `pass_fall_ps`, `entry_fall_ps` | the same for falling edges, codes 1-31 (code 0: NaN) | the same runs, the first pulse's fall |
| `replica_ps[4]`, `replica_fall_ps[4]` | dl_out to fb behind band b's last cell, rising and falling | the same runs |
| `obuf_ps[4]`, `spine_ps[4]` | dl_out to OBUF's out (20 fF) to the spine stand-in's output | the same runs, at code 0 |
| `rx_ps` | pad source (through Rs, Cpad) to ck | TCTRL's run |
| `launch_ps`, `decide_ps` | ck rising to clk_edge rising; ck rising to sample_range falling (the decision edge) | TCTRL's run, medians |
| `clk_sar_ps` | ck falling to clk_sar rising | TCTRL's run |
| `aperture_ps` | SMP flips to late when fb comes later than the decision edge plus this | benches/smp.py's aperture runs |
| `offset_ps` | decide - launch + aperture | derived |
| `device_evals`, `runs` | the cost: Newton iterations x devices of every run | ngspice `rusage` |

`tables.scaled(tab, x)` slows the line and the replica by x (R8's drift); `tables.supply_interpolator
([tab_a, tab_b])` gives a table at any vdd, every delay linear in vdd between the measured supplies
(scipy `interp1d`; R8's ramp); `tables.save`/`load` write and read a run's table as JSON (for plots).

## The blocks' equations (model/blocks.py)

t = 0 at the rising `ck` of C1; T the period of that cycle (ck rising of C1 to ck rising of C2).

| function | equation |
|---|---|
| `rx_delay` | t_ck = t_src + d_rx |
| `launch` | t_launch = t_ck + d_launch |
| `decision_edge` | t_dec = t_ck(C2) + d_decide |
| `line_delay` | d_line(b, k, e) = entry(b, k, e) + pass(b, k-1, e) + ... + pass(b, 0, e), e rising (default) or falling (the measured table) |
| `replica_delay` | d_rep(b, e) |
| `loop_delay_ps` | d_loop(b, k) = d_line(b, k) + d_rep(b) |
| `fb_edge` | t_fb = t_launch + d_loop(b, k) |
| `margin_ps` | m = T + offset - d_loop(b, k), offset = d_decide - d_launch + a |
| `sample` | early = (t_open <= t_fb < t_dec + a), at each fb edge that the gated clock passes |
| `early` | early = m + n > 0, n ~ N(0, noise_ps) from a seeded Generator |
| `out_delay`, `phase_error_ps` | d_out = d_rx + d_launch + d_line + d_obuf + d_spine; e = d_out - T |
| `band_step1`, `band_step2` | band = 2 if early else 0; band = band + 1 if early else band |
| `sar_step` | kept = code if early else code - 2^bit; next trial kept + 2^(bit-1) |
| `final_code`, `band_fail` | F = R - 1; BAND_FAIL when F < 2 or F > 29 |
| `track_step`, `therm` | code ± 1; scode[i] = 1 for i >= code |
| `target_margin_pct` | min(target - d_line(b, 2), d_line(b, 29) - target) / T, target = T + offset - d_rep(b) |

## The sequence (model/loop.py)

Each input cycle n: ck[n] = src[n] + d_rx, ck's falling edge at ck[n] + T[n]/2. TCTRL's state
S[n] (conventions, "Timing of a step", retune paragraph as revised for T3):

    rt1[n] = retune(ck[n]),  rt2[n] = rt1[n-1]
    S[n] = H1   if S[n-1] in {C1, C2, C3} and rt1[n-1] and not rt2[n-1]
    C1 -> C2 -> C3 -> C1,   H1 -> H2 -> F
    S[n] = F    if S[n-1] = F and rt2[n-1]      (held; the cycle in which rt2 falls is the last flush)
    S[n] = C1   if S[n-1] = F otherwise

A retune level falling between ck[m-1] and ck[m] gives C1 at m + 2 (rt1 low at ck[m], rt2 low at
ck[m+1], which ends the last flush: TCTRL's R_D = ... + R (!a + rt2)) and lock at step 8's clk_sar,
23.5 cycles later: 25.5 cycles from ck[m], plus the phase of the fall (0 to 1 cycle) and clk_sar's
and the logic's delays. (Until the lead's merge of issue 6 the model held one more flush cycle,
`rt2[n-1] or rt2[n-2]`, after the conventions' first wording; the transistor TCTRL and the cocotb
bench's TCTRL end the flush one cycle sooner, and the model now follows them.) The run starts in the release flush, S[0] = F.

- **Launches.** clk_edge rises at ck + d_launch in C1, in every cycle of a tracking step, in H1 and
  H2 while tracking, and in an H1 after an acquisition C3. The line takes the logic's new code at
  clk_sar + 150 ps (the logic's budget) + 40 ps (LDRV's budget), if that is before the launch; an
  edge in flight keeps the code it was launched with.
- **rst_dcdl** (all of an acquisition C2, the flush) clears every edge still in the line at ck +
  d_launch.
- **SMP.** Acquisition: smp_en over [ck(C1), falling ck of C3], sample_range from the launch to the
  decision edge. Tracking: smp_en from the falling ck of C1 to the falling ck of C2, sample_range
  from the falling ck of C1 (+ d_launch) to the decision edge. Every fb edge (of any launch) while
  smp_en is high clocks the flop (`blocks.sample`); early is the last such sample, 0 when none came.
  So a loop delay near two periods reads the previous cycle's launch, as the transistors would.
- **The logic at each rising clk_sar** (falling ck of C3 and of the first flush cycle, + d_clk_sar),
  as rtl/boodle_ctrl.sv in its order of priority (issue 14, design review U5): TCTRL's restart
  (S in H1, H2, F; the release flush included) returns to band 1, code 24 and toggles the restart
  report to pclk with the edge's count (U1); else a pclk request (its two flops' rising edge) or
  the clock's return takes the one-shot (lock drops, the code freezes); else the sequence: band
  search, SAR, F = R - 1; F = 30 in band 0, 1 or 2 counts as a failed verify (band search again,
  a second failure BAND_FAIL); F outside 2-29 otherwise BAND_FAIL (halt); the verify at F (early:
  lock, track, the code to R; late: acquisition again, the second failure VERIFY_FAIL);
  tracking by CTRL.MODE (below). Loss of lock: in MODE 0 the fourth update after lock equal to
  the three before it (the verify's move F -> R the first, U6); in modes 0 and 1 the eighth
  equal update in a row; an update up at 31 or down at 0.
- **Tracking modes** (`loop.track_update`, as rtl/boodle_ctrl.sv; doc/registers.md), each
  decision d = +1 early, -1 late, giving an update u: MODE 0, u = d at every decision; MODE 1,
  u = sign(d[1] + ... + d[2^N]) at the last decision of each window of 2^N (N stored as max(N, 1)),
  0 otherwise, a zero sum holding the code and starting the run of equal updates again; MODE 2,
  u = 0 (frozen at R; no loss of lock). The mode is in force for the whole run (`simulate(...,
  mode, n)`); a change while tracking and MODE 3 are not modelled. `simulate(..., start=(band,
  code, last, run, since))` starts from a lock; SINCE, the updates since lock, defaults to 4
  (past U6's first four).
- **Restart sources.** retune = pin | CTRL.RETUNE | one-shot; the one-shot (loss of lock, a pclk
  request, the clock's return) is high from one rising clk_sar to the next.
- **The pclk domain** (`loop.Pclk`, doc/registers.md, "Monitors"), one pclk edge at a time, its
  flops as the RTL's: clk_sar's edge count through two flops, windows of 256 pclk cycles ending at
  pclk edge 256 w - 1. A window is judged when no restart source was seen in it (CTRL.RETUNE, the
  pin through two flops, a request, a loss of lock, a restart TCTRL took: U1), NO_CLOCK stayed low,
  every pclk cycle saw a clk_sar edge (U2) and it is not the first. A judged window sets TOO_SLOW
  (< 849) or TOO_FAST (> 1711), which mask `lock` and raise `range_err` while they last (the
  sequencer keeps tracking), requests a restart when it is back inside after one outside, and
  while locked requests a restart at more than 3 % from the reference. The reference, taken as
  the synchronised lock rises: the last judged window when one ended since the last restart
  source, else the next one. A restart TCTRL took clears TOO_SLOW and TOO_FAST with no request
  (U2). NO_CLOCK (no edge for 16 pclk cycles) stores the count pclk saw; at the clk_sar edge
  where its toggle has crossed (two flops) the return is served when TCTRL's last restart came at
  a later count (U4), else the one-shot is taken there. `lock` = lock_q and not (TOO_SLOW or
  TOO_FAST or NO_CLOCK not yet taken by the clk_sar domain); every output t_logic after its
  clock's edge.
- **The clock** (`loop.source_clock`): a schedule entry of 0 GHz stops ck low after the running
  cycle; the next entry's time is its return. `simulate(..., rstn_sync=1)` holds TCTRL's run low
  for the first cycle (rstn released before the clock: its synchroniser), `pin=` gives
  retune_pin's intervals beside CTRL.RETUNE's (`retune=`).

### The state in model/loop.py's names

A cycle n has the period P[n] = 1000 / f (ps) of the frequency in force at src[n]. Its next edge
is src[n] + P[n], or the first edge after a stop when the clock stops before that. A stopped clock
stops low. When TCTRL's run is held low by the reset synchroniser (`rstn_sync`), the cycles before
it rises are in a state RST and the release flush follows them.

The clk_sar domain counts its edges from reset (c_e, from 1). Every restart toggles `rtk` and sets
`rcnt = c_e`. A run r counts equal updates in a row (a zero-sum window of MODE 1 restarts it) and
j the updates since lock, the verify's being the first. Loss of lock toggles `lol`, and the logic
enters LOST.

The clock's return (U4) is carried as follows. NO_CLOCK toggles `nc_tgl` in pclk, and `nc_cnt`
follows the count pclk sees while NO_CLOCK is low, so it holds the count at the latch. Two clk_sar
flops carry the toggle. At the edge that sees it (`nc_s2 != nc_ack`) the return is served when
0 < (rcnt - nc_cnt) mod 2^16 < 2^15 (a restart TCTRL took after that count), and taken otherwise
(`ret_take`: the one-shot at the third clk_sar edge after the toggle, counted as a loss of lock
when locked). `nc_ack` takes the toggle either way. NO_CLOCK acts on the pins from its latch until
the toggle is taken, and not at all once served.

The pclk domain runs edge by edge, pclk's first edge at `pclk_phase`. A clk_sar flop X reaches
pclk through X_s1 and X_s2 (X_s3 for edges). `fcnt` is the clk_sar edge count through two flops,
and `edge_seen` says it changed in the last pclk cycle. At each pclk edge:

    quiet     = CTRL.RETUNE | pin_s2 | rq | pend | lol_ev | rtk_ev      restart sources
    window    every 256 pclk cycles: cnt = fcnt - fcnt at the last window's end; FREQ = cnt
    clean     no quiet cycle, NO_CLOCK low throughout, edge_seen in every cycle, not the first
    judged    a clean window at an edge that is not quiet, NO_CLOCK low, edge_seen:
                TOO_SLOW = cnt < 849, TOO_FAST = cnt > 1711
                request when locked with a reference and 100 |cnt - ref| > 3 ref
                request when TOO_SLOW or TOO_FAST was set and cnt is back inside
                prev = cnt; ref = cnt if locked (lock_s2) without a reference
    prev_ok   cleared by quiet, NO_CLOCK or a cycle without edge_seen
    lock_s2   rising: ref = prev when prev_ok, else the next judged window; ref is voided by
              !lock_s2, quiet, NO_CLOCK and its own restart request
    rtk_ev    a restart TCTRL took (U1): clears TOO_SLOW and TOO_FAST with no request
    NO_CLOCK  no edge_seen for 16 pclk cycles (CTRL.RETUNE and the pin hold the count at 0):
              nc_tgl toggles, nc_cnt = fcnt; cleared when nc_ack returns through two flops
    requests  a four-phase handshake rq -> rq_s1, rq_s2 (clk_sar) -> ack_s1, ack_s2 (pclk); a
              request that meets a busy handshake waits (pend)

The pins are lock = lock_q & !mon_err and range_err = BAND_FAIL | VERIFY_FAIL | mon_err, with
mon_err = TOO_SLOW | TOO_FAST | NO_CLOCK & (nc_ack != nc_tgl).

### The model against the logic (issue 14, design review U5, U6)

Scratch runs on the tables of `signoff sim ... logic` at /work/runs/base_logic_{tt,ss,ff}
(driver /work/runs/model_dev/driver.py; not a signoff run of the bench):
- the cases of tests/cases/u1_pin_pulse.csv, u2_stop.csv, u4_bringup.csv and unannounced.csv,
  run with the rules as they stood before U1, U2 and U4 (a scratch copy of the model), miss as
  the design review says: U1 pulses of 2-9 cycles (the old reference restarts the relocked loop),
  U2 stops 4-18 pclk before a window's end (TOO_SLOW, then a second restart), U4 lock 36.7 cycles
  after the release (the return's one-shot); with the new rules they pass, but for U4 at 2.0 GHz
  with the clock starting 134-142 ns after presetn: NO_CLOCK latches about 12 ns after the clock
  started (its synchroniser has not yet shown pclk an edge), after or just before lock, so lock
  falls (or rises late, 31.9 cycles) until the toggle reaches the clk_sar domain;
- U6: a wrong lock is not always over at the fourth update: at 0.465 periods (2.0 -> 1.0 GHz
  after the SAR's last decision) the verify reads early but tracking reads late (the fb edge
  comes before the tracking window opens at the falling ck of C1), so the updates go up, down,
  down, ... and lock falls at the eighth: 24 cycles; at 1.5-1.6 periods (a step just after the
  verify's decision, 1.0 -> 1.7 GHz) the first tracking step sees no fb edge (late), 27 cycles;
  at 1.65-1.85 periods (1.0 -> 1.8-2.0 GHz) the loop settles at two periods and the monitor,
  whose reference comes from the first window at f_b, never restarts it.

## Tables: how they are measured

Three kinds of ngspice run, in the bench's folder through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
`benches/common.run_ngspice`, every net with its wire load, `method=trap`, `rshunt=1e9`; the line
and path runs with Newton's tolerances `reltol=2e-3 abstol=1e-9 vntol=1e-5` (ngspice's defaults
1e-3, 1e-12 A, 1e-6 V: 12 % fewer iterations in band 0, 5-10 % in the slower bands, every delay
within 0.04 ps of the defaults', scratch runs of band 0 at ss; see "Cost" below):

1. **The line, one run a band** (`mline<b>`): `spice/dcdl.spice` (32 cells), clk_edge from linelib's
   clock driver running at T_b = 0.5, 0.7, 0.85, 1.0 ns in bands 0 to 3 (inside each band's lock
   range), on dl_out the loop's own loads: OBUF (open, 20 fF, the spine stand-in behind it) and the
   replica (trim 00) with a stand-in of SMP's fb input. The code is held by sources at the levels
   LDRV makes of it (scode_bar = !scode, rcode[i] = scode[i-1]); LDRV carries no delay while the
   code holds, so it is not simulated (its settling is the architecture's 40 ps in the sequence).
   Code 31: the second launch (the clock has run a cycle) gives cell 31's entry delay (din = 0,
   as any entry cell sees from the cell above it in reset) and every cell's pass delay; dl_out ->
   fb gives the replica delay; the first pulse's fall gives the falling delays. The run stops at
   the first time point after t_l1 + d31 - 0.15 T where fb is above 90 % of vdd (ngspice's `stop
   when` with both conditions; d31 estimated from band 0's measured code-31 delay, or its bound for
   band 0 itself): the measured launch's fb, never the first launch's (`tables.line_plan`).
   **Code 0** (`mcode0`), one run for the bands measured, code 0 held (all scode high, cells 1 to
   31 in reset): two warm-up launches of 100 ps (OBUF passes its third pulse only: its enable is
   retimed by two falling edges of dl_out after oe_clr), then one launch a band, 150 ps after the
   band levels move and 250 ps after the previous pulse's fall, high for T_b/2 but at most 250 ps:
   cell 0's entry delay, dl_out -> OBUF -> spine, dl_out -> fb. Code 0's falling delay is not
   measured (NaN; the loop never locks or tests at code 0). Supply ramp from 0 over 100 ps (`uic`,
   linelib), largest step 2 ps at tt and ss, 1 ps at ff (`tables.line_tmax`: at 2 ps the ff runs
   aborted on small changes of OBUF; failure note `model_tables_step`, "At ff").
2. **The input path** (`mpath`): the pad source through Rs and Cpad, RX, TCTRL (benches/replica.py's
   set-up and loads) from reset into tracking at 2 GHz, 8.6 cycles, 1 ps step: d_rx, d_launch,
   d_decide, d_clk_sar (medians; doc/failures/model_launch_mean.md) over the edges from 3 T to
   8.45 T: six source edges, four launches (acquisition's C1, the launch in the cycle where the
   stimulus's `track` rises, and the tracking step's first two), the acquisition's and the tracking
   step's decision edges, two clk_sar edges. The run ends 0.15 T after the last of them (the
   tracking step's decision edge, 8.33 T at ss). TCTRL's delays agree at 1 and 2 GHz (TCTRL
   section of the datasheet).
3. **SMP's aperture** (`maperture_ends`, `maperture0-8`): benches/smp.py's `find_flip`, the smp
   bench's own search (a bracket run with samplers at -40 and +40 ps, then one sampler a run),
   nine halvings of ±40 ps: the flip point within an interval of 0.156 ps, whose middle is the
   aperture (ideal 15 ps fb edges). The skews are the same dyadic points as those of the three
   nine-skew rounds used before, so the interval is the same one (ss: -0.703 ps both ways).

Checks made on the way (scratch runs of `tables.measure` at tt and ss, 07:27-07:40, and the bench's
runs below):
- the first launch (line idle since power-up) and the running one differ by 0.3 ps or less at code
  31 in every band (tt, ss): the line's delay does not depend on the clock running once the entry
  stack's order was fixed (failure note `line_clock_dependent_pass`); the table uses the running one;
- a 2 ps largest step against 1 ps (band 0, tt): code 31 at 431.3 against 429.1 ps, the replica
  67.7 against 67.3 ps; the 2 ps step halves the cost (3916 against 7001 iterations);
- against the line bench (tt; the line section of the datasheet): band 0 codes 2 / 29 at 48.7 /
  404.8 ps (line bench 46 / 401; it takes entry delays with every cell entering at once), band 3
  code 24 at 1427.9 ps (1427); replica 67.7-73.4 ps (66-72).
- the model against the transistor loop at tt, 1.0 GHz (the bench's tt table): lock in band 2 with
  F = 19 verified at +78.3 ps (transistors: +77 ps, `loop`, tt, the 18:49 run in
  doc/logic_loop.md), the dither 20 / 21 at +36.0 / -6.3 ps (transistors: -7.6 ps at code 21);
  at ff, 1.0 GHz band 3 with F = 19, as the transistor loop at ff.

Cost (device evaluations: ngspice's total iterations, the operating point's included, x devices,
from each run's `rusage`), `signoff sim signoff/boodle.toml model --corner C` at b7f4d9f
(2026-12-21; "before": the same at 51245c2, where each band's line run went on to a code-0
launch, the path ran 10 cycles and the aperture three runs of nine samplers; ff's before from
b651192):

| corner | line, code 31, 4 bands (622 devices) | code 0, 4 bands (622) | path (234) | aperture, 9 runs (54) | tables | before | bench, with R8's 0.735 V tables at ss | before |
|---|---|---|---|---|---|---|---|---|
| tt | 2590 + 3549 + 4414 + 5261 it: 9.84 M | 4953 it: 3.08 M | 10690 it: 2.50 M | 21844 it: 1.18 M | **16.60 M** | 23.19 M | 16.60 M | 23.19 M |
| ss | 2649 + 3846 + 5101 + 6281 it: 11.12 M | 5023 it: 3.12 M | 10705 it: 2.50 M | 23290 it: 1.26 M | **18.01 M** | 25.08 M | 24.29 M (R8: band 1 4094 it + code 0 2048 it + path 10525 it: 6.28 M) | 31.88 M |
| ff | 2390 + 3321 + 4106 + 4816 it: 9.10 M | 4869 it: 3.03 M | 10774 it: 2.52 M | 22634 it: 1.22 M | **15.87 M** | 22.89 M | 15.87 M | 22.89 M |

What changed (the figures before and after: doc/cost.md, "model and logic"):
- the line's code-31 runs stop at the measured launch's fb: `stop when v(t_now) > x when v(fb) >
  0.9 vdd`, with x = t_l1 + d31 - 0.15 T between the first launch's fb pulse and the measured
  one's (d31 from band 0's measured delay times 2.08 / 3.16 / 4.26, or its bound for band 0 and
  for R8's single band), t_now a B source's node carrying the time (`stop when time > x` puts a
  breakpoint at x), never resumed (a resumed run restarts its step; failure note
  `model_tables_step`). They went on to a code switch placed by the slowest corner's bound
  (`D31_MAX`) and half a period past a code-0 launch;
- code 0 in one run of its own (`mcode0`), described above; 250 ps after each fall (60 ps moved
  entry0 by up to 0.72 ps: failure note `model_code0_tail`);
- Newton's tolerances reltol 2e-3, abstol 1e-9, vntol 1e-5 in the line and path runs: band 0's run
  at ss 4983 to 4401 iterations, code 31 within 0.03 ps (scratch runs; reltol 2e-3 alone gave 3 %,
  abstol 1e-9 alone 8 %);
- the path: 8.6 cycles where 10 ran, 1 ps step as before (2 ps aborted at ff: failure note
  `model_tables_step`);
- the aperture: bisection, one sampler a run: the same interval (-0.703 ps at ss, -0.234 at tt).

The line's largest step stays 2 ps at tt and ss: a longer one moves its delays by ps (failure note
`model_tables_step`). At ff it is 1 ps (below, "Largest step at ff"). The code-31 traversals are most of what is left (11.1 M of 18.01 M at ss).

### Largest step at ff (design review U10)

At 2 ps the ff line runs aborted ("timestep too small") or not as OBUF's sizes moved by a few
fins: the failing step is cut to 2.5e-24 s and Newton still does not converge, so where a run
lands decides it. Damping trap (xmu), Newton's default tolerances and more iterations a step did
not help; gear ran but moved code 31 by 5 ps (failure note `model_tables_step`, "At ff"). The line
runs at ff now take 1 ps (`tables.line_tmax`; tt and ss keep 2 ps). ff's edges are about 0.65
times ss's, so ff at 1 ps is finer against its edges than ss at 2 ps. On the final cells and on
three OBUF variants that had aborted at 2 ps, every ff table deck ran; 0.5 ps moved band 0's
code 31 by 0.73 ps and OBUF, the spine and cell 0's entry by 0.08 ps or less (scratch runs of the
decks of the ff run below). The ff table is the finer for it: band 0's code 31 is 326.9 ps against
329.7 ps at 2 ps.

`signoff sim signoff/boodle.toml model --corner C -j 1` at 8c9fe2f (2026-12-22; OBUF's balanced
gate, the spine stand-in's 9 P pre-drivers), every row met:

| figure | tt | ss | ff |
|---|---|---|---|
| relock_cycles | 26.854 | 26.875 | 26.836 |
| relock_unannounced_cycles | 7092.9 | 7278.8 | 6236.0 |
| r1_wrong_lock_cycles | 5022 | 5028 | 3624 |
| r6_phase_error_pct / r6_target_margin_pct | 1.274 / 67.70 | 1.869 / 26.20 | 2.107 / 36.06 |
| failures, wrong locks, R4 and R8 losses | 0 | 0 | 0 |
| 1.0 GHz: band, R, verify margin | 2, 20, +77.7 ps | 1, 22, +50.7 ps | 3, 20, +57.9 ps |
| 2.0 GHz: band, R, verify margin | 1, 14, +34.3 ps | 0, 20, +33.0 ps | 1, 19, +36.2 ps |
| OBUF b0-b3, ps / spine, ps | 16.4-19.7 / 28.3 | 24.1-27.2 / 38.0 | 11.5-14.2 / 21.6 |
| replica b0-b3, ps | 67.6-72.0 | 92.2-97.0 | 51.1-54.5 |
| device_evals_m (`model_cost` <= 32) | 16.49 | 24.25 | **24.95** (15.87 at 2 ps) |

At ff the line runs cost 4060 + 5676 + 7106 + 8579 iterations at code 31 and 8549 at code 0 (622
devices), 1.7 times their 2 ps counts. The benches that call `tables.measure` or
`tables.lock_search` at ff (loop, logic, bringup, s5, ripple's and jitter's lock searches) take
the same step there; ripple's own deck keeps `tables.TMAX`, 2 ps.

### A block slower than planned

Each line run stops at the measured launch's fb, at a time planned from band 0's delay and a fixed
ratio for each band (`line_plan`), and the code-0 run stops shortly after fb. A band or replica
slower than that plan (a faulty cell, a crossing) is not an error: the band's run is made once
more (`mline<b>r`) with the first launch's own code-31 delay as the estimate, and the code-0 run
once more (`mcode0r`) with every time four times as long. Only a retry that also misses, or a first
launch that never reaches dl_out, stops the bench. In the scenarios, an unannounced step whose
monitor latched no reference counts as a relock failure, and an R6 input with no lock counts as
50 % of T. On the clean tree no retry runs and every figure above is unchanged (signoff sim, model: tt
at f16e1e3 and e204954, ss at c9c73c2, ff at 1ba3958); a retry at ss adds about 6 M (the planted fault band swap, doc/faults.md).

## The bench's scenarios (benches/model.py, benches/modellib.py)

Each run starts at the release flush; pclk is 100 MHz with its phase drawn per run from numpy's
default generator seeded by the corner and the case (fixed seeds). A lock is at one period when the
loop delay at the lock code over the period lies in 0.5-1.5.

- **Announced step** (`relock_cycles`, R3, T2): for each of the 110 ordered pairs of the 0.1 GHz grid
  and 8 write phases: lock at f1, 12 tracking steps, CTRL.RETUNE written 1 at a pclk edge (0-3 pclk
  cycles drawn), held 2-8 pclk cycles (drawn), the source moving to f2 at a drawn point while it is
  high; input cycles of f2 from retune's fall to lock; 70 cycles of f2 after the fall.
- **Unannounced step** (R1): lock at f1; the monitor latches its reference from the first whole
  window after lock; the source steps to f2 at a drawn point of the third window, with no retune;
  3.2 windows more. Cycles of f2 from the step to the last lock, which must hold to the end at one
  period.
- **Range** (R4): 0.85-0.99 and 2.01-2.2 GHz (5 MHz steps) and 1.0-2.0 GHz (5 MHz steps), each for
  3.3 monitor windows from release.
- **R6**: 1.950-2.000 GHz in 1 MHz steps, lock and 12 tracking steps; the static phase error is the
  mean of `blocks.phase_error_ps` over the tracking steps' codes (each step launches three edges at
  one code).
- **R8 drift**: lock at each grid frequency, then the line and replica slower by 1 -> 1.15 (2 us),
  held 0.5 us, -> 0.85 (4 us), held 0.5 us, -> 1.0 (2 us) (`tables.scaled`); the monitors run.
- **Tracking modes** (issue 7, part 2): MODE 0, 1 with N = 1, 2, 3, and 2, at 1.0 and 2.0 GHz,
  started locked at the (band, R) that `blocks.acquire` reaches (`simulate(..., start=...)`, no
  monitors): the dither, pk-pk of `blocks.phase_error_ps` over 64 steps at a constant table; the
  fastest drift of the line and replica (`tables.scaled`) along 1 -> 1.15 -> 0.85 -> 1 at a
  constant rate, each end held 64 steps, with no loss of lock and every 10-step mean of the phase
  error within 6 % (bisection of log(rate), 10 to 100,000 % of the delay per us); for MODE 2 the
  drift that keeps the phase error at R within 6 %. About 13 s a corner, no ngspice.
- **R8 ramp** (ss): lock at 1.39 GHz on the 0.665 V table, then the supply 0.665 -> 0.735 V over
  2 us, held 0.5 us, back over 2 us; the table at each instant from `tables.supply_interpolator`
  over the 0.665 V table and one measured at 0.735 V for the locked band and TCTRL (SMP's aperture
  lent from 0.665 V: -0.70 ps at ss, under 1 ps at every corner).

### The bench's printed figures

The bench measures the tables at its corner (above, "Tables") and runs the scenarios on them. It
prints the following figures.

| figure | what |
|---|---|
| `relock_cycles` | announced step, 110 pairs x 8 write phases: input cycles of f2 from retune's fall to lock, the worst |
| `relock_failures` | runs with no lock, a lock outside 0.5-1.5 periods, or a loss of lock after it |
| `relock_unannounced_cycles` | unannounced step, 110 pairs: cycles of f2 from the step to the last lock, the worst |
| `relock_unannounced_wrong_locks` | lock rising at a wrong period after the step, tracking that held lock at a wrong period, or a run that ends so |
| `relock_unannounced_failures` | runs that do not end locked at one period, or that never locked at f1 (the monitor latched no reference) |
| `r1_wrong_lock_cycles` | the longest time lock stayed high at a wrong period, in f2 cycles |
| `r4_wrong_kind`, `r4_false_errors`, `r4_bad_lock` | inputs out of range that do not end in range_err of their kind (`modellib.r4_judge`); inputs in range that raise range_err; lock at a wrong period in either sweep |
| `r6_phase_error_pct`, `r6_target_margin_pct` | the worst static phase error from 1.95 to 2.0 GHz (an input with no lock counts as 50 %); the least margin of the target inside the chosen band's lockable codes (none when no input locked) |
| `r8_drift_losses`, `r8_ramp_losses` | losses of lock under the drift and, at ss only, under the supply ramp |
| `dither_pct_MODE_Fg`, `drift_pct_us_MODE_Fg`, `frozen_span_pct_Fg` | the tracking modes at 1.0 and 2.0 GHz; MODE is m0, m1n1, m1n2, m1n3 or m2 |
| `u6_wrong_first_locks`, `u6_wrong_lock_worst_cycles`, `u6_wrong_lock_runs_over_bound` | U6, below |
| `u6_mode1_drift_losses` | V4: MODE 1, N = 7, 1.0 GHz, the line and replica 7.5 %/us faster from lock to 85 %, held 0.5 us: losses of lock |
| `model_case_failures` | the cocotb cases of u1_pin_pulse.csv, u2_stop.csv, u4_bringup.csv and unannounced.csv run in the model (`modellib.run_case`) with the cases' expectations, with a `# MISS group/name: why` line each |
| `device_evals_m` | the corner's ngspice cost over every run of the tables, printed by `common.main` |

For U6 the source starts at f_a and steps to f_b with no retune at the C1, C2 or C3 of each
acquisition step (band search, SAR and verify, 24 positions for each of the 110 pairs,
`modellib.acq_step_run`). The bench counts first locks whose verified code lies outside 0.5-1.5
periods of f_b, the longest span of lock high with the code at a wrong period in f_b cycles (a span
still open at the run's end counts to the end and is named), and runs past 9 + T_LOGIC cycles of
f_b.

## Figures

Runs: `signoff sim signoff/boodle.toml model --corner C` at branch `model`, commit b651192
(2026-12-21, 08:22-08:35; ss and ff with `--out build/signoff/model_ss`, `model_ff`, so that two
corners could run side by side; the machine shared with four other helpers). The tt run repeated
at commit ca61601 (the loop's start option added, nothing else in the bench's path) printed the
same figures.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| relock_cycles (announced, worst of 110 pairs x 8 write phases) | 27.85 (1.1 -> 2.0 GHz) | 27.88 (1.7 -> 2.0) | 27.84 (1.7 -> 2.0) | locked `relock_cycles` <= 30 |
| relock, median of 880 runs | 27.30 | 27.31 | 27.25 | |
| relock_failures (no lock, a wrong period, a loss after lock) | 0 | 0 | 0 | `r3_relock_failures` 0 |
| relock_unannounced_cycles (worst of 110 pairs) | 7094 (1.9 -> 1.8) | 7280 (2.0 -> 1.9) | 6237 (2.0 -> 1.9) | `r1_relock_unannounced` <= 10322 |
| unannounced, median | 2146 | 1996 | 2209 | |
| restarts by the monitor (the others by loss of lock) | 79 of 110 | 79 | 75 | |
| relock_unannounced_wrong_locks | 0 | 0 | 0 | `r1_wrong_locks` 0 |
| relock_unannounced_failures | 0 | 0 | 0 | `r1_relock_failures` 0 |
| r1_wrong_lock_cycles (lock held at a wrong period until the monitor) | 5022 | 5028 | 3624 | `r1_wrong_lock_hold` <= 10322 |
| r1_wrong_lock_runs | 15 | 14 | 14 | |
| r4_wrong_kind (68 inputs out of range) | 0 | 0 | 0 | `r4_wrong_kind` 0 |
| r4_false_errors (201 inputs in range) | 0 | 0 | 0 | `r4_false_errors` 0 |
| r4_bad_lock | 0 | 0 | 0 | `r4_bad_lock` 0 |
| r6_phase_error_pct (1.950-2.000 GHz, 1 MHz) | 1.51 (1.950 GHz, band 1, R 14) | 2.04 (1.995, band 0, R 20) | 2.19 (1.973, band 1, R 19) | `r6_phase_error` <= 6 at ss |
| r6_target_margin_pct | 67.9 | 25.9 (1.950 GHz, band 0) | 36.3 | `r6_target_margin` >= 0 at ss |
| r8_drift_losses (11 grid frequencies) | 0 | 0 | 0 | `r8_drift_losses` 0 |
| codes reached while drifting | 11-27 | 8-28 | 13-29 | |
| r8_ramp_losses (1.39 GHz, band 1, codes 15-17) | | 0 | | `r8_ramp_losses` 0 at ss |
| device_evals_m | 23.10 | 31.66 | 22.89 | `model_cost` <= 32 |
| 1.0 GHz: band, R, verify margin | 2, 20, +78.3 ps | 1, 22, +52.0 ps | 3, 20, +56.9 ps | |
| 2.0 GHz: band, R, verify margin | 1, 14, +35.2 ps | 0, 20, +34.7 ps | 1, 19, +35.6 ps | |

**After the merge of issue 6** (commit de63c3d): the model's TCTRL ends a held flush in the cycle in
which the synchroniser's second flop falls, as the transistor cell does (until then it held one
more cycle, `rt2[n-1] or rt2[n-2]`). `signoff sim signoff/boodle.toml model --corner C` at de63c3d:
relock_cycles 26.85 (tt, 1.1 -> 2.0 GHz), 26.88 (ss, 1.7 -> 2.0), 26.84 (ff, 1.7 -> 2.0), medians
26.30, 26.31, 26.25, no failure; relock_unannounced_cycles 7093, 7279, 6236; r6_phase_error_pct
1.51, 2.04, 2.19; R4 and R8 figures unchanged (0). The table above is the branch's run, one flush
cycle longer.

**After the tables' cost cut** (commit b7f4d9f: doc/cost.md, "model and logic"; `signoff sim
signoff/boodle.toml model --corner C`, 2026-12-21 14:09-14:17): relock_cycles 26.854 (tt), 26.875
(ss), 26.836 (ff); relock_unannounced_cycles 7092.9, 7278.8, 6235.9; r6_phase_error_pct 1.514,
2.036, 2.191; every failure, wrong lock and loss 0; device_evals_m 16.60, 24.29, 15.87. Every table
entry the model uses lies within 0.07 ps of the base's (51245c2) at tt and ss.

The tables of those runs (ps):

| corner | entry b0-b3 (cells 1-31) | pass b0-b3 (cells 1-30) | line b0 codes 2 / 29 | line b3 codes 2 / 29 | replica b0-b3 | OBUF b0-b3 | spine | rx | launch | decision | aperture | offset |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.2 32.0 43.9 56.4 | 13.2 27.7 42.3 57.0 | 48.7 / 404.8 | 172.8 / 1712.8 | 67.7 70.9 72.4 73.4 | 17.6-21.8 | 27.0 | 13.23 | 10.72 | 10.67 | -0.23 | -0.29 |
| ss | 27.5 44.0 60.2 77.3 | 18.0 38.3 58.3 78.7 | 66.5 / 552.6 | 237.4 / 2363.8 | 92.5 96.0 97.7 98.0 | 25.5-29.1 | 36.2 | 16.44 | 14.11 | 14.40 | -0.70 | -0.41 |
| ff | 15.4 24.6 34.0 43.9 | 10.0 21.3 32.8 44.2 | 37.1 / 308.2 | 133.9 / 1328.1 | 52.1 54.5 55.9 56.6 | 12.6-16.2 | 21.0 | 10.89 | 8.63 | 8.32 | -0.08 | -0.40 |
| ss, 0.735 V (band 1 only) | b1 40.2 | b1 35.0 | b1 112.9 / 1057.5 | | b1 86.9 | b1 24.6 | 32.9 | 15.42 | 12.62 | 12.89 | -0.70 (0.665 V's) | -0.43 |

Falling edges (the same runs): line at codes 2 / 24 / 29 in band 0 50.3 / 349.1 / 415.3 ps (tt),
67.5 / 476.2 / 566.2 (ss), 38.1 / 264.1 / 314.9 (ff); in band 3 164.2 / 1387.3 / 1663.1 (tt), 215.9 /
1833.1 / 2203.5 (ss), 130.6 / 1128.5 / 1352.5 (ff); the replica's falling delay 100.1-121.5 ps (tt),
139.8-167.0 (ss), 75.1-93.1 (ff), bands 0 to 3. The loop aligns rising edges; the falling ones are
in the table for OBUF's retiming and the duty cycle.

Reading the figures:
- **Relock after `retune` (R3, T2).** 25.5 cycles from the first ck after retune's fall, plus the
  fall's phase (0-1 cycle), clk_sar's delay and the logic's 150 ps: 26.25-26.88 cycles after the
  merge (27.25-27.88 in the branch's table, one flush cycle longer), worst at 2.0 GHz where 190 ps
  is 0.4 cycle. Every one of the 880 runs a corner relocks at one period and
  keeps lock over the tracking steps after it. The cocotb bench runs the logic itself against this
  model; the model's figure assumes the logic does what the conventions say.
- **Unannounced steps (R1).** Steps upward by about 1.5 times or more (1.0 -> 1.5-2.0, 1.1 ->
  1.7-2.0, ...) leave the loop tracking at the second harmonic with lock high, as R1 found; the
  monitor's window ends it (r1_wrong_lock_cycles, at most 5028 cycles = 2.5 us) and the loop
  relocks at one period; no lock ever rises at a wrong period. Smaller steps end in loss of lock
  (8 equal decisions) and a quick relock, or in tracking at one period that the monitor restarts
  all the same (a 3 % change). The worst relock, 1.5 windows after a 5 % step, is set by the
  window, as the row's bound says.
- **Range (R4).** Every input from 0.85 to 0.99 GHz ends in TOO_SLOW, every one from 2.01 to
  2.2 GHz in TOO_FAST, with lock low; none in BAND_FAIL. The line reaches all of them: a scratch
  run of `modellib.range_run` on the ss and ff tables of these runs (0.85, 0.95, 0.98, 0.99, 2.01,
  2.05, 2.2 GHz) shows each one locking at one period in 24.9-29.0 cycles (ff 0.85 GHz: band 3,
  F = 23; ss 2.2 GHz: band 0, F = 17), then the monitor's first window raising the error and
  dropping lock at 2.585 us. So "lock or error by cycle 30" holds by the lock, the error comes
  with the window, and a failed band search (R4's case at 0.91 GHz, ff) no longer arises in this
  range: a bring-up test at 0.9 GHz will see TOO_SLOW after the window, not BAND_FAIL. No input
  from 1.0 to 2.0 GHz raises an error (the count at 1.0 GHz is 853.3, at 2.0 GHz 1706.7, against
  849 and 1711).
- **R6.** The static phase error at ss from 1.95 to 2.0 GHz is at most 2.04 % of T (band 0, R 20
  at 1.995 GHz), against the 6 % row; the target lies at least 26 % of T inside codes 2-29. The
  transistor loop at ss, 2.0 GHz gave 1.27-2.26 % over its runs (doc/logic_loop.md).
- **R8.** Drifting ±15 %, the codes stay inside 8-29 at every grid frequency and corner; the supply
  ramp at 1.39 GHz ss moves the code by 2. No loss of lock.

![relock on the model, ss table](plots/relock_ss.png)

`doc/plots/relock_ss.png`: `python3 plots/relock.py
build/signoff/model_ss/spec/model/ss/model_table.json --what ...` from the ss run above; left, an announced
1.0 -> 2.0 GHz step; right, the unannounced 1.0 -> 2.0 GHz step held at two periods until the
monitor restarts.

### Tracking modes

`signoff sim signoff/boodle.toml model --corner ss -j 1 --out build/sim_model_ss` at commit
cb6a5cb (branch `modes`, 2026-12-21 17:12-17:18, 339.8 s wall, the machine shared): every row
met, every figure of the table above the same as CI run 2f992f8 printed at ss (relock_cycles
26.875, relock_unannounced_cycles 7278.75, r6_phase_error_pct 2.0358, all failures, wrong locks
and losses 0, device_evals_m 24.3423), and the tracking modes (% of T; % of the delay per µs):

| ss | m0 | m1, N = 1 | m1, N = 2 | m1, N = 3 | m2 |
|---|---|---|---|---|---|
| dither_pct_*_1g | 3.821 | 3.821 | 3.821 | 3.821 | 0 |
| drift_pct_us_*_1g | 1002.2 | 673.2 | 240.9 | 88.0 | 0 (frozen_span_pct_1g 5.04) |
| dither_pct_*_2g | 3.598 | 3.598 | 3.598 | 3.598 | 0 |
| drift_pct_us_*_2g | 1898.1 | 980.0 | 575.1 | 178.2 | 0 (frozen_span_pct_2g 3.26) |

The modes took 12 s of the bench's 154 s of model runs (84 s in CI 2f992f8 without them; the
machine was shared with other helpers' runs).

The same figures at tt and ff on the tables of CI run 2f992f8 (a scratch driver of the bench's
`modes()`), with the transistor loop's dither for comparison: doc/logic_loop.md, "Tracking
dither". The verify's move now counts as the first update of a run, as in the logic (failure note
`model_lol_verify_run`); the bench's other figures on the three tables of CI run 2f992f8 are the
ones that run printed (scratch runs of announced, unannounced, range, R6 and R8 drift at commit
cb6a5cb).

## Not done, and what the model leaves out

- `loop.model_error_pct` is wired into `benches/loop.py` through benches/agreement.py, which the S5
  bench uses too (doc/logic_loop.md, "The model against the transistors"). `simulate`'s START
  takes the dither's phase as well: (band, code, last, run), the last tracking decision and how
  many equal ones ended with it.
- No metastability in SMP (the flop reads an fb edge at the aperture as late) and no noise in the
  bench's figures (`blocks.early` takes `noise_ps` for the cocotb bench and later runs).
- An edge in flight keeps the code it was launched with; the glitch bench measured what a
  one-bit step does to a pulse in flight (datasheet, line section).
- The logic's and LDRV's delays are the architecture's budgets (150 ps, 40 ps), not measured.
- TCTRL's rst_dcdl clears the line at ck + d_launch; its real delay (63-98 ps at ss) moves no
  decision (an edge that leaves the line after the decision edge reads late either way).
