// =================================================================================================
// sw/boodle_bringup.cpp: BOODLE bring-up over the SoC's APB callbacks
// =================================================================================================
#include "boodle_bringup.h"

#include <array>
#include <cstdarg>
#include <cstdio>
#include <string>

namespace {

// ------------------------------------------------------------------------------------ errors
thread_local std::string last_error = "ok";

struct Failure {
  int code;
  std::string what;
};

[[noreturn]] void fail(int code, const char *fmt, ...) {
  char buf[256];
  va_list ap;
  va_start(ap, fmt);
  std::vsnprintf(buf, sizeof buf, fmt, ap);
  va_end(ap);
  throw Failure{code, buf};
}

template <typename F>
int guarded(const char *fn, F body) {
  try {
    int rc = body();
    last_error = rc == BOODLE_OK ? "ok" : std::string(fn) + ": " + boodle_result_name(rc);
    return rc;
  } catch (const Failure &f) {
    last_error = std::string(fn) + ": " + f.what;
    return f.code;
  } catch (...) {
    last_error = std::string(fn) + ": internal error";
    return BOODLE_E_BUS;
  }
}

// ------------------------------------------------------------------------------------ registers
struct Register {
  const char *name;
  unsigned addr;
  bool writable;
};

#define BOODLE_REGISTER_ENTRY(name, addr, writable) Register{#name, addr, writable != 0},
constexpr Register registers[] = {BOODLE_REGISTERS(BOODLE_REGISTER_ENTRY)};
#undef BOODLE_REGISTER_ENTRY

const Register *find_register(unsigned addr) {
  for (const Register &r : registers)
    if (r.addr == addr) return &r;
  return nullptr;
}

const char *register_name(unsigned addr) {
  const Register *r = find_register(addr);
  return r ? r->name : "?";
}

static_assert(BOODLE_KINDS == 0x1Fu << BOODLE_STATUS_TOO_SLOW_LSB,
              "the error kinds are five neighbouring STATUS bits");

constexpr unsigned field(unsigned word, unsigned mask, unsigned lsb) {
  return (word & mask) >> lsb;
}

// ------------------------------------------------------------------------------------ the bus
class Bus {
 public:
  explicit Bus(const boodle_bus *bus) : bus_(*bus) {}

  unsigned read(unsigned addr) const {
    unsigned value = 0;
    int rc = bus_.read(bus_.ctx, addr, &value);
    if (rc != 0) fail(BOODLE_E_BUS, "read of %s (0x%X) failed (callback returned %d)",
                      register_name(addr), addr, rc);
    if (value >> BOODLE_DATA_BITS)
      fail(BOODLE_E_BUS, "read of %s (0x%X) returned 0x%X, wider than %d bits",
           register_name(addr), addr, value, BOODLE_DATA_BITS);
    return value;
  }

  void write(unsigned addr, unsigned value) const {
    int rc = bus_.write(bus_.ctx, addr, value);
    if (rc != 0) fail(BOODLE_E_BUS, "write of 0x%04X to %s (0x%X) failed (callback returned %d)",
                      value, register_name(addr), addr, rc);
  }

  void wait(unsigned pclk_cycles) const {
    int rc = bus_.wait(bus_.ctx, pclk_cycles);
    if (rc != 0) fail(BOODLE_E_BUS, "wait of %u pclk cycles failed (callback returned %d)",
                      pclk_cycles, rc);
  }

  void set_freq(unsigned long f_khz) const {
    int rc = bus_.set_freq(bus_.ctx, f_khz);
    if (rc != 0)
      fail(BOODLE_E_SOC, "the SoC's clock change to %lu kHz failed (callback returned %d)", f_khz,
           rc);
  }

