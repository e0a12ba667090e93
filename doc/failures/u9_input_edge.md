# The static phase error moved with the input edge (design review U9)

**What failed.** Design review U9: a 60 ps (20-80 %) input edge moved the static error by 1.6 to
2.0 % of T at 2.0 GHz, against 1 %. RX's delay grows with the pad's slew, and the replica's RX copy
is driven by the spine copy's sharp edge, so the growth goes straight into the output's phase.

**Baseline** (`make edges`, signoff sim 6df61ee, loop, 2.0 GHz, largest step 30 ps;
/work/runs/u9/edges1.log; the 60 ps point at ss with a 5 ps largest step: the same deck run by
hand on 6df61ee's RX and replica, /work/runs/u9/old_ss60). Edges are 20-80 % at the pad; the signed mean is the spine output less
the ideal source, in % of T.

| corner | 15 ps | 30 ps | 60 ps |
|---|---|---|---|
| ss | -3.35 | -2.62 | aborted; -1.72 with a 5 ps step |
| tt | +1.20 | +1.78 | aborted |

From 15 to 30 ps the error moved +0.73 % (ss) and +0.58 % (tt); from 15 to 60 ps at ss, +1.63 %
(the two points at different largest steps). RX alone, in a scratch deck (pad
source, Rs, Cpad and the 60-fin ck load, as the rx bench), moved +0.69 % and +0.56 % over the
same edges, so RX accounts for the move. RX alone from 15 to 60 ps: +8.0 ps (1.60 % of T) at
ss, +6.4 ps (1.27 %) at tt.

**The aborts.** Both 60 ps runs stopped with "Timestep too small" (tt at 0.36 ns, ss at 1.37 ns),
each within a falling pad edge, after one 15 ps step across it. With a 5 ps largest step the
same decks (copied, to 1.5 and 3 ns) ran through; 10 ps ran through at tt. Fix: the loop bench
takes a 5 ps largest step whenever `src_edge_ps` is given (benches/loop.py, TMAX_EDGE_PS). The
default run keeps 30 ps, so no CI figure moves.

**Cause.** RX's input stage was 4 P / 4 N fins, driving 24 fins of the output stage (fan-out 3).
With equal fins the input stage's threshold for a rising edge lies above vdd/2 in this kit, and
at fan-out 3 its output lags the input's slow crossing: the delay grows by 0.18 ps per ps of
20-80 % edge at ss.

**Attempt 1: input stage 12 P / 20 N** (8420011). Scratch sweep of the input stage, RX alone,
output stage kept at 12 / 12, move of the rising delay from 15 to 60 ps:

| input stage P / N | ss | tt | ff | ck duty at 60 ps, ss |
|---|---|---|---|---|
| 4 / 4 (before) | 1.60 % | 1.27 % | | 50.49 % |
| 8 / 8 | 1.09 % | 0.82 % | | 50.41 % |
| 16 / 16 | 0.76 % | 0.53 % | | 50.37 % |
| 12 / 16 | 0.51 % | 0.35 % | | 51.29 % |
| 12 / 20 | 0.24 % | 0.13 % | -0.02 % | 51.97 % |
| 12 / 24 | 0.03 % | -0.04 % | -0.17 % | 52.51 % |

12 / 20 puts the rising threshold near vdd/2 at ss and tt; 12 / 24 over-corrects at ff and
widens ck's high phase further. The input stage takes 1.9 fF of the 30 fF pad (1.6 to 2.2 fF over
the corners), which adds 0.07 ps to the pad's RC. The replica's RX copy follows at 1/2 (6 / 10);
its larger input would slow the pad copy, so the pad C copy went from 0.75 to 0.25 fF.

signoff sim 8420011, rx and replica, tt / ss / ff (/work/runs/u9/rxrep1, rep2): every row met.
rx_delay 8.45 / 10.74 / 6.75 ps (was 13.11 / 16.25 / 10.88), rx_slew 6.12 / 8.41 / 4.71 ps,
rx_power 6.46 / 5.47 / 8.15 uW, rx_duty 50.38 / 50.40 / 50.37 %; replica_error 0.05 / 0.21 /
0.08 % (replica less main -0.26 / -1.07 / +0.38 ps, was -0.21 / +0.30 / -0.53 ps).

`make edges` at 8420011 (/work/runs/u9/edges_a1):

| corner | 15 ps | 30 ps | 60 ps | move 15 to 60 ps |
|---|---|---|---|---|
| ss | -4.67 | -4.48 | failed (see below) | +0.19 % to 30 ps |
| tt | +0.03 | +0.17 | +0.22 | **+0.19 %** |

