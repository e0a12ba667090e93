# BOODLE: planted faults in the circuits and the layout

A planted fault is a patch in tests/faults/ that signoff applies (`patch -p1`) to a copy of the
project, with a `[[fault]]` entry in signoff/boodle.toml naming the row that must then fail. Each
patch's first lines say that it is a deliberate test bug. The twelve faults in the logic fail
`logic_tb_failures` (doc/logic_loop.md). This chapter covers the faults in the circuits and in the
layout flow. The specification (Verification) asks for two circuit faults, one of which must move
a row of the model, and one layout fault. One circuit fault and the layout fault are built. The
circuit fault that moves a row of the model is not built (section 3).

## 1. Summary

Each fault below was shown by `signoff sim` of the row's bench on a copy of commit ec52c7c with the
patch applied (and `make netlists` for a schematic). Signoff's own `faults` check
(`signoff run signoff/boodle.toml --only faults`) was not run, because it runs every fault,
including a whole flow run.

| fault | slip | row | with the fault | without it | cost of the rerun |
|---|---|---|---|---|---|
| `rx_pullup_fins` | RX's output pull-up Np_out typed with 2 fins in place of 12 | `rx_duty` (48 to 52 %) | 46.49 / 45.39 / 47.08 % at tt / ss / ff | 50.12 / 50.19 / 50.10 % | 0.06 M evaluations a corner, 0.17 M in all |
| `code_outputs_hold` | the minimum output delay of scode, band, track and oe written as -150 ps (the code budget, negated) in place of 0 ps | `flow_hold` (at least 0 ps) | -62.57 ps | +17.59 ps | one flow run: 16.0 min of 2 cores (doc/cost.md) |

## 2. The faults that are built

**rx_pullup_fins.** A dropped digit in the fin count of RX's output pull-up leaves ck rising
through a device one sixth of the size of the one that pulls it down, so the ck's rising edge is
late and its high time short. The rx bench at 2.0 GHz (signoff sim, patched copy of ec52c7c, rx,
tt, ss and ff) gives a duty of 46.49, 45.39 and 47.08 %, against 50.12, 50.19 and 50.10 % on the
clean tree (signoff sim ec52c7c, rx, tt, ss and ff). The same runs also miss `rx_slew` at every
corner (32.51, 45.25 and 25.19 ps against 20) and `rx_delay` at tt and ss (28.57 and 36.75 ps
against 25). The entry names `rx_duty` alone, which is the figure that the device's size is set
for. Its rerun costs 0.057 M evaluations a corner.

**code_outputs_hold.** The SDC's minimum output delay on the IP's code outputs is written as the
negated code budget, which asks each of them to hold until 150 ps after clk_sar. The flow bench
on the patched copy (signoff sim, patched copy of ec52c7c, flow) gives a worst hold slack of
-62.57 ps at the fast corner, -28.55 ps at the typical one and +19.57 ps at the slow one. Every
other figure is as in the clean run (setup -107.15 ps, 116 DRC markers, 2,934 cells). The clean
flow run gives +17.59 ps (doc/flow.md, the flow run at da43d1e). The clean run was not repeated
here.

The flow's repair does not remove the violation. After the clock tree it reports 55 endpoints with
hold violations and inserts 102 hold buffers. After global routing it finds 36 endpoints (the code
outputs, worst -45.9 ps with the 10 ps margin) and repairs none, because those outputs already miss
setup at the slow corner (`flow_setup`, pending). If `flow_setup` is closed, the repair may pad
these outputs, and the fault must then be shown again. The patched flow run took 38 minutes of
wall time on the shared machine, against the 16.0 minutes of doc/cost.md.

## 3. The fault in a circuit that moves a row of the model (not built)

The row `relock_cycles` is judged on the bench `model`: tables measured on transistors at the
corner, then the model's loop. Five slips were tried on patched copies of ec52c7c, with the
following results.

| slip | run | result |
|---|---|---|
| band switches' gates swapped between b0 and b1 (dcdl_cell: Ns1 on b1, Ns2 on b0) | signoff sim, model, tt | bench error in the tables: "band 1 xl.d13 (rise): no rise crossing of 0.350 V after 1784 ps" |
| band-1 switch Ns1 typed with 2 fins in place of 20 (dcdl_cell) | signoff sim, model, tt and ss | every row met: relock_cycles 26.85 / 26.88, r6_target_margin 16.88 / 17.72 % (67.93 % clean at tt) |
| replica's trim capacitor Ct1 typed 14 fF in place of 1.4 fF | signoff sim, model, ss | bench error: "code 0, band 3: fb: no rise crossing of 0.333 V after 3119 ps" |
| replica's pad resistor Rpad typed 20 kOhm in place of 2 kOhm | signoff sim, model, ss | the same bench error |
| replica's fb pull-up Np_fb typed with 1 fin in place of 4 | signoff sim, model, ss | the same bench error |

A bench error is a crash, not a catch. The tables' line runs stop at a time estimated from band
0's delay times a fixed ratio for each band (model/tables.py, `line_plan`), so a band that is
slower than its place in the order fails to cross. The code-0 run stops 0.22 ns after the last
launch, about 40 ps after fb at ss in band 3, so a replica more than about 40 ps slower fails too.

`relock_cycles` does not move with any table. An acquisition has a fixed length in the logic (two
band steps, five SAR steps and the verify, each of three cycles, after the retune's synchroniser
and flush). A circuit slip that disturbs the acquisition gives a relock failure (the row
`r3_relock_failures`), not a later relock. A failed verify repeats the same acquisition, which
fails again and halts. This was checked with the clean table of the model bench (signoff sim
ec52c7c, model, tt: relock_cycles 26.85, r6_phase_error 1.54 %) in Python, with no signoff run:
`clk_sar_ps` made 40 to 160 ps later gives relock_cycles 26.89 to 26.93 with 160 to 784 of the 880
runs failing, and the replica made 20 ps slower gives r6_phase_error 6.79 % against its 6 % bound.
A slip that moves a row of the model must therefore move `r3_relock_failures` or `r6_phase_error`.
For `r6_phase_error` at ss, the slip must make the replica slower by an estimated 21 to 40 ps, and no such slip
was found in the time given. The row of the model stays pending (`fault_circuit_model`).
