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
- `pslverr`: high in the access phase of an access to an unmapped address or a write to a
  read-only register (CODE, FREQ); such an access changes nothing and reads 0.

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
| | | 7:3 | RO | 0 | error kinds, one bit each: 3 TOO_SLOW (monitor count below 1.0 GHz), 4 TOO_FAST (above 2.0 GHz), 5 BAND_FAIL (the SAR ended outside codes 2 to 29 of the band that the band search picked), 6 VERIFY_FAIL (verify failed twice), 7 NO_CLOCK |
| | | 11:8 | RO, cleared by a write | 0 | LOL_COUNT: losses of lock since the last write to STATUS, saturating at 15 |
| | | 12 | RO | 0 | TRACK |
| | | 15:13 | RO | 0 | reserved, read 0 |
| 0x8 | CODE | 4:0 | RO | 24 | code, read through a synchroniser (Gray code: valid within one step while tracking) |
| | | 6:5 | RO | 1 | band |
| | | 15:7 | RO | 0 | reserved, read 0 |
| 0xC | FREQ | 15:0 | RO | 0 | the frequency monitor's count: `clk_sar` rising edges in the last window of 256 `pclk` cycles; f_in = 3 · FREQ · f_pclk / 256 |

A write to STATUS clears LOL_COUNT and changes nothing else. A read of an unmapped address returns 0
with `pslverr`; a write to CODE, FREQ or an unmapped address changes nothing, with `pslverr`.

## Monitors (pclk domain)

- **Frequency monitor.** `clk_sar` drives a Gray-coded counter; `pclk` samples it through two flops
  and, every 256 `pclk` cycles, takes the difference as FREQ. At 100 MHz, 1.0 GHz reads 853.3 and
  2.0 GHz 1706.7 on average, ±2 counts from quantisation and synchronisation. While locked, a window
  whose count differs from the one latched at lock by more than 3 % restarts acquisition (a
  one-shot, design review R1, S3). A count below the 0.995 GHz point (849) is TOO_SLOW, above the
  2.005 GHz point (1711) TOO_FAST: `range_err` with that kind, `lock` low.
- **Activity monitor.** No `clk_sar` edge for 16 `pclk` cycles: `lock` falls, NO_CLOCK and
  `range_err` rise, `oe_clr` shuts OBUF's gate at once; when edges return, NO_CLOCK clears and a
  one-shot restarts acquisition (design review R5).
- While `retune` is high (an announced change) the monitors judge nothing, and the lock count is
  latched anew at each lock.