 private:
  boodle_bus bus_;
};

// ------------------------------------------------------------------------------------ arguments
void check_bus(const boodle_bus *bus) {
  if (!bus) fail(BOODLE_E_ARG, "bad argument: no bus (NULL)");
  if (!bus->read) fail(BOODLE_E_ARG, "bad argument: the bus has no read callback");
  if (!bus->write) fail(BOODLE_E_ARG, "bad argument: the bus has no write callback");
  if (!bus->wait) fail(BOODLE_E_ARG, "bad argument: the bus has no wait callback");
}

// Polls whose waits span BOODLE_SETTLE_PCLK: a result stands once it holds that long.
unsigned settle_polls(unsigned poll_pclk) {
  return (BOODLE_SETTLE_PCLK + poll_pclk - 1) / poll_pclk + 1;
}

void check_polls(unsigned max_polls, unsigned poll_pclk) {
  if (poll_pclk == 0 || poll_pclk > BOODLE_SETTLE_PCLK)
    fail(BOODLE_E_ARG, "bad argument: poll_pclk %u outside 1 to %u", poll_pclk,
         BOODLE_SETTLE_PCLK);
  unsigned need = settle_polls(poll_pclk);
  if (max_polls < need)
    fail(BOODLE_E_ARG,
         "bad argument: max_polls %u under the %u polls of %u pclk cycles that a result must "
         "hold for (%u pclk cycles)",
         max_polls, need, poll_pclk, BOODLE_SETTLE_PCLK);
}

// ------------------------------------------------------------------------------------ sequences
constexpr int LOCKED = 1 << 16;  // poll outcome: locked, no range error
constexpr int BUSY = 0;          // poll outcome: acquiring, or retuning

int outcome(unsigned status) {
  if (status & BOODLE_STATUS_RANGE_ERR_MASK) return static_cast<int>(status & BOODLE_KINDS);
  if (status & BOODLE_STATUS_LOCK_MASK) return LOCKED;
  return BUSY;
}

// The monitor judges the first clean window after a restart source, which ends within two
// windows, so a lock is only taken once it has held through BOODLE_SETTLE_PCLK, and a range
// error too: an error left from before a restart clears within it.
int wait_lock(const Bus &bus, unsigned max_polls, unsigned poll_pclk, unsigned *polls) {
  const unsigned need = settle_polls(poll_pclk);
  int seen = -1;
  unsigned held = 0;
  unsigned status = 0;
  for (unsigned i = 0; i < max_polls; ++i) {
    if (i) bus.wait(poll_pclk);
    status = bus.read(BOODLE_REG_STATUS);
    if (polls) *polls = i + 1;
    int now = outcome(status);
    if (status & BOODLE_STATUS_RANGE_ERR_MASK && now == 0)
      fail(BOODLE_E_BUS, "STATUS 0x%04X: RANGE_ERR with no error kind", status);
    held = now == seen ? held + 1 : 1;
    seen = now;
    if (now != BUSY && held >= need) return now == LOCKED ? BOODLE_OK : now;
  }
  fail(BOODLE_E_TIMEOUT,
       "no lock and no range error held for %u pclk cycles within %u polls of %u pclk cycles "
       "(last STATUS 0x%04X)",
       BOODLE_SETTLE_PCLK, max_polls, poll_pclk, status);
}

unsigned ctrl_kept(unsigned ctrl) {
  return ctrl & BOODLE_CTRL_WRITABLE & ~(BOODLE_CTRL_RESTART_MASK | BOODLE_CTRL_RETUNE_MASK);
}

}  // namespace

