# The co-simulated logic did not start in a checkout whose path has a capital letter

**What failed.** `.ci/run` on a fresh clone in `mktemp -d /work/ci.XXXXXX` (here /work/ci.pg4kHd,
commit 851396c, 2026-12-21): every bench but two ran as before, but `loop` at tt and ff ended
"bench error: the loop never locked" within five minutes (code 32, band 0 at every `clk_sar`: the
logic's outputs never moved), and `loop` at ss and `loop_behav` hung, ngspice waiting on a lock
with no CPU time, until the run was stopped. Every earlier CI had cloned into an all-lower-case
path (/work/cirun, /work/cirun2).

**Cause.** The loop deck named the logic's compiled model for d_cosim by its absolute path,
`sim_args=["/work/ci.pg4kHd/build/rtl/boodle_ctrl.vvp"]`. ngspice lower-cases the netlist's
`.model` lines, quoted strings included, so Icarus was asked for /work/ci.pg4khd/...: "Unable to
open input file" in the log, after which d_cosim either ran with no logic (tt, ff) or never
returned (ss). The `.include` lines and the control section keep their case, which is why every
other bench ran.

**Fix.** loopdeck.local_vvp copies the compiled logic into the run folder, ngspice's working
directory, under a lower-case name of the deck's own (`loop_ctrl.vvp`, `loop_1g_ctrl.vvp`, ...;
written whole and then renamed, since loop_behav runs decks side by side in one folder), and the
deck names it relatively; a deck name that lower-casing would change is an error of the bench.
Check: `signoff sim signoff/boodle.toml loop_behav --corner tt --out build/Mend_UPPER_behav` (a
run folder with capitals) met all eight rows, lock 26.19 / 26.38 cycles as before.

**Left.** A d_cosim that cannot open its file hangs ngspice at ss rather than exiting; the
bench's `minutes` would stop it as a failure, but no check of the log catches the message
earlier.
