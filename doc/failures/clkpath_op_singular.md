# The clock-path benches stopped at the operating point

**What failed.** The first rx bench runs (`signoff sim signoff/boodle.toml rx --corner tt`, and
ff) exited with "Warning: singular matrix: check node n.xrx.np_in#t", which common.py's log check
treats as fatal; a scratch deck of OBUF at ff (-40 °C) went further: gmin and source stepping
failed, every node NaN, "Transient op failed, timestep too small". Later the replica bench's deck
(four OBUFs, four replicas, TCTRL) at tt gave "Dynamic gmin stepping failed" before source stepping
found the point.

**Cause.** The kit's OSDI BSIM-CMG device keeps internal nodes (`#t`, `#di`) that go singular or NaN
on the way to a DC solution when Newton starts from zero; at -40 °C even two inverters in series
show it. Whether gmin stepping recovers depends on the deck, not on the circuit.

**Fix.** Every deck of rx, obuf, oe_runt and replica carries `.option rshunt=1e9 gminsteps=0`: a
1 Gohm shunt on every node (0.7 nA, negligible against any switching current) and, when the
direct Newton fails, straight to source stepping (a ramp of every supply from zero, a power-up),
skipping the gmin stepping that prints the singular warnings. The cells themselves need nothing:
they hold no node without a DC path except the replica trim capacitors, which carry 1 Gohm bleeds.

**Run.** rx at tt, ss, ff and the replica bench at tt, ss, ff run with no warning in their logs
after the fix.
