/* boodle_regs.h: BOODLE register map for the bring-up code.
 * Generated from sw/boodle_regs.toml by `python3 sw/gen_regs.py` (make regs); do not edit. */
#ifndef BOODLE_REGS_H
#define BOODLE_REGS_H

#define BOODLE_DATA_BITS                16
#define BOODLE_MONITOR_WINDOW_PCLK      256u
#define BOODLE_MONITOR_INPUT_PER_EDGE   3u

/* registers: X(name, address, writable) */
#define BOODLE_REGISTERS(X) \
  X(CTRL, 0x0u, 1) \
  X(STATUS, 0x4u, 1) \
  X(CODE, 0x8u, 0) \
  X(FREQ, 0xCu, 0)

/* CTRL */
#define BOODLE_REG_CTRL                 0x0u
#define BOODLE_CTRL_RESET               0x3020u
#define BOODLE_CTRL_WRITABLE            0x3FFFu
#define BOODLE_CTRL_RESTART_LSB         0
#define BOODLE_CTRL_RESTART_WIDTH       1
#define BOODLE_CTRL_RESTART_MASK        0x0001u
#define BOODLE_CTRL_RETUNE_LSB          1
#define BOODLE_CTRL_RETUNE_WIDTH        1
#define BOODLE_CTRL_RETUNE_MASK         0x0002u
#define BOODLE_CTRL_MODE_LSB            2
#define BOODLE_CTRL_MODE_WIDTH          2
#define BOODLE_CTRL_MODE_MASK           0x000Cu
#define BOODLE_CTRL_N_LSB               4
#define BOODLE_CTRL_N_WIDTH             3
#define BOODLE_CTRL_N_MASK              0x0070u
#define BOODLE_CTRL_MAN_BAND_LSB        7
#define BOODLE_CTRL_MAN_BAND_WIDTH      2
#define BOODLE_CTRL_MAN_BAND_MASK       0x0180u
#define BOODLE_CTRL_MAN_CODE_LSB        9
#define BOODLE_CTRL_MAN_CODE_WIDTH      5
#define BOODLE_CTRL_MAN_CODE_MASK       0x3E00u

/* STATUS */
#define BOODLE_REG_STATUS               0x4u
#define BOODLE_STATUS_RESET             0x0000u
#define BOODLE_STATUS_LOCK_LSB          0
#define BOODLE_STATUS_LOCK_WIDTH        1
#define BOODLE_STATUS_LOCK_MASK         0x0001u
#define BOODLE_STATUS_ACQ_LSB           1
#define BOODLE_STATUS_ACQ_WIDTH         1
#define BOODLE_STATUS_ACQ_MASK          0x0002u
#define BOODLE_STATUS_RANGE_ERR_LSB     2
#define BOODLE_STATUS_RANGE_ERR_WIDTH   1
#define BOODLE_STATUS_RANGE_ERR_MASK    0x0004u
#define BOODLE_STATUS_TOO_SLOW_LSB      3
#define BOODLE_STATUS_TOO_SLOW_WIDTH    1
#define BOODLE_STATUS_TOO_SLOW_MASK     0x0008u
#define BOODLE_STATUS_TOO_FAST_LSB      4
#define BOODLE_STATUS_TOO_FAST_WIDTH    1
#define BOODLE_STATUS_TOO_FAST_MASK     0x0010u
#define BOODLE_STATUS_BAND_FAIL_LSB     5
#define BOODLE_STATUS_BAND_FAIL_WIDTH   1
#define BOODLE_STATUS_BAND_FAIL_MASK    0x0020u
#define BOODLE_STATUS_VERIFY_FAIL_LSB   6
#define BOODLE_STATUS_VERIFY_FAIL_WIDTH 1
#define BOODLE_STATUS_VERIFY_FAIL_MASK  0x0040u
#define BOODLE_STATUS_NO_CLOCK_LSB      7
#define BOODLE_STATUS_NO_CLOCK_WIDTH    1
#define BOODLE_STATUS_NO_CLOCK_MASK     0x0080u
#define BOODLE_STATUS_LOL_COUNT_LSB     8
#define BOODLE_STATUS_LOL_COUNT_WIDTH   4
#define BOODLE_STATUS_LOL_COUNT_MASK    0x0F00u
#define BOODLE_STATUS_TRACK_LSB         12
#define BOODLE_STATUS_TRACK_WIDTH       1
#define BOODLE_STATUS_TRACK_MASK        0x1000u

/* CODE */
#define BOODLE_REG_CODE                 0x8u
#define BOODLE_CODE_RESET               0x0038u
#define BOODLE_CODE_CODE_LSB            0
#define BOODLE_CODE_CODE_WIDTH          5
#define BOODLE_CODE_CODE_MASK           0x001Fu
#define BOODLE_CODE_BAND_LSB            5
#define BOODLE_CODE_BAND_WIDTH          2
#define BOODLE_CODE_BAND_MASK           0x0060u

/* FREQ */
#define BOODLE_REG_FREQ                 0xCu
#define BOODLE_FREQ_RESET               0x0000u
#define BOODLE_FREQ_COUNT_LSB           0
#define BOODLE_FREQ_COUNT_WIDTH         16
#define BOODLE_FREQ_COUNT_MASK          0xFFFFu

#endif
