# The open band capacitor's node stopped the operating point

**What failed.** With a switch and a capacitor per weight, the operating point failed in band 0
(both switches open): "Dynamic gmin stepping failed", "True gmin stepping failed", "source
stepping failed", "Transient op failed, timestep too small". Bands with the switches closed
converged.

**Cause.** With the switch open, m (the capacitor's gate) has no DC path but sub-threshold leakage:
far below ngspice's gmin, and the OSDI device adds none. (An `rshunt` of 1e10 ohm made the point
converge: the node needed about 1e-10 S.)

**Fix.** A 1 Gohm bleed resistor from each m to vss in the cell: it parks m at vss, where dout
idles (clk_edge low, the line empty), so closing a switch at a band change moves no charge onto
dout; 0.7 nA at most, and a time constant of about 1 us against edges of tens of ps.

A second symptom stayed: whenever ngspice falls back to gmin stepping (the operating point of a
larger deck from zero, or a deck with another cell's MOS capacitors such as the replica's trim),
the band capacitors, whose source and drain are tied, show singular internal nodes (`#di`, `#t`)
on the way, which common.py's log check treats as fatal; `.nodeset` on the line's nodes cured the
line alone but not the line with the replica. The line's benches therefore compute no operating
point: every transient starts with the supply and the static levels ramping from 0 over 100 ps
(`uic`, linelib's `level`, `band_sources`), and the first stimulus edge comes at 300 ps, when every
node, the other cells' included, has settled. The logs of dcdl_cell, line, glitch and line_mm hold
no singular-matrix or stepping message.

**Run.** Scratch copies of the dcdl_cell and line decks in /tmp/boodle-line (ff, ss); afterwards
`signoff sim` of dcdl_cell and line at tt, ss and ff.