At ss with a 60 ps edge the loop locked at step 9, then took four "early" decisions in a row
(code 19 to 21) and lost lock by the four-equal rule (U6); it relocked at 34.7 ns, too late for
the window, and the bench failed ("only 9 tracking steps before the phase step"). In that run the
first launch of the steps that move the code from 18 to 19 gave 355 ps of line delay, against 402
ps in the 15 and 30 ps runs; launches at a settled code gave the same 372 to 373 ps in all three.
The logic's code outputs move 35 to 40 ps after that launch (the logic's late code at ss, pending
`flow_setup`), so the edge is in flight when the cells switch, and the outcome moves with
picoseconds of ck timing.

The same 60 ps deck on 6df61ee's RX (by hand, old_ss60) locked and tracked. There the launch
came 225 ps after clk_sar and the code about 260 ps after it; with 12 / 20 the launch came 218 ps
after clk_sar (223 ps at 30 ps), the code 257 to 260 ps. clk_sar follows ck's falling edge and the launch its
rising edge, and 12 / 20 widens ck's high phase with a slow edge: 51.97 % at 60 ps against
50.49 % with 4 / 4 (RX alone, ss). A low rising threshold is crossed late by a falling edge.

The ss figure at 2.0 GHz moved from -3.35 to -4.67 % at 15 ps: tracking stays on codes 19 / 20,
so the output follows RX's own delay, 5.5 ps shorter at ss. Where the code pair sits is the
quantisation of the line (LSB about 31 ps at ss, band 0) and moves along the range; the offset
the replica leaves is what the replica bench gives above.

The default-edge loop on 8420011 (signoff sim 8420011, loop; /work/runs/u9/loop_ss2, loop_tt1):
ss 2.0 GHz static error 4.81 % (met), model_agreement 52.36 % (pending); tt 1.0 GHz locks in
26.22 cycles, 1.018 periods, static error 1.73 %, no tracking failure, but model_agreement
39.97 % against 20 % (4.39 % in the CI of 3833841): tracking sits at code 21 with a transistor
margin of 2.8 to 3.4 ps, and the model's table lies 4.7 ps off it at every decision, so every
other model decision flips. The offset was there before; the shorter replica moved the margin.

**Attempt 2: input stage 16 P / 20 N** (4447d6d), a smaller skew: RX alone moves 0.48 % (ss) and
0.31 % (tt) from 15 to 60 ps, and ck's high phase 51.06 % at 60 ps (ss). The replica's RX copy
8 / 10, pad C copy 0.25 fF. signoff sim 4447d6d, rx and replica, tt / ss / ff
(/work/runs/u9/rxrep_a2): every row met; rx_delay 8.61 / 10.91 / 6.87 ps, rx_slew 6.11 / 8.41 /
4.71 ps, rx_power 6.59 / 5.59 / 8.31 uW, rx_duty 50.19 / 50.17 / 50.21 %, replica_error 0.01 /
0.13 / 0.13 % (replica less main +0.05 / -0.63 / +0.64 ps).

The loop at 2.0 GHz (signoff sim 4447d6d, loop, each point a run of its own under
/work/runs/u9/edges_a2, the commands of `make edges`):

| corner | 15 ps | 60 ps | move 15 to 60 ps |
|---|---|---|---|
| ss | -4.63 | -4.08 | **+0.54 %** |
| tt | +0.08 | +0.45 | **+0.37 %** |

Both locked and tracked with no tracking failure. The 30 ps points were not run on these cells.
The default-edge loop, signoff sim 4447d6d: ss 2.0 GHz locks in 26.61 cycles, 0.953 periods,
static error 4.80 % (3.70 % in the CI of 3833841), model_agreement 51.52 % (pending, 48.17 %
before); tt 1.0 GHz locks in 26.22
cycles, 1.019 periods, static error 1.75 %, no tracking failure, model_agreement 40.03 % and
R12's sweep 41.00 % against 20 % (4.39 % in the CI of 3833841, where R12 was judged at ss 2.0 GHz
only): the model's 4.7 ps offset at code 21, as on 8420011. Not mended here.

**Attempt 3** was not made (the deadline of the work).

**What is left.** Lower slope sensitivity in this two-inverter RX costs duty: centring the
rising threshold for slow edges moves the falling one. The ss 60 ps point's loss of lock with 12 /
20 came from the logic's late code at ss (pending `flow_setup`, `model_agreement`): a few
picoseconds of ck's duty moved a race that should not exist. The RX change also moves every
quantisation position of the loop by RX's shorter delay (about 4.5 ps at tt, 5.3 ps at ss), so
each frequency's static error and decision margin move within the LSB's sawtooth.
