# BOODLE design conventions

How the blocks are drawn, netlisted, timed against each other and simulated. The limits are the
specification's; the blocks, ports and budgets are the architecture's. This page fixes what those
leave to the implementation.

## Devices and drawings

- ASAP7 low-threshold FinFETs only: `nmos_lvt`, `pmos_lvt`, `l=20n`, size by `nfin` (an integer).
  Device names start with `N` (the kit's BSIM-CMG model is an OSDI device).
- Leaf blocks are xschem schematics `cells/NAME.sch` with a symbol `cells/NAME.sym`, drawn with the
  project's symbols `cells/devices/nfet.sym` and `pfet.sym` (pins d g s b) and xschem's stock pins,
  labels and capacitors. Nets are joined by labels (`lab_pin`) or wires. Every device carries a `why`
  attribute, shown beside it, giving the reason for its size. Leaf blocks are flat (transistors,
  capacitors, resistors only): a child schematic would be netlisted into every parent, and signoff's
  cell list would then hold duplicate subcircuits.
- `make netlists` writes `build/cells/NAME.spice` with xschem (`-n -s -q -x`, `cells/xschemrc`, top level
  as a `.subckt`). Netlists are built, not committed.
- Ports are in the architecture's order (its table "Blocks, ports and first-cut budgets"), supplies
  `vdd vss` last. A bus `scode[31:0]` expands MSB first: `scode[31] ... scode[0]`.
- The levels above the leaves are hand-written SPICE in `spice/`: `dcdl.spice` (32 cells) and
  `boodle_core.spice` (the IP: every analog block). Benches `.include` them after `$SIGNOFF_NETLIST`.

## Loads and spreads

- Every net carries `{wire_ff*1e-15*c_spread}` F to `vss`. The block that drives a net carries its
  wire load (internal nets and outputs); an input port is loaded by its driver. Nets driven by a
  bench source or by the logic's bridges get theirs in the bench deck.
- Every ideal resistor is `{VALUE*r_spread}`, every ideal capacitor `{VALUE*c_spread}` (the 20 fF
  output load and the 30 fF pad included).
- Mismatch (`line_mm`): a bench adds `delvtrand` to every `N` device line of the netlist it was given,
  drawn from a seeded normal of `vt_sigma_mv`. Schematics carry no mismatch.
- Doubled wire loads (`make wire2x`, `signoff run signoff/boodle.toml -D wire=2`): the header
  includes spice/wire_x2.spice after the corner's parameters, which sets `wire_ff` to 0.3 fF. A
  corner with a `wire_ff` other than 0.15 fF would not be doubled by it, so such a run stops.
  `benches/wire_table.py --x1 RUN --x2 RUN --name1 NAME --name2 NAME` writes doc/wire_loads.md from
  both runs' `spec/values.csv` and `report.json`, with the limits from signoff/boodle.toml and the
  locked file it includes. It reads each run's wire load from its own decks' headers and requires
  the cells' netlists of the two runs to be equal. It stops on a line of values.csv it cannot read,
  a row missing from a run without a reason, a missing corner or point, a value at a point the row
  does not hold at, a unit that differs from the row's, or a corner whose `wire_ff` is not 0.15 fF,
  and exits non-zero after writing when a row measured at 1x gave no value at 2x. With `--partial`
  the 2x side may be the folders of some `signoff sim ... -D wire=2` runs, and rows they do not
  cover are marked "not run".

## Timing of a step

`ck` is RX's output; T its period; t = 0 at the rising `ck` edge that starts C1. `d` is TCTRL's delay
from `ck` (≤ 20 ps at ss); `clk_edge` and the falling edge of `sample_range` have the same `d` within
3 ps. The falling `sample_range` edge at T + d is the **decision edge** in both modes.

| signal | acquisition (`track` = 0) | tracking (`track` = 1) |
|---|---|---|
| `clk_edge` | `ck`'s high phase of C1 only: [0, T/2] + d | `ck`, every cycle |
| `sample_range` | [0, T] + d: from the launch edge to the next rising `ck` | [T/2, T] + d: falling `ck` of C1 to rising `ck` of C2 |
| `smp_en` | [0, 2.5T] | [T/2, 1.5T] |
| `rst_dcdl` | [T, 2T]: all of C2 | 0 |
| `rst_dff` | [2.5T, 3T]: second half of C3 | [2.5T, 3T] |
| `clk_sar` | rises at 2.5T (falling `ck` of C3), falls at 3.5T | the same |

- SMP gates `fb` with a latch-based clock gate (the latch is transparent while `fb` is low), so `smp_en`
  may move while `fb` is high without a glitch. `early = 1` means the edge launched in C1 came back
  before the decision edge (line plus replica under one period): the code must grow.
- `early` holds from its decision until the next C1: SMP's output latch closes when `rst_dff` rises,
  and the sampler flop is reset only after a delay in its reset path, so the logic's capture at
  `clk_sar` (after its own clock tree) still reads the decision (design review, second round, case 1).
- The logic's flops take `early` and `restart` at the rising `clk_sar`; the new `scode`/`band` reach
  the cells (logic ≤ 150 ps, LDRV ≤ 40 ps) while `ck` is low, before the next C1.
- `track` is taken by TCTRL at the next rising `ck` of C1.
- Start-up: while `rstn` is low, TCTRL holds `clk_edge`, `sample_range`, `smp_en`, `clk_sar` and `restart`
  low and `rst_dcdl`, `rst_dff` high. `rstn` is synchronised by two `ck` flops (the sequencer, 2 cycles);
  C1 of step 1 starts at the next rising `ck`. The logic is reset by the same release (`presetn`).
- `retune` (a level) is synchronised by two `ck` flops. On its synchronised rising edge TCTRL raises
  `restart` (a level) and holds the ÷3 counter: the line keeps running for two cycles (H1, H2) while
  the logic's `oe` output (`oe` register and not `restart`) shuts OBUF's gate through its two
  falling-edge retiming flops. Then the flush (F): `rst_dcdl` and `rst_dff` high, `clk_edge` low, and
  a `clk_sar` rising edge at the first flush cycle's falling `ck`, at which the logic sees `restart`
  and returns to band search's start (band 1, code 24; `track`, `oe`, `lock` low). **The flush is
  held while the synchronised `retune` is high** (design review T3): the loop stays flushed, the gate
  shut, for as long as the DVFS controller or software holds `retune`, and `clk_sar` may stay high
  through a held flush (one rising edge). The first synchroniser flop reads the fall at the next
  rising `ck`; the cycle that follows, in which the second flop still reads it high, is the last
  flush cycle; `restart` falls at its end and C1 of step 1 follows: 2 cycles plus the fall's phase
  (0 to 1 cycle) from `retune`'s fall to step 1 (TCTRL's `retune_fall_to_step1_cycles`). Relock
  counted from `retune`'s fall: 2 + 23.5 = 25.5 cycles plus the phase, within the architecture's
  26.5 (its synchroniser 2 and flush 1 overlap by one cycle here).
