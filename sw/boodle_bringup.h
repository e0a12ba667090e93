/* =================================================================================================
 * sw/boodle_bringup.h: C interface of BOODLE's bring-up code
 * ============================================================================================== */
#ifndef BOODLE_BRINGUP_H
#define BOODLE_BRINGUP_H

#include "boodle_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* results */
#define BOODLE_OK          0
#define BOODLE_TOO_SLOW    BOODLE_STATUS_TOO_SLOW_MASK
#define BOODLE_TOO_FAST    BOODLE_STATUS_TOO_FAST_MASK
#define BOODLE_BAND_FAIL   BOODLE_STATUS_BAND_FAIL_MASK
#define BOODLE_VERIFY_FAIL BOODLE_STATUS_VERIFY_FAIL_MASK
#define BOODLE_NO_CLOCK    BOODLE_STATUS_NO_CLOCK_MASK
#define BOODLE_KINDS       (BOODLE_TOO_SLOW | BOODLE_TOO_FAST | BOODLE_BAND_FAIL | \
                            BOODLE_VERIFY_FAIL | BOODLE_NO_CLOCK)
#define BOODLE_E_ARG       (-1)
#define BOODLE_E_BUS       (-2)
#define BOODLE_E_TIMEOUT   (-3)
#define BOODLE_E_SOC       (-4)

/* polling */
#define BOODLE_POLL_PCLK        16u
#define BOODLE_MAX_POLLS        256u
#define BOODLE_SETTLE_PCLK      (2u * BOODLE_MONITOR_WINDOW_PCLK + 64u)
#define BOODLE_RETUNE_HOLD_PCLK 2u

/* input range of boodle_retune */
#define BOODLE_F_MIN_KHZ        1000000ul
#define BOODLE_F_MAX_KHZ        2000000ul

/* the SoC's callbacks: 0 on success */
typedef int (*boodle_read_fn)(void *ctx, unsigned addr, unsigned *value);
typedef int (*boodle_write_fn)(void *ctx, unsigned addr, unsigned value);
typedef int (*boodle_wait_fn)(void *ctx, unsigned pclk_cycles);
typedef int (*boodle_set_freq_fn)(void *ctx, unsigned long f_khz);

typedef struct boodle_bus {
  boodle_read_fn     read;
  boodle_write_fn    write;
  boodle_wait_fn     wait;
  boodle_set_freq_fn set_freq;  /* boodle_retune only */
  void              *ctx;
} boodle_bus;

typedef struct boodle_status {
  unsigned status;     /* STATUS as read */
  unsigned lock;
  unsigned acq;
  unsigned range_err;
  unsigned kinds;      /* BOODLE_TOO_SLOW ... BOODLE_NO_CLOCK */
  unsigned lol_count;
  unsigned track;
  unsigned band;
  unsigned code;
  unsigned freq;       /* FREQ: clk_sar edges in the last monitor window */
} boodle_status;

int boodle_init(const boodle_bus *bus, unsigned mode, unsigned n);
int boodle_wait_lock(const boodle_bus *bus, unsigned max_polls, unsigned poll_pclk,
                     unsigned *polls);
int boodle_retune(const boodle_bus *bus, unsigned long f_khz, unsigned max_polls,
                  unsigned poll_pclk, unsigned *polls);
int boodle_set_manual(const boodle_bus *bus, unsigned band, unsigned code);
int boodle_read_status(const boodle_bus *bus, boodle_status *st);
int boodle_read_reg(const boodle_bus *bus, unsigned addr, unsigned *value);
int boodle_write_reg(const boodle_bus *bus, unsigned addr, unsigned value);

unsigned long boodle_freq_khz(unsigned freq, unsigned long pclk_khz);
const char *boodle_result_name(int result);
const char *boodle_last_error(void);

#ifdef __cplusplus
}
#endif

#endif
