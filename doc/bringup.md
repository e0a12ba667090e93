# BOODLE datasheet: the bring-up code

The bring-up code (`sw/`) is a small C++17 library with a C interface. It programs BOODLE's
registers over the SoC's APB, starts acquisition, waits for lock by a counted number of status
polls, changes the input frequency at run time by the announced `retune` sequence, reads status,
band and code, and reports each error kind by name. It owns no bus, clock or timer: the SoC gives
it four callbacks (read, write, wait a number of `pclk` cycles, change the input clock). The same
code runs in firmware and, through ctypes, in the cocotb bench `bringup`.

| file | what it holds |
|---|---|
| `sw/boodle_bringup.h`, `sw/boodle_bringup.cpp` | the C interface and its implementation |
| `sw/boodle_regs.toml` | the register map: the one description of addresses and fields |
| `sw/gen_regs.py`, `sw/boodle_regs.h` | the generator and the header it writes (committed) |
| `sw/bringup.py` | the ctypes binding (the bench's and the unit tests') |
| `tb/test_bringup.py`, `benches/bringup.py`, `tests/cases/bringup.csv` | the bench |
| `tests/unit/test_bringup_api.py`, `tests/unit/test_bringup_regs.py` | unit tests, no simulator |

`make sw` builds `build/sw/libboodle_bringup.so` with `g++ -std=c++17 -O2 -fPIC -Wall -Wextra`
(`SWDIR=...` moves it). `make regs` writes `sw/boodle_regs.h` again from the description.

## 1. Bring-up as a user meets it

1. Fill a `boodle_bus` with the callbacks and a context pointer. `read`, `write` and `wait` are
   needed by every call; `set_freq` by `boodle_retune` only.
2. `boodle_init(bus, mode, n)` clears LOL_COUNT (a STATUS write), then writes CTRL with the
   tracking mode, N, RETUNE low, the manual fields kept and RESTART high, which restarts
   acquisition. It reads CTRL back and reports a bus error if the word differs.
3. `boodle_wait_lock(bus, max_polls, poll_pclk, &polls)` reads STATUS, then again after every
   `poll_pclk` cycles, at most `max_polls` times. It returns `BOODLE_OK` once LOCK (with no
   RANGE_ERR) has held on every poll over `BOODLE_SETTLE_PCLK` (576) `pclk` cycles, or the error
   kinds once the same RANGE_ERR kinds have held as long. Neither within the polls gives
   `BOODLE_E_TIMEOUT`; `polls` returns the STATUS reads made.
4. `boodle_read_status(bus, &st)` reads STATUS, CODE and FREQ and splits the fields.
   `boodle_freq_khz(st.freq, pclk_khz)` gives the input frequency from FREQ.
5. For a new frequency, `boodle_retune(bus, f_khz, max_polls, poll_pclk, &polls)` (section 3).
6. For a manual band and code (bring-up of the line by hand), `boodle_set_manual(bus, band,
   code)` writes MODE 3 with MAN_BAND and MAN_CODE, N kept, and reads CTRL back. Outside tracking
   the logic loads them at the next `clk_sar` edge; while tracking the band loads at once and the
   code walks one step an edge. `boodle_init` leaves manual mode and acquires again.

