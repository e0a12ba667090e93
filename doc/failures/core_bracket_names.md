# Bracketed net names broke the behavioural blocks inside the core

**What failed.** The first boodle_core netlist named its nets as the architecture writes them
(`scode[31]`, `rcode[31]`, `scode_bar[31]`, `band[1]`). ngspice rejected the deck with the
behavioural LDRV in it: "Unexpected [ - Arrays of arrays not allowed".

**Cause.** ngspice substitutes a subcircuit's node names into its XSPICE `A` lines, where `[` and `]`
delimit port vectors; a node called `rcode[31]` becomes a vector inside a vector.

**Fix.** The core's nets and ports are `scode31 .. scode0`, `rcode31 ..`, `scode_bar31 ..`,
`band1 band0` (same order as the architecture's buses). Transistor netlists are unaffected (names
are positional at every X line).

**Run.** loop_behav (every run since).