- **Restart sources** (the logic's `retune` output, design review T3). `retune = retune_pin | CTRL.RETUNE
  | oneshot`. The pin and the register bit are levels: raise, change the frequency, drop; acquisition
  starts at the fall. The one-shot sources (a CTRL.RESTART write, loss of lock, the frequency
  monitor, the clock's return after `no_clock`) each drive `oneshot` high from one rising `clk_sar`
  to the next (three input cycles in a running step; when TCTRL's hold has begun, up to the flush's
  `clk_sar` edge, at which the logic also sees `restart`), which TCTRL's synchroniser always
  catches; so no source can hold `retune` high for another, and a level held high only delays the
  start to its own fall. The clock's return raises no one-shot when a restart that TCTRL took after
  the count at which `no_clock` latched has served it (design review U4: `presetn` released before
  the input clock runs, the release flush is that restart). Every restart that TCTRL takes is
  reported to the `pclk` domain (design review U1), where it is a restart source of the monitors
  like the levels, so a `retune_pin` pulse shorter than a `pclk` period is never missed there.
- `oe_clr` clears OBUF's flops at once, for reset and `no_clock` only: until the `clk_sar` edge
  that takes the clock's return, and not at all once a restart has served it (U4). The clock's
  return taken while locked counts as a loss of lock (LOL_COUNT) at the return. While `retune` is
  high, or a restart that TCTRL took is reported, the monitors judge nothing (an announced change
  may stop or move the clock); nor do they judge a window in which a `pclk` cycle saw no `clk_sar`
  edge (design review U2: a clock stopping inside the window).

## The logic's sequence (at each rising `clk_sar`)

1. Band 1, code 24 (set under reset). Early: band 2, else band 0.
2. Early: band + 1 (2 → 3, 0 → 1), else band stays. SAR trial code 16.
3. to 7. SAR bits 4 to 0, MSB first: keep the bit when early; set the next trial bit.
8. Final code F = R − 1 (R the SAR result, the largest early code: F is early by at least one LSB;
   second review, case 4). F outside codes 2 to 29 in band 3 (too slow) or band 0 (too fast) is
   `range_err`. The verify step runs at F; early: `lock`, `track` and `oe` rise; late: acquisition
   restarts, and a second failed verify is `range_err`. F = 30 in band 0, 1 or 2 is no range
   error: band search judged code 24 late in that band, so no one input frequency gives R = 31
   there, and the input slowed during acquisition (an unannounced step, design review R1); the
   SAR's end counts as a failed verify (acquisition restarts at step 1; after one failed verify
   it is BAND_FAIL). No constant frequency takes this path: at one frequency the sequence of
   steps and codes is unchanged.
9. Tracking: early: code + 1, late: code − 1; `scode` is a 32-bit thermometer register
   (`scode[i] = 1` for i ≥ code) shifted by one bit a step. Code k enters at cell k and passes k + 1
   cells. Loss of lock (modes 0 and 1): 8 equal code updates in a row, or the code at 31 pushed up
   or at 0 pushed down; in MODE 0 also the fourth update after lock when it equals the three before
   it (the verify's move the first; design review U6). Only the code moves with the output gate
   open: the band changes in acquisition (`oe` low), at a restart, and in MODE 3 behind a shut gate
   (`oe` low a whole step, then one acquisition step that loads the band while `rst_dcdl` empties
   the line, then `track`, then `oe`; design review U3, doc/registers.md).

## Simulation

- Benches are command benches in `benches/` (Python, `benches/common.py`), run by
  `signoff sim signoff/boodle.toml BENCH --corner tt` while designing and by `signoff run` in CI.
  They include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, work in `$SIGNOFF_DIR`, run ngspice one thread a
  run, read the log (ngspice aborts with exit code 0) and exit non-zero on any failure.
- signoff starts a bench in the project's root with the corner in the environment
  (`SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_<PARAM>`), the corner's header
  (models, `.temp`, `.param` lines) and the netlists of the cells the bench lists. A bench prints
  its figures as `name = number`, and any failed simulation, error line in a log or figure that
  cannot be measured makes it exit non-zero.
- `.option method=trap`; the largest time step is set per bench (50 steps a cycle at least for
  frequency, 200 for jitter).
- A pad is driven from an ideal source through `{50*r_spread}` Ω with `{30e-15*c_spread}` F at the pad.
  The spine stand-in (`spine`, bench only) is 20 fF at `clk_out` and three repeaters of OBUF's driver,
  the last into 5 fF.
