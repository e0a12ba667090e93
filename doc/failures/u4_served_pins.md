# U4: a served clock return still dropped lock at 2.0 GHz, 134 to 144 ns gaps

**Failure.** The first version of design review U4's fix served the clock's return by a later
restart in the `clk_sar` domain only: NO_CLOCK still acted on the pins (`lock` low, `range_err`,
`oe_clr`) from its latch in `pclk` until the toggle crossed two `clk_sar` flops. cocotb group
`u4_bringup` on the working tree of 9fce7c3 with that RTL (cocotb run on the tables of signoff sim
9fce7c3, `logic`, tt): 6 of 76 cases missed, 2.0 GHz with `presetn` 134 to 144 ns before the
clock: "lock fell after it rose", "oe_clr rose after lock". The model (benches/modellib.py's U4
cases) showed the same: `range_err` at 153.8 ns.

**Cause.** At 2.0 GHz the loop locks about 14 ns after the clock starts, while `pclk` sees the
first `clk_sar` edges only 20 to 30 ns after it (TCTRL's start, then two `pclk` flops). For those
gaps NO_CLOCK latches after `lock` has risen; masking the pins until the `clk_sar` domain took
the toggle dropped `lock`, cleared OBUF's flops and raised `range_err` for a few steps on a clock
that had been running all along.

**Fix.** NO_CLOCK acts on the pins only while the return is not served: `nocl_live` carries
`~ret_served`, the same comparison that decides the return (`rcnt_q - nc_cnt_q` positive). So that
the comparison is steady on the pins, `nc_cnt_q` follows the count while NO_CLOCK is low and stops
a `pclk` cycle before it rises; `rcnt_q` moves only at restarts. A return taken while locked is a
loss of lock counted at the return, in the `clk_sar` domain, no longer at NO_CLOCK's rise.
rtl/boodle_ctrl.sv at b8aeeef: 76 of 76 `u4_bringup` cases pass at tt, ss and ff (signoff sim
b8aeeef, `logic`); the model's U4 cases pass (signoff sim b8aeeef, `model`, tt).
