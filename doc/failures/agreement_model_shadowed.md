# loop bench: ImportError before the run, once model_error_pct was added

**What failed.** `signoff sim signoff/boodle.toml loop --corner ss --at fin_ghz=2.0` at 5d5026f
(the first commit of benches/agreement.py) exited 1 before ngspice started: "cannot import name
'blocks' from partially initialized module 'model' (benches/model.py)". No loop figure came out.

**Cause.** The same as `cocotb_model_shadowed`: benches/loop.py puts benches/ first on Python's
path (for common.py), so `from model import ...` in benches/agreement.py found benches/model.py
(the model's bench) instead of the package model/ at the project's root.

**Fix.** benches/agreement.py puts the project's root first before it imports the model, as
benches/modellib.py does; loop.py and s5.py import the model only after agreement (9a5f2e1). The
run was then made again at 9a5f2e1 (doc/logic_loop.md, "The model against the transistors").
