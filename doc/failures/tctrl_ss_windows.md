# tctrl: 48 protocol errors at ss

**What failed.** `signoff sim signoff/boodle.toml tctrl --corner ss` (2 GHz): protocol_errors = 48
with a netlist that had none at tt and ff. Every one was a late edge: sample_range's rise at the
start of an acquisition C1 came 63 ps after ck (the bench's window was 60 ps), rst_dcdl's rise at
the start of C2 came 150 ps after ck (window 130 ps); each counts as a missing and an unexpected
edge.

**Cause.** rst_dcdl's decoder was a 1-fin complex gate (a four-high stack) driving the 20-fin
driver of LDRV's 12 fF. sample_range's rise waits for the state flops (C1 of the slave) and then
went through a NOR4 with a four-high P stack.

**Fix.** rst_dcdl's decoder at 3 fins (rise 94 to 98 ps at ss); sample_range's C1 term split into
a NAND3 and a NOR2 (two-high stack), the state flops' slave inverters at 2 fins. sample_range's
rise in acquisition still waits for the flops (71 ps at ss, 84 ps with doubled wire loads, in the
final netlist): it has to precede the earliest possible fb (launch + line at code 0 + replica, at
least 120 ps at ff), so the bench's window for it is 100 ps; its fall, the decision edge, keeps a
25 ps window and the 3 ps match to clk_edge.

**Run.** `signoff sim signoff/boodle.toml tctrl --corner ss`: protocol_errors = 0.