The settle span is two monitor windows (256 `pclk` cycles each) and 64 cycles. The logic's
acquisition locks within 30 input cycles, before its frequency monitor has judged the input: the
window open at a restart is not judged, so the first verdict comes with the next window, within
two windows. At 0.9 GHz the loop locks at one period, and TOO_SLOW drops the lock some 5 µs later.
A lock is therefore taken only once it has held through the span. A range error must hold as
long, so that an error left from before a restart (TOO_SLOW until a clean window inside, BAND_FAIL
until TCTRL's flush) is not reported. When the kinds change, the span starts again. The restart that
`boodle_init` makes drops the lock for some tens of input cycles (the one-shot, TCTRL's hold and
flush, at most 30 cycles of acquisition), less than a poll's interval of 16 `pclk` cycles, so the
polls often do not see it; the lock reported is the one that holds through the span. At
`pclk` = 100 MHz with the defaults (`BOODLE_POLL_PCLK` 16, `BOODLE_MAX_POLLS` 256), a lock is
reported after 37 polls, about 6.9 µs, and the polls cover some 4,100 `pclk` cycles of waits.

## 2. The C interface

Every call takes the bus first and returns an `int`: 0, a set of error kinds, or a negative error.
A call with a bad argument returns `BOODLE_E_ARG` before any callback is called: no register is
read or written, no time passes. `boodle_last_error()` gives the calling thread's message of its
last call (for example `boodle_retune: bad argument: 900000 kHz outside 1000000 to 2000000 kHz`).

| function | does | results | bad arguments |
|---|---|---|---|
| `boodle_init(bus, mode, n)` | STATUS write; CTRL = MODE, N, MAN_BAND and MAN_CODE kept, RESTART; CTRL read back | OK, E_BUS | mode over 2 (3, manual, never locks), n over 7 |
| `boodle_wait_lock(bus, max_polls, poll_pclk, *polls)` | counted STATUS polls (section 1) | OK, kinds, E_TIMEOUT, E_BUS | poll_pclk 0 or over 576; max_polls under the polls that span 576 cycles (37 at 16) |
| `boodle_retune(bus, f_khz, max_polls, poll_pclk, *polls)` | the announced change (section 3), then `boodle_wait_lock` | OK, kinds, E_TIMEOUT, E_SOC, E_BUS | f_khz outside 1,000,000 to 2,000,000; no `set_freq`; the polls as above |
| `boodle_set_manual(bus, band, code)` | CTRL = MODE 3, MAN_BAND, MAN_CODE, N kept; CTRL read back | OK, E_BUS | band over 3, code over 31 |
| `boodle_read_status(bus, *st)` | STATUS, CODE, FREQ into `boodle_status` | OK, E_BUS | st NULL |
| `boodle_read_reg(bus, addr, *value)` | one register | OK, E_BUS | an address that is no register; value NULL |
| `boodle_write_reg(bus, addr, value)` | CTRL or STATUS | OK, E_BUS | no register; CODE or FREQ (read-only); value over 16 bits |
| `boodle_freq_khz(freq, pclk_khz)` | 3 · FREQ · f_pclk / 256, rounded | kHz | |
| `boodle_result_name(result)` | the result's name (section 4) | text | |
| `boodle_last_error()` | this thread's message of its last call | text | |

Every call also refuses a NULL bus and a bus without `read`, `write` or `wait` (E_ARG). The
callbacks return 0 on success:

| callback | does | a non-zero return |
|---|---|---|
| `int read(ctx, addr, *value)` | one APB read | E_BUS (the bench returns it on `pslverr`) |
| `int write(ctx, addr, value)` | one APB write | E_BUS |
| `int wait(ctx, pclk_cycles)` | returns after that many `pclk` cycles | E_BUS |
| `int set_freq(ctx, f_khz)` | changes the input clock, returns once it runs at the new frequency | E_SOC (RETUNE is dropped before the return) |

`boodle_status` holds `status` (the word read), `lock`, `acq`, `range_err`, `kinds`, `lol_count`,
`track`, `band`, `code` and `freq`.

## 3. The run-time frequency change

`boodle_retune` checks its arguments, reads CTRL and then:

1. writes CTRL with RETUNE high (RESTART low, the other fields kept): the logic's `retune` output
   rises at once, TCTRL holds and flushes the loop within five input cycles, and `oe` is low;
2. waits `BOODLE_RETUNE_HOLD_PCLK` (2) `pclk` cycles, 20 input cycles at 1.0 GHz, so that the
   flush is held before the clock moves;
3. calls `set_freq(ctx, f_khz)`;
4. writes CTRL with RETUNE low, also when `set_freq` failed (then E_SOC is returned);
5. waits for lock as `boodle_wait_lock` does.

While RETUNE is high the frequency monitor judges no window and the activity monitor does not
count, so a stopped clock during the change raises nothing. Acquisition starts from RETUNE's fall.

## 4. Results and error kinds

The error kinds are the STATUS bits, so a result may hold several (`too slow, band search
failed`).

| result | value | name | the logic raises it when (doc/registers.md) |
|---|---|---|---|
| `BOODLE_OK` | 0 | ok | |
| `BOODLE_TOO_SLOW` | 0x08 | too slow | a clean monitor window counts under the 0.995 GHz point |
| `BOODLE_TOO_FAST` | 0x10 | too fast | a clean window counts over the 2.005 GHz point |
| `BOODLE_BAND_FAIL` | 0x20 | band search failed | the SAR ends outside codes 2 to 29 of the band chosen |
| `BOODLE_VERIFY_FAIL` | 0x40 | verify failed twice | the verify step is late twice |
| `BOODLE_NO_CLOCK` | 0x80 | no clock | no `clk_sar` edge for 16 `pclk` cycles |
| `BOODLE_E_ARG` | −1 | bad argument | |
| `BOODLE_E_BUS` | −2 | bus error | a callback failed, or CTRL read back wrong |
| `BOODLE_E_TIMEOUT` | −3 | no lock within the polls | neither lock nor an error held within `max_polls` |
| `BOODLE_E_SOC` | −4 | the SoC's clock change failed | `set_freq` returned non-zero |

The line reaches one period from 0.85 to 2.2 GHz (doc/model.md, R4, on the ss and ff tables), so an input
at 0.9 GHz is reported as `too slow` and one at 2.2 GHz as `too fast`, by the frequency monitor,
not as a failed band search. A band search fails only far outside the range (0.3 GHz: `too slow,
band search failed`) or when the decisions are wrong.

## 5. One register description

`sw/boodle_regs.toml` describes each register (address, whether a write is legal) and each field
(bits, access, reset), with the RTL's name for the address, the read word and each field's term in
it, and for CTRL the flop that each field's `pwdata` bits load. `sw/gen_regs.py` writes
`sw/boodle_regs.h` from it; the header's first lines say so and name the command. The C++ code
takes every address, mask and reset from the header. `tests/unit/test_bringup_regs.py` holds the
three equal:

- the header is the generator's output of the description;
- against `rtl/boodle_ctrl.sv`: each address localparam, the `prdata` case that returns each
  register's word, each field's place in the read word's concatenation (widths from the
  declarations), reserved bits read as zero, each CTRL field's `pwdata` slice and reset, the
  read-only and mapped address sets, and the monitor's window of 256 cycles;
