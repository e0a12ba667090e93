# The line inside the core ran on a floating supply

**What failed.** The first mixed loop runs with the transistor line (rx, ldrv, dcdl, obuf, spine as
transistors; tt, 1.0 GHz) never saw an edge at dl_out: no fb edge, every decision late, the SAR
ran to code 0 and `range_err` rose. The cell alone and LDRV worked.

**Cause.** ngspice-45 reads a node name beyond the 100th on a subcircuit line that equals a
parameter name as that parameter: the core's `Xdcdl` line has 102 nodes and its supply, the
core's node `vdd`, is the 101st, equal to the header's `.param vdd`. The line's own definition had
the same problem (the line's failure note "The line's supply port read as a parameter"); renaming
the line's ports alone did not cure the instance line (a scratch deck with the supply node named
`vddx` worked, `vdd` did not).

**Fix.** The core's supply ports and nets are `vdd_ip vss_ip`; the behavioural line's supply ports
are `vdd_l vss_l`. No other subcircuit line in the project reaches 100 nodes with a supply past the
100th (LDRV has 99).

**Run.** /tmp scratch deck (line + LDRV, ideal drives, code 24): dl_out rises 315 ps after
clk_edge once the supply node is not `vdd`; the mixed loop afterwards (see the datasheet).
