# logic bench: every case "did not run" after the model's bench arrived

**What failed.** `signoff sim signoff/boodle.toml logic --corner tt` (and ss, ff) at 5a0378e, the
first runs after branch `model`'s bench was merged: the table was measured, then "cocotb run
ended with RuntimeError: Simulation terminated abnormally", every case of tests/cases/ counted as
not run, and the bench exited 1 ("no test ran"). The cocotb log showed the test module's import
failing: `from model import blocks` had loaded benches/model.py (the model's bench), which
imports modellib, which imports `model` again: "cannot import name 'blocks' from partially
initialized module 'model'".

**Cause.** The bench put benches/ on Python's path (for common.py), and cocotb's runner hands the
bench's whole path to the simulator's Python. Once benches/model.py existed, the name `model`
could resolve to it instead of the package model/ at the project's root.

**Fix.** benches/logic.py puts tb/ and the project's root first and benches/ last on its path
(which the simulator inherits), and tb/test_logic.py puts the root first before importing the
model. The same three corner runs were then repeated (doc/cocotb.md, "Figures by corner").