- against doc/registers.md's register table: each field's bits, access and reset.

The RTL was not changed. `python3 -m pytest tests/unit` runs these and the interface's tests on a
scripted bus in Python (each bad argument with no callback called, each result and kind, the
counted polls, the retune sequence, a failed `set_freq`), about a second, no simulator.

## 6. The bench `bringup`

`benches/bringup.py` builds the library into the run folder (`make sw SWDIR=...`), measures the
corner's delay table once (`model.tables.measure`, as the bench `logic` does), and runs
`tb/test_bringup.py` under cocotb 2.1 and Icarus on `rtl/`. The loop around the logic is the
`logic` bench's (tb/loopenv.py and the `Env` of tb/test_logic.py): TCTRL and SMP emulated cycle
by cycle, every decision the model's (`model.blocks.early`) on the corner's table, `pclk` at
100 MHz. The C++ code is called through the binding in a `cocotb.task.bridge` thread. Its
callbacks run the APB master, a wait of `pclk` cycles and the clock change (TCTRL's period) on
the simulator's side through `cocotb.task.resume`. Every call uses the defaults (16 `pclk` cycles
a poll, 256 polls) unless the case names other polls. The bench prints `tests`, `failures` (missed
cases and listed cases that did not run), a `# MISS name: reason` line for each, each case's
figures, and its cost (`device_evals_m`, the table's). The protocol checks of the `logic` bench
apply to every case (thermometer code, lock and range_err never both high, `oe` low under restart).

The cases (tests/cases/bringup.csv, 24):

| case | run | expected |
|---|---|---|
| lock_1p0, lock_1p5, lock_2p0 | release at the frequency, `boodle_init`, `boodle_wait_lock` | OK; the lock pin high at one period (the model's loop delay 0.5 to 1.5 periods); `boodle_read_status`: LOCK, TRACK, no kind, band and code the logic drives (code within one step), FREQ within 10 MHz of the input |
| retune_2p0_1p2 | locked at 2.0 GHz, `boodle_retune` to 1.2 GHz, then back to 2.0 | OK both times; one `set_freq` each, made while `retune` and TCTRL's `restart` were high; lock at one period of the new frequency as above |
| manual_1p5 | locked at 1.5 GHz, `boodle_set_manual` band 2, code 10, 40 steps, then `boodle_init` and `boodle_wait_lock` | OK; the logic drives band 2, code 10, CODE reads them, TRACK high; then locked as above |
| range_0p9, range_2p2 | the input at 0.9 and 2.2 GHz (R4) | `too slow`, `too fast`; lock pin low, range_err high, the same kinds in STATUS |
| band_fail_0p3 | the input at 0.3 GHz | `too slow, band search failed` |
| band_fail_early, band_fail_late | 1.5 GHz, every decision forced early (band 3, F = 30) or late (band 0, F = −1) | `band search failed` |
| verify_fail | 1.5 GHz, every verify decision forced late | `verify failed twice` |
| no_clock_release | no clock from the release (R5), then the clock at 1.5 GHz | `no clock`; then OK at one period |
| no_clock_locked | locked at 2.0 GHz, the clock stopped, then back at 1.3 GHz | `no clock`; then OK at one period of 1.3 GHz |
| timeout_pin_held | `retune_pin` held high, `boodle_wait_lock` with 64 polls | E_TIMEOUT after exactly 64 polls and 64 STATUS reads; OK after the pin's fall |
| bad_* (10) | locked at 1.5 GHz: reads of 0x2 and 0x10, writes of CODE and FREQ, retune to 0.9 and 2.2 GHz, retune without `set_freq`, init in mode 3, manual band 4, `max_polls` 0 | E_ARG with a message naming the argument; no callback called, no simulated time passed; CTRL and STATUS the same; lock held, no restart |

Rows (signoff/boodle.toml): the locked row `bringup` (failures = 0 at tt), `bringup_ss` and
`bringup_ff` (the same on those corners' tables), `bringup_tests` (at least 24 cases ran, every
corner).

## 7. Results

Every case passes at every corner. Runs: signoff sim 389c78f, bringup, tt; signoff sim 389c78f,
bringup, ss; signoff sim 389c78f, bringup, ff.

| corner | tests | failures | lock periods at 1.0 / 1.5 / 2.0 GHz | table's device_evals_m | ngspice_runs | cocotb |
|---|---|---|---|---|---|---|
| tt | 24 | 0 | 1.006 / 0.987 / 0.984 | 16.63 | 16 | 20.3 s |
| ss | 24 | 0 | 1.024 / 0.961 / 0.966 | 18.06 | 16 | 20.3 s |
| ff | 24 | 0 | 1.031 / 0.974 / 0.971 | 15.92 | 16 | 14.4 s |

The results and polls are the same at the three corners:

| case | result | polls | model time of the wait |
|---|---|---|---|
| lock_* | ok | 37 | 6.87 µs |
| retune_2p0_1p2 | ok, ok | 38, 38 | |
| manual_1p5 | ok; then ok | 37 | |
| range_0p9 | too slow | 64 | 12.0 µs |
| range_2p2 | too fast | 64 | 12.0 µs |
| band_fail_0p3 | too slow, band search failed | 64 | 12.0 µs |
| band_fail_early, band_fail_late | band search failed | 37 | 6.87 µs |
| verify_fail | verify failed twice | 38 | 7.06 µs |
| no_clock_release | no clock; then ok | 38; 38 | 7.06 µs |
| no_clock_locked | ok; no clock; then ok | 37; 38; 38 | |
| timeout_pin_held | no lock within the polls; then ok | 64 | |
| bad_* | bad argument | 0 | 0 |

An out-of-range input takes 64 polls: the loop locks, the monitor's first judged window drops the
lock and raises the kind, and the kind then holds for the settle span.

The bench was checked against three broken builds of the code (scratch runs of the cocotb part of
benches/bringup.py with the cases and bench of b5f1f0c and another library, on the tt table that
the bench's first development run measured; not part of the bench): `boodle_wait_lock` taking the first lock or error without the settle span missed 10
cases (0.9 and 2.2 GHz reported as locked, 0.3 GHz as `band search failed` only, the stopped
clock as locked, FREQ still 0 after each lock); `boodle_retune` changing the clock before raising
RETUNE missed retune_2p0_1p2 (the clock changed with `retune` and `restart` low); `boodle_read_reg`
without its address check missed bad_read_0x2 and bad_read_0x10.

Not run: a bus that answers `pslverr` on a good access or a `set_freq` that fails, in the bench
(the unit tests run both on a scripted bus); other `pclk` frequencies; mode 1 and 2 through
`boodle_init` (the `logic` bench runs the modes); a transistor run of the bring-up.
