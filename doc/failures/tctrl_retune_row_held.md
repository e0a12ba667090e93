# tctrl: the retune row missed once the flush was held (5.45 cycles against 5)

**What failed.** The first tctrl run with the held flush (`signoff sim signoff/boodle.toml tctrl
--corner tt`, 1 and 2 GHz, the schematic and bench of commit c2ab903 with the former row, which
signoff had read at its start): every output edge as the conventions time it (protocol_errors = 0,
held_flush_errors = 0), but row tctrl_retune missed: retune_to_step1_cycles = 5.45 against at most 5.

**Cause.** The row measured the first retune's rise to step 1's launch, bounded by the former
sequence (synchroniser 2 + hold 2 + one flush). That retune is a 3-cycle level, as the logic's
one-shots are. With the flush held while `rt2` is high (design review T3), `rt2` still reads it
high in the first F, so a second F follows; the rise-to-step-1 count of any level longer than two
cycles now grows with the level (6.15 for the logic's one-shot, 22.45 for a 20-cycle level). The
conventions count relock from retune's fall.

**Fix.** The row now bounds what the contract fixes from each edge: tctrl_retune is the rise to
the first flush cycle (synchroniser 2 + hold 2, at most 4: 3.45 here), and the new rows
tctrl_retune_release and tctrl_retune_release_min hold the fall to step 1's launch to 2 and 3
cycles (2.15 to 2.45 here). The bench keeps the same 3-cycle retunes and still prints
retune_to_step1_cycles (5.45), with no row. A lead who wants the one-shot's restart no later than
before would need the logic's one-shot shortened to two input cycles or less, or the hold to
read a one-shot apart from a level; neither is TCTRL's to decide.

**Run.** tctrl at tt (rerun with the new rows), ss and ff, 1 and 2 GHz, commit c2ab903: every
tctrl row met (datasheet "TCTRL", figure table).

**Later (the lead's merge of issue 6).** A row is not replaced because the design stopped meeting
it: `tctrl_retune` is back as it was (retune_to_step1_cycles at most 5), beside the new rows
(`tctrl_retune_to_flush`, `tctrl_retune_release`, `tctrl_retune_release_min`, `tctrl_held_flush`),
and it stands in `signoff/pending` at 5.45 cycles until the hold tells a short level from a held one
or the logic's one-shot is shortened (attempt 1: the held flush on `rt2`, this note).

**Attempts 2 and 3 (branch tctrl, after b33fb84).** Both move the end of the hold from the second
synchroniser flop to the first, so that a level which has already fallen when F begins is not held.
They were run as scratch runs: `benches/tctrl.py` of this branch with the SIGNOFF_* settings of
`signoff sim ... tctrl --corner tt` and SIGNOFF_NETLIST on a patched copy of the netlist of
cells/tctrl.sch (build/attempts/, not committed), tt, 2.0 GHz.

| | change (netlist of cells/tctrl.sch) | retune_to_step1 | fall_to_step1 (latest / earliest) | protocol_errors | held_flush_errors |
|---|---|---|---|---|---|
| cell as it is (c2ab903) | hold `R a rt2`, `R rt2` | 5.45 | 2.45 / 2.15 | 0 | 0 |
| attempt 2 | the four hold devices' gates from rt2 to rt1 (`Nn_rd_rt2_s2_132`, `Np_rd_rt2_s2_133` on rt1_s2, `Nn_ad_rt2_s1_136`, `Np_ad_rt2_s1_139` on rt1_s1) | 4.45 (met) | 1.45 / 1.15 | 226 | 186 |
| attempt 3 | hold while both flops read high, `R a rt1 rt2`, `R rt1 rt2`: an N device on rt1_s2 in series and a P on rt1_s2 in parallel in R_D's hold branch, an N on rt1_s1 in parallel and a P on rt1_s1 in series in a_D's (4 devices, 2 wire loads) | 4.45 (met) | 1.45 / 1.15 | 226 | 186 |

Each met the row and broke design review T3's rows: tctrl_retune_release_min (1.15 against at
least 2), tctrl_held_flush and tctrl_protocol (every held flush ends a cycle before the conventions'
timing, and every later cycle is off by one). Neither was taken; the cell is as it was, and tt alone
was run since the rows fail there.

**Why no change of TCTRL can meet both.** The bench's first retune is a 3-cycle level whose rise
and fall both come 0.45 T before a rising ck. Its rise to step 1 is therefore 3 cycles plus its fall
to step 1, and step 1 starts at a rising ck, so the fall to step 1 is 0.45 plus a whole number of
cycles. Row tctrl_retune_release_min asks at least 2 cycles from every retune's fall (the
synchroniser's two flops before the last flush), which makes that 2.45 and the rise to step 1 5.45
at the least. Row tctrl_retune (at most 5) then needs a fall to step 1 of 1.45 for this level, which
that row forbids. The three attempts sit on the two sides of that arithmetic. The hold does not
enter it: H1 and H2 come before the fall, and only the fall's synchronisation fixes step 1.

**tctrl_st_rt1.** The rising-edge detect ST = rt1 & !rt2 reads the first flop. Reading the second
flop instead (ST = rt2 & !rt3, a third flop) would give the synchroniser's full two cycles before
the state sees the rise, but would move the rise to the first flush to 4.45 cycles (row
tctrl_retune_to_flush, at most 4) and the rise to step 1 to 6.45, so it works against this row too.
A metastable rt1 has the high half of its cycle to resolve before the next-state masters read ST
(tctrl_cases bench, doc/tctrl_smp.md).

**What is left.** A design-review decision on the row (its 5 cycles counted a single flush, before
T3 held it), or a logic one-shot of two input cycles or less, which the row's 3-cycle stimulus does
not exercise. The row stays on the pending list at 5.45 cycles with these three attempts.
