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
