# A MOS capacitor driven by the band bit switches too little capacitance

**What failed.** The first band load was one PMOS capacitor per weight per node, gate on the
cell's node, source and drain on the band bit (one device per weight, the leanest form). With 1 and
2 fins per node the band-3 cell was only 1.7 ps slower than band 0 at ff; a transient C(V) probe
of the device (gate ramped 0 to vdd, 10 fins) gave, per fin, 0.048 fF with the bit high and
0.023 fF with it low at tt (0.056 / 0.024 at ff, 0.043 / 0.021 at ss).

**Cause.** At 20 nm gate length the overlap and fringe capacitance to source and drain does not
switch: the off state keeps about half of the on state. Band 0 then carries the off part of all
three units, about 2.5 units' worth of delay: with u = 8.8 ps at ff (band 3 >= 36.2 ps) band 0
would be above 30 ps at ff, against 11.5 ps (20 ps at ss / 1.74).

**Fix.** A switch and a capacitor per weight (two devices): an NMOS switch gated by the band bit
from dout to a node m, and an NMOS gate capacitor on m. Open, the node sees only the switch's
drain; closed, the capacitor. Four devices fit the 16-device budget only on one node, so the load
sits on dout (which idles low in the unused cells above the entry, where x toggles with the clock:
a load on x would switch there too). Measured contrast: band 3 is 4 times band 0 (dcdl_cell bench,
ratio_b3_b0 at every corner).

**Run.** Scratch chain decks and a C(V) probe in /tmp/boodle-line, tt, ss, ff.
