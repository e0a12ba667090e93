# The line's supply port read as a parameter

**What failed.** The first line bench (deck A: LDRV, the 32-cell line, code 31, ss) saw no edge
leave cell 31: its dout peaked at 0.29 V, every cell's x and internal nodes sat near 0 V at the
operating point, and ngspice warned of singular internal nodes during gmin stepping. The cell
alone (dcdl_cell bench, cells instantiated at the top level) worked.

**Cause.** ngspice-45's numparam reads a node beyond the 100th on a subcircuit instance line that
equals a parameter name as that parameter. The line has 102 ports (clk_edge, 3 x 32 code bits, b0,
b1, dl_out, vdd, vss); its supply is the 101st node of the `Xl` line, and the corner header
defines `.param vdd`, so the cells' supply became the expression `{vdd}`: an unconnected node
(`listing e` showed `n.xl.x31.npe1 xl.x31.pm clk_edge {vdd} {vdd} pmos_lvt`). Renaming the ports
inside `spice/dcdl.spice` does not help; only the node named on the instance line matters (a
scratch deck with 99 ports plus three worked, with 99 plus a 101st `vdd` failed, with the 101st
named `vdd_line` worked).

**Fix.** Every deck of the line's benches connects the line's supply as `vdd_line`, tied to `vdd`
by a 0 V source (which also reads the line's supply current); `spice/dcdl.spice` says so in its
header. The core met the same failure on its own `Xdcdl` line (failure note "The line inside the
core ran on a floating supply") and renamed its supply.

**Run.** Scratch copies of the line bench's deck A in /tmp (ss); afterwards
`signoff sim signoff/boodle.toml line --corner tt,ss,ff` measures every cell.