// ------------------------------------------------------------------------------------ C interface
extern "C" {

int boodle_init(const boodle_bus *bus, unsigned mode, unsigned n) {
  return guarded("boodle_init", [&] {
    check_bus(bus);
    if (mode > 2)
      fail(BOODLE_E_ARG, "bad argument: mode %u outside 0 to 2 (3, manual, never locks)", mode);
    if (n > 7) fail(BOODLE_E_ARG, "bad argument: n %u outside 0 to 7", n);
    Bus b(bus);
    unsigned ctrl = b.read(BOODLE_REG_CTRL);
    unsigned word = (ctrl & (BOODLE_CTRL_MAN_BAND_MASK | BOODLE_CTRL_MAN_CODE_MASK)) |
                    (mode << BOODLE_CTRL_MODE_LSB) | (n << BOODLE_CTRL_N_LSB);
    b.write(BOODLE_REG_STATUS, 0);
    b.write(BOODLE_REG_CTRL, word | BOODLE_CTRL_RESTART_MASK);

    // N = 0 is stored as 1
    unsigned want = n ? word : word | (1u << BOODLE_CTRL_N_LSB);
    unsigned got = b.read(BOODLE_REG_CTRL);
    if (got != want)
      fail(BOODLE_E_BUS, "CTRL reads 0x%04X after writing 0x%04X (expected 0x%04X)", got,
           word | BOODLE_CTRL_RESTART_MASK, want);
    return BOODLE_OK;
  });
}

int boodle_wait_lock(const boodle_bus *bus, unsigned max_polls, unsigned poll_pclk,
                     unsigned *polls) {
  if (polls) *polls = 0;
  return guarded("boodle_wait_lock", [&] {
    check_bus(bus);
    check_polls(max_polls, poll_pclk);
    return wait_lock(Bus(bus), max_polls, poll_pclk, polls);
  });
}

int boodle_retune(const boodle_bus *bus, unsigned long f_khz, unsigned max_polls,
                  unsigned poll_pclk, unsigned *polls) {
  if (polls) *polls = 0;
  return guarded("boodle_retune", [&] {
    check_bus(bus);
    if (!bus->set_freq) fail(BOODLE_E_ARG, "bad argument: the bus has no set_freq callback");
    if (f_khz < BOODLE_F_MIN_KHZ || f_khz > BOODLE_F_MAX_KHZ)
      fail(BOODLE_E_ARG, "bad argument: %lu kHz outside %lu to %lu kHz", f_khz,
           BOODLE_F_MIN_KHZ, BOODLE_F_MAX_KHZ);
    check_polls(max_polls, poll_pclk);
    Bus b(bus);
    unsigned kept = ctrl_kept(b.read(BOODLE_REG_CTRL));

    // RETUNE high holds the loop flushed while the SoC changes the clock; it always drops
    b.write(BOODLE_REG_CTRL, kept | BOODLE_CTRL_RETUNE_MASK);
    b.wait(BOODLE_RETUNE_HOLD_PCLK);
    try {
      b.set_freq(f_khz);
    } catch (const Failure &) {
      b.write(BOODLE_REG_CTRL, kept);
      throw;
    }
    b.write(BOODLE_REG_CTRL, kept);
    return wait_lock(b, max_polls, poll_pclk, polls);
  });
}

int boodle_set_manual(const boodle_bus *bus, unsigned band, unsigned code) {
  return guarded("boodle_set_manual", [&] {
    check_bus(bus);
    if (band > 3) fail(BOODLE_E_ARG, "bad argument: band %u outside 0 to 3", band);
    if (code > 31) fail(BOODLE_E_ARG, "bad argument: code %u outside 0 to 31", code);
    Bus b(bus);
    unsigned ctrl = b.read(BOODLE_REG_CTRL);
    unsigned word = (ctrl & BOODLE_CTRL_N_MASK) | (3u << BOODLE_CTRL_MODE_LSB) |
                    (band << BOODLE_CTRL_MAN_BAND_LSB) | (code << BOODLE_CTRL_MAN_CODE_LSB);
    b.write(BOODLE_REG_CTRL, word);
    unsigned got = b.read(BOODLE_REG_CTRL);
    if (got != word)
      fail(BOODLE_E_BUS, "CTRL reads 0x%04X after writing 0x%04X", got, word);
    return BOODLE_OK;
  });
}

int boodle_read_status(const boodle_bus *bus, boodle_status *st) {
  return guarded("boodle_read_status", [&] {
    check_bus(bus);
    if (!st) fail(BOODLE_E_ARG, "bad argument: no status to fill (NULL)");
    Bus b(bus);
    boodle_status s{};
    s.status = b.read(BOODLE_REG_STATUS);
    unsigned code = b.read(BOODLE_REG_CODE);
    s.freq = b.read(BOODLE_REG_FREQ);
    s.lock = field(s.status, BOODLE_STATUS_LOCK_MASK, BOODLE_STATUS_LOCK_LSB);
    s.acq = field(s.status, BOODLE_STATUS_ACQ_MASK, BOODLE_STATUS_ACQ_LSB);
    s.range_err = field(s.status, BOODLE_STATUS_RANGE_ERR_MASK, BOODLE_STATUS_RANGE_ERR_LSB);
    s.kinds = s.status & BOODLE_KINDS;
    s.lol_count = field(s.status, BOODLE_STATUS_LOL_COUNT_MASK, BOODLE_STATUS_LOL_COUNT_LSB);
    s.track = field(s.status, BOODLE_STATUS_TRACK_MASK, BOODLE_STATUS_TRACK_LSB);
    s.band = field(code, BOODLE_CODE_BAND_MASK, BOODLE_CODE_BAND_LSB);
    s.code = field(code, BOODLE_CODE_CODE_MASK, BOODLE_CODE_CODE_LSB);
    *st = s;
    return BOODLE_OK;
  });
}

int boodle_read_reg(const boodle_bus *bus, unsigned addr, unsigned *value) {
  return guarded("boodle_read_reg", [&] {
    check_bus(bus);
    if (!find_register(addr)) fail(BOODLE_E_ARG, "bad argument: no register at 0x%X", addr);
    if (!value) fail(BOODLE_E_ARG, "bad argument: no value to fill (NULL)");
    *value = Bus(bus).read(addr);
    return BOODLE_OK;
  });
}

int boodle_write_reg(const boodle_bus *bus, unsigned addr, unsigned value) {
  return guarded("boodle_write_reg", [&] {
    check_bus(bus);
    const Register *r = find_register(addr);
    if (!r) fail(BOODLE_E_ARG, "bad argument: no register at 0x%X", addr);
    if (!r->writable) fail(BOODLE_E_ARG, "bad argument: %s (0x%X) is read-only", r->name, addr);
    if (value >> BOODLE_DATA_BITS)
      fail(BOODLE_E_ARG, "bad argument: 0x%X wider than %d bits", value, BOODLE_DATA_BITS);
    Bus(bus).write(addr, value);
    return BOODLE_OK;
  });
}

unsigned long boodle_freq_khz(unsigned freq, unsigned long pclk_khz) {
  unsigned long long f = static_cast<unsigned long long>(freq) * pclk_khz *
                         BOODLE_MONITOR_INPUT_PER_EDGE;
  return static_cast<unsigned long>((f + BOODLE_MONITOR_WINDOW_PCLK / 2) /
                                    BOODLE_MONITOR_WINDOW_PCLK);
}

const char *boodle_result_name(int result) {
  static const std::array<std::string, 32> kinds = [] {
    const char *names[] = {"too slow", "too fast", "band search failed", "verify failed twice",
                           "no clock"};
    std::array<std::string, 32> out;
    for (unsigned set = 1; set < 32; ++set)
      for (unsigned k = 0; k < 5; ++k)
        if (set >> k & 1) out[set] += (out[set].empty() ? "" : ", ") + std::string(names[k]);
    return out;
  }();
  switch (result) {
    case BOODLE_OK:        return "ok";
    case BOODLE_E_ARG:     return "bad argument";
    case BOODLE_E_BUS:     return "bus error";
    case BOODLE_E_TIMEOUT: return "no lock within the polls";
    case BOODLE_E_SOC:     return "the SoC's clock change failed";
    default: break;
  }
  if (result > 0 && (result & ~BOODLE_KINDS) == 0)
    return kinds[static_cast<unsigned>(result) >> BOODLE_STATUS_TOO_SLOW_LSB].c_str();
  return "unknown result";
}

const char *boodle_last_error(void) { return last_error.c_str(); }

}  // extern "C"
