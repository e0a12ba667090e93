* BOODLE wire loads at 2x: every net's wire load twice the corner's wire_ff.
* signoff's header reads this after the corner's `.param wire_ff=0.15`; the later .param wins, so
* every 'wire_ff*1e-15*c_spread' in the cells and benches reads 0.3 fF times the corner's c_spread.
* All three corners of the specification (tt, ss, ff) set wire_ff = 0.15, so 0.3 is twice each;
* benches/common.py (Corner) stops a run whose corner sets another wire_ff with this file included.
.param wire_ff=0.3
