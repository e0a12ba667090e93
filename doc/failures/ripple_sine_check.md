# The ripple bench's reference run stopped at its own check of the sine

**What failed.** The reference run of the ripple bench (`--at ripple_full=1`: the sine over one
whole ripple period, 200 cycles) ran twice without a figure. First (b8ca7b9) it met the bench's
`minutes` (20, a placeholder) and was stopped. Then (e8204d8, minutes 60) the transient completed
(171844 iterations of 772 devices, 1311 s), and the bench stopped on the first edge: "launch 3
(rise): the supply left its level during the edge's flight (0.2876 mV)".

**Cause.** For the sine the check allows the supply to move by what the sine can move over the
edge's flight, 2 pi f A (t_out - t_src), from the source's crossing; but the level it compares
with is the sine's value at the launch, T_SETTLE + k T, 7.5 ps before the crossing, and for the
falling edge half a period before it. The allowance was short by the sine's movement over that
time.

**Fix.** The allowance counts from the rising launch for both edges (f5ed18b). The check on the
stepped stimulus (1 uV of the level) is unchanged. The data of the e8204d8 run, measured with the
fixed code, gave the figures of the clean rerun (signoff sim f5ed18b, ripple, ss,
`--at ripple_full=1`) to the digit.

**Run.** `signoff sim signoff/boodle.toml ripple --corner ss --at ripple_full=1 -j 1 --out
build/sim_ripple_full` at b8ca7b9 and e8204d8, 2026-12-21.
