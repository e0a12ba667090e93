# BOODLE datasheet: the register map and the logic's pins

The logic (`rtl/boodle_ctrl.sv`) has an APB slave in the `pclk` domain: `paddr[3:0]` is a byte
address of 32-bit slots (four registers), data 16 bits, no wait states (no `pready`: always
ready). `pclk` is specified at 100 MHz (parameter `PCLK_KHZ`, default 100000), asynchronous to the
input clock; the frequency monitor's window limits are computed from it at elaboration.

## Pins of boodle_ctrl

Inputs, in order: `clk_sar restart early pclk presetn psel penable pwrite paddr[3:0] pwdata[15:0]
retune_pin`. Outputs, in order: `prdata[15:0] scode[31:0] band[1:0] track oe oe_clr retune lock
range_err pslverr`.

- `retune_pin`: the SoC's DVFS controller raises it, changes the frequency, and drops it; the loop
  stays flushed with the output gate shut while it is high and acquires from its fall (project
  conventions, "Timing of a step").
- `retune` = `retune_pin | CTRL.RETUNE | oneshot` (conventions, "Restart sources"): two levels and
  the one-shot (a `clk_sar` flop, high from one rising `clk_sar` to the next), which carries a
  CTRL.RESTART write, a loss of lock, the frequency monitor's restarts, the clock's return after
  NO_CLOCK, and leaving manual mode without a verified lock.
- `lock`: the sequencer's lock and no monitor error (TOO_SLOW, TOO_FAST, NO_CLOCK).
- `range_err`: BAND_FAIL, VERIFY_FAIL, TOO_SLOW, TOO_FAST or NO_CLOCK. `lock` and `range_err`
  never hold together.
