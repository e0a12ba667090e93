# The replica's trim stopped the operating point, then did not trim

**What failed.** The first trim was two MOS varactors (gate on a replica node, source and drain on
the trim bit). The replica bench's deck then failed at its operating point: "singular matrix: check
node n.xrept01.nt1#t", then gmin stepping failed. A PMOS switch and capacitor for the weight -2 bit
(on while trim[1] = 0) then changed the delay by -0.13 ps only when opened, against +1.16 ps for the
+1 bit.

**Cause.** A device with source and drain tied is what the OSDI model handles worst on the way to a
DC point (the line's band capacitors met the same). The PMOS switch passes a low level badly: the
capacitor stayed near vdd between pulses and never loaded fb's rising edge.

**Fix.** Both bits are NMOS switches to ideal capacitors on fb (rising edge), each capacitor held by
1 Gohm x r_spread to vss when its switch is open; trim[1] is inverted (1/1 inverter) so its
switch is on at reset. Weights: trim[0] 0.45 fF (+1), trim[1] 1.4 fF (-2), switches of 4 fins.

**Run.** `signoff sim signoff/boodle.toml replica` at tt: steps +2.15 (01), -1.18 (11), -2.72 ps
(10) around 00; ss +3.41, -2.08, -4.46; ff +1.43, -0.64, -1.72. Monotonic over 10, 11, 00, 01.
