# The band load unbalanced the rising and falling delays

**What failed.** With the switched load on dout and a PMOS capacitor (gate on m, source and drain
on vdd) each unit added 8.7 ps to the rising pass delay and 3.1 ps to the falling one at ff. Over
25 cells in band 3 that is 420 ps of pulse-width change at ff and about 730 ps at ss: at 1 GHz the
low phase (500 ps) of the clock in the line would vanish. With the load on x instead the same
device added 5.8 ps to the rise and 9.7 ps to the fall.

**Cause.** The NMOS switch passes a low level fully and a high one only to vdd - Vt, so m swings
between 0 and about 0.45 V; a PMOS capacitor is inverted only for m below vdd - |Vt|, so it loads
the node's rising edge more than its falling one. An NMOS gate capacitor (inverted for m above Vt)
loads the other edge more, and dout's pull-down (one NMOS) is stronger than its pull-up (two PMOS
in series), which is the edge that needs more load.

**Fix.** NMOS gate capacitors on m (source, drain and body on vss), and the NOR's NMOS at half its
stacked PMOS (3 and 6 fins). Rise and fall now differ by at most 3.5 ps a cell in any band and
corner (dcdl_cell bench, d_pass_b<n>_rise_ps and _fall_ps).

**Run.** Scratch chain decks in /tmp/boodle-line, tt, ss, ff, four bands.
