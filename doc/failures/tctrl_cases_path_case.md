# tctrl_cases: a run folder with capitals in its path

**What failed.** The first clean-clone CI of this work (`.ci/run` in /work/ci.NsElWU, a folder with
capitals in its name, at commit 623311c) stopped the bench `tctrl_cases` with "meta0:
/work/ci.nselwu/main/build/.../meta0.ic: No such file or directory", so the rows
`tctrl_clock_stop` and `tctrl_retune_cases` gave no value and signoff ended SIGNOFF FAIL. The
helper's runs had all used lower-case paths.

**Cause.** ngspice lower-cases the argument of `wrnodev`, the command that saves the node voltages
of one run for the `.ic` lines of the next. The bench gave it the run folder's absolute path, so
the file was written under a path that does not exist. `wrdata` keeps its argument's case, which is
why the other benches never met this (the d_cosim path of failure note `cosim_path_case` is the
same kind of fault).

**Fix.** `wrnodev` gets the file's bare name; ngspice runs in the run folder, so the file lands
where the bench reads it. `signoff sim signoff/boodle.toml tctrl_cases --corner ss --out
build/Sim_CaseCheck_MixedCase` (a path with capitals) then gave every figure as before: 0 errors
in each case, 25.329 M evaluations in 61 runs.
