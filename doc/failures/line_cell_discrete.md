# The discrete cell (two NAND+INV ANDs and two NORs) misses the band-0 LSB and the device budget

**What failed.** The cell built first as the architecture draws it, `e = AND(clk_edge, scode)` and
`p = AND(din, scode_bar)` each a NAND2 and an inverter, `x = NOR(e, p)`, `dout = NOR(x, rcode)`,
measured in a chain of the dcdl_cell bench's form (entry at the top cell, the pass delays of the
middle cells, both edges):

| build | band-0 pass delay tt / ss / ff | band-3 pass delay tt / ss / ff | devices |
|---|---|---|---|
| all devices 2 fins, band load 1 + 2 fins | 20.6 / 29.2 / 15.1 ps | 22.4 / 31.5 / 16.8 ps | 24 |
| pass path 4 fins, the final band load (switch + capacitor on dout) | 18.8 / 25.8 / 14.3 ps | 58.6 / 80.7 / 45.8 ps | 24 |

The limit: the band-0 step at ss at most 20 ps (LSB/2 within 2 % of 500 ps, architecture "Delay
plan" and the static phase error budget); the cell at most 16 devices. Both builds miss both:
four stacked stages on the pass path (NAND, inverter, NOR, NOR) are 26-29 ps at ss, and 20 logic
devices leave no room for the band load.

**Cause.** The pass path is four gates with two-high stacks in three of them (design review R6
estimated 26-31 ps at ss).

**Fix.** The AOI22 + NOR2 form that the architecture allows (same logic: `x = NOR(clk_edge*scode,
din*scode_bar)` in one complex gate): two stages on the pass path, 12 logic devices, 4 for the band
load. Measured in the same chain before the final sizing: band-0 pass delay 16.0 ps at ss, 9.0 ps
at ff; final figures in the datasheet's line section (dcdl_cell bench).

**Run.** Scratch chain decks of the dcdl_cell bench's form (nine cells, /tmp/boodle-line), tt, ss
and ff; the discrete netlist was not kept in the project.
