# The flow: scode and band miss the 150 ps code-path budget at the slow corner

**What failed.** Row `flow_setup` (worst setup slack over the flow's slow and fast corners, with the
SDC's 5 % derate, at least 0): the routed logic's `band` and `scode` outputs reach the pins later
than the architecture's code-path budget, 150 ps after `clk_sar` at the logic's pin, at the slow
Liberty corner (ASAP7 SS, 0.63 V, 100 C). Everything else meets at both corners, hold included.

**Cause.** The budget does not hold even the register's own delay at that corner. The band path of
the LVT run (attempt 3, below) is `clk_sar` pin -> clock tree (two buffers, 87 ps) -> the
asynchronous-reset flop, ASAP7's only one (DFFASRHQNx1, clock to QN 75 ps) -> inverter (22 ps) ->
BUFx24 into the band bit's 72 fF (46 ps) -> pin (11 ps of wire): about 241 ps. With no clock tree at
all, flop, inverter and driver are still 154 ps. Every register of the logic has an asynchronous
reset (presetn), so the flow has no faster register to choose.

**Attempts** (each the whole flow to the routed block, OR_SEED 1, timing by flow/sta.tcl):
1. The stock flow (RVT cells, the platform's full-adder cells, 50 % utilisation, PLACE_DENSITY
   0.65; build/flow with the SDC of 66d15e2, timed after clock-tree synthesis with placement
   parasitics): early's path to the code 353 ps short (about 1,100 ps of logic through the MODE 1
   sum's adder cells against 650 ps), band[1] 165 ps late; routed, the flow's DRC gave 91 markers.
2. Adders as gates mapped by ABC (ADDER_MAP_FILE empty), 40 % utilisation, PLACE_DENSITY 0.55
   (signoff sim of 941fc56's flow bench with RVT, the run folder since replaced; its STA by
   flow/sta.tcl): worst setup slack -192.0 ps at the slow corner, -17.6 ps at the fast one, 74
   failing endpoints; early's path 151 ps short after clock-tree synthesis; scode 302.2 ps and band
   341.2 ps after clk_sar at the slow corner (137.3 and 166.8 ps at the fast one); hold met (+21.0
   ps). Its DRC did not finish inside the bench's first 15 minutes.
3. That and low-threshold cells (ASAP7_USE_VT = LVT; signoff sim 941fc56, flow): early's path meets
   with 70.96 ps and every register-to-register path meets, but scode reaches its pins 225.6 ps
   and band 256.3 ps after clk_sar at the slow corner: worst setup slack -107.15 ps (band[1]), 36
   failing endpoints (every scode and band bit, track, oe); +12.74 ps at the fast corner; hold
   +17.59 ps. Kept: the best figure.

**What is left** (each outside the flow's files): registers without asynchronous reset for scode
and band (a synchronous clear, since TCTRL holds clk_sar low in reset), which the library has at
higher drive; or a budget that takes LDRV's 40 ps and the 60 ps of margin of the architecture's
code path (T/2 = 250 ps at 2 GHz) into account, a decision of the design review. The loop at ss
2.0 GHz with the flow's delays (doc/flow.md, "The loop with the flow's delays") shows what the
late code does to the loop.
