# model: one flush cycle more than the transistor TCTRL (R3's model agreement missed)

**What failed.** The cocotb bench's row `r3_model_agreement` (model and logic within 1 cycle on
R3's relock) missed at every corner: 1.30 to 1.35 cycles (signoff sim, `logic`, branch cocotb
0c2f05b; doc/cocotb.md). The model's worst relock was 27.80 to 27.83 cycles, cocotb's 26.48.

**Cause.** The conventions' first wording of the held flush ("after the synchronised fall, one last
flush cycle": 2 + 1 + 23.5 = 26.5) counted one cycle that the cell does not have. The model
followed the words (`S[n] = F while rt2[n-1] or rt2[n-2]`). The transistor TCTRL and the cocotb
bench's TCTRL followed the cell: `R_D = ... + R (!a + rt2)`, so the cycle in which the second flop
falls is itself the last flush, and step 1 starts 2 to 3 cycles after retune's fall.

**Fix.** The model now holds F while `rt2[n-1]` (model/loop.py), and the conventions count 2 cycles
plus the fall's phase (doc/conventions.md, "Timing of a step"). After the fix (signoff sim
de63c3d): model relock 26.85 / 26.88 / 26.84 cycles at tt / ss / ff, and the difference from
cocotb 0.32 / 0.35 / 0.30 cycles.