- `oe` = the `oe` register and not `restart`; `oe_clr` = reset or NO_CLOCK (until the `clk_sar`
  edge that takes the clock's return, at which `oe` and `lock` drop; not at all once a restart
  after NO_CLOCK's count has served the return, design review U4).
- `pslverr`: high in the access phase (`psel` and `penable`) of an access to an unmapped address or
  a write to a read-only register (CODE, FREQ); such an access changes nothing and reads 0.
  `prdata` is 0 outside read accesses.

## Registers

| address | name | bits | access | reset | field |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | W1 (reads 0) | 0 | RESTART: a write of 1 restarts acquisition (a one-shot on `retune`) |
| | | 1 | RW | 0 | RETUNE: announced frequency change; 1 holds the loop flushed, acquisition starts at its fall |
| | | 3:2 | RW | 0 | MODE: 0 continuous ±1 tracking; 1 an update every 2^N decisions; 2 frozen at the lock code; 3 manual |
| | | 6:4 | RW | 2 | N: for MODE 1, the code moves once every 2^N decisions, by the sign of their sum (N = 0 reads as 1) |
| | | 8:7 | RW | 0 | MAN_BAND: the band held in manual mode |
| | | 13:9 | RW | 24 | MAN_CODE: the code held in manual mode |
| | | 15:14 | RO | 0 | reserved, read 0 |
| 0x4 | STATUS | 0 | RO | 0 | LOCK |
| | | 1 | RO | 0 | ACQ: acquiring (band search, SAR or verify) |
| | | 2 | RO | 0 | RANGE_ERR |
| | | 7:3 | RO | 0 | error kinds, one bit each: 3 TOO_SLOW (monitor count below 1.0 GHz), 4 TOO_FAST (above 2.0 GHz), 5 BAND_FAIL (the SAR ended outside codes 2 to 29 of the band that the band search picked; F = 30 in band 0, 1 or 2 reacquires once first, as a failed verify), 6 VERIFY_FAIL (verify failed twice), 7 NO_CLOCK |
| | | 11:8 | RO, cleared by a write | 0 | LOL_COUNT: losses of lock since the last write to STATUS, saturating at 15 |
| | | 12 | RO | 0 | TRACK |
| | | 15:13 | RO | 0 | reserved, read 0 |
| 0x8 | CODE | 4:0 | RO | 24 | code, read through a synchroniser (Gray code: valid within one step while tracking) |
| | | 6:5 | RO | 1 | band |
| | | 15:7 | RO | 0 | reserved, read 0 |
| 0xC | FREQ | 15:0 | RO | 0 | the frequency monitor's count: `clk_sar` rising edges in the last window of 256 `pclk` cycles; f_in = 3 · FREQ · f_pclk / 256 |

A write to STATUS clears LOL_COUNT and changes nothing else. A read of an unmapped address returns 0
with `pslverr`; a write to CODE, FREQ or an unmapped address changes nothing, with `pslverr`.

Details of the fields (the RTL's choices where the table is short; the logic chapter,
doc/logic_loop.md, gives the reasons):

- A CTRL write writes every field at once: software keeps the fields it does not mean to change
  (read, modify, write). RESTART may share a write with new MODE and MAN_* values (bring-up: MODE 3
  with RESTART gives acquisition's restart, then the manual code).
- The fields MODE, N, MAN_BAND and MAN_CODE reach the `clk_sar` domain through two flops and a
  third that must agree with the second, so a write lands whole; it acts from the fifth `clk_sar`
  edge after the write. RETUNE goes to the `retune` pin at once; RESTART reaches the `clk_sar`
  domain through a four-phase handshake and raises the one-shot at the third `clk_sar` edge after
  the write; requests that meet a busy handshake are merged, never lost.
- MODE 1: decisions are summed (early +1, late −1) over a window of 2^N; at its end the code moves
  by one in the sum's direction, and a zero sum holds it. MODE 2: the code stays where it is (at
  lock: the lock code R); MODE 2 chosen while tracking freezes the current code, with no jump.
  MODE 3 while tracking: the code walks to MAN_CODE one step a `clk_sar` edge (one `scode` bit a
  step) and holds, with `lock`, `track` and `oe` kept. A MAN_BAND other than the band in use loads
  behind a shut gate (design review U3): at one `clk_sar` `oe` falls and the code freezes for a
  whole step (OBUF's falling-edge flops shut the gate); at the next `track` falls for one
  acquisition step, in which MAN_BAND and MAN_CODE load together while `rst_dcdl` empties the
  line; then `track` rises for a step with the gate still shut; then `oe` rises. `lock` is not
  changed by it; the same order applies in manual mode entered outside tracking. Back to MODE 0 or 1,
  tracking goes on from there (push runs). MODE 3 outside tracking (acquiring or halted on a range
  error): at the next `clk_sar` the manual band and code load at once (the line is idle), `track`
  and `oe` rise, `lock` stays low; leaving MODE 3 from there restarts acquisition. A mode change
  while tracking starts a new window and a new run of equal updates.
- Loss of lock (modes 0 and 1 only): 8 equal code updates in a row (the verify's move counts as the
  first), or an update up at code 31 or down at code 0. In MODE 0, when the first four updates after
  lock (the verify's move first) are all equal, lock is lost at the fourth (design review U6: at a
  true lock the code R reads early and R + 1 may flip under noise, but R + 2 reads late). In MODE 1
  an update is a window's move (eight always: a window's move can follow drift four times in a
  row); a zero sum starts the run again. No loss of lock in modes 2 and 3 (design review T4).
- ACQ is high from reset or restart to lock or a range error (also after a failed verify, and
  after F = 30 in band 0, 1 or 2, which reacquires as a failed verify does).
- LOL_COUNT counts the sequencer's losses of lock, the frequency monitor's restarts while locked
  (an unannounced step), and the clock's return after NO_CLOCK when it is taken while locked
  (counted at the return, in the `clk_sar` domain).
- CODE's band is Gray-coded too (band 1 → 2 changes one bit); band and code move together only in
  acquisition and manual loads, where a read may mix old and new.

## Monitors (pclk domain)

- **Frequency monitor.** `clk_sar` drives a 16-bit Gray-coded counter; `pclk` samples it through
  two flops and, every 256 `pclk` cycles, takes the difference as FREQ. At 100 MHz, 1.0 GHz reads
  853.3 and 2.0 GHz 1706.7 on average, ±2 counts from quantisation and synchronisation. FREQ is
  written at every window's end; the monitor judges only a **clean** window: one that is not the
  first after reset, during which no restart source was seen (`retune_pin` through two `pclk`
  flops, CTRL.RETUNE, a one-shot request of its own, a loss of lock, and every restart that TCTRL
  took: a `clk_sar` flop toggles at each `clk_sar` edge with `restart` high and reaches `pclk`
  through two flops, so a `retune_pin` pulse shorter than a `pclk` period is never missed, design
  review U1), NO_CLOCK was low, and every `pclk` cycle saw a `clk_sar` edge (a clock stopping
  inside the window leaves it unjudged, design review U2).
- While locked, a clean window whose count differs from the reference by more than 3 %
  (100 · |count − ref| > 3 · ref) restarts acquisition (a one-shot, design review R1, S3). The
  reference, taken as `lock` rises: the last clean window, when one ended since the last restart
  source (so a step during acquisition is caught), else the first clean window to end after the
  rise (so an announced change is never judged against the old frequency).
- A clean window's count below the 0.995 GHz point (849) is TOO_SLOW, above the 2.005 GHz point
  (1711) TOO_FAST: `range_err` with that kind and `lock` low while it lasts (the sequencer may
  still track). A clean window back inside after one outside restarts acquisition (a one-shot). A
  restart that TCTRL takes clears TOO_SLOW and TOO_FAST and raises no such restart (U2).
- **Activity monitor.** No `clk_sar` edge for 16 `pclk` cycles (the counter is held while
  `retune_pin` or CTRL.RETUNE is high: a held flush stops `clk_sar`): `lock` falls, NO_CLOCK and
  `range_err` rise, `oe_clr` shuts OBUF's gate at once; with the synchroniser, 20 `pclk` cycles
  after the last edge. When edges return, the second `clk_sar`
  edge takes a one-shot restart (design review R5), dropping `lock` and `oe`; from that edge
  NO_CLOCK leaves the pins, and the STATUS bit clears two to three `pclk` cycles later. A restart
  that TCTRL took at a later `clk_sar` count than the one `pclk` saw as NO_CLOCK latched serves the
  return instead (design review U4): `presetn` released before the input clock runs, the ordinary
  bring-up order, latches NO_CLOCK, and the release flush that follows the clock's first edges is
  that restart, so no second acquisition follows and NO_CLOCK never reaches the pins; with the
  synchroniser NO_CLOCK can latch 20 to 30 ns after the clock started (V5).
