# BOODLE datasheet: the cost of the benches (design review R13)

CI runs `signoff run signoff/boodle.toml` on a machine of two cores. The whole run is budgeted at
1,000 M device evaluations (about 80 minutes of two cores at 9.6 us an evaluation), and each
`loop` run at 125 M (project row `r13_loop_cost`). This chapter gives, bench by bench and corner by
corner, the count, the wall time it implies on CI, the `minutes` that signoff/boodle.toml allows,
and the run that made each figure.

## How a bench counts

A device evaluation is one Newton iteration of one BSIM-CMG instance (the kit's `N` devices).
ngspice counts its Newton iterations from the start of a session and clears the count only at
`reset` (further `tran` commands, `alter` and `destroy all` keep adding to it; checked on a
scratch deck: readings of 20131, 40262 and 60394 after three transients, 20131 after a `reset` and
a fourth). So `common.run_ngspice` writes `rusage totiter` and a mark line before each `reset` and
before `.endc` of every deck, and a run's iterations are the readings before the reset marks plus
the last reading before the end mark. Each iteration loads every device once, so a run's
evaluations are its iterations times the `N` instances of the deck once flattened
(`common.count_n_devices`, which follows `.include` files and the subcircuits). The flattening was
checked against ngspice's own expanded listing (`listing e`, instance lines whose name starts with
`n`): 6 and 6 for the rx deck, 1082 and 1082 for the loop deck. A run whose log holds no reading is
an error of the bench, never 0. Runs from threads (oe_runt, loop_behav) add up under a lock.
`common.main` prints after the bench's figures `device_evals_m` (all its runs) and `ngspice_runs`,
once: `loopdeck.report` no longer prints its own. logic_tb runs no ngspice and prints 0 and 0.

## Seconds an evaluation

Each run's ngspice seconds (the time from start to exit of the ngspice process, which
`common.main` prints as "# ngspice seconds") over its evaluations, on this machine: 8 cores shared
by five helpers, one thread a run, three of this work's runs at once and other helpers' beside
them. SEC_EVAL_TEXT

The CI estimate below takes EST_US us an evaluation, the most measured on a run over 10 M, and
one core a bench (signoff runs benches side by side on the two cores; no bench runs two ngspice
at once: `oe_runt` now runs one at a time, `loop_behav` runs two, but costs no BSIM-CMG evaluation).
A bench's `minutes` is at least three times that estimate, rounded up, and never under 5.

## Bench by bench

TABLE

## What changed, and what the figures did

CHANGES

## Not done

NOTDONE
