# The bench `model` shadowed the package `model`

**What failed.** A scratch driver that put `benches/` first on the import path and imported the
bench's module failed with "cannot import name 'blocks' from partially initialized module
'model'": benches/model.py was found as the package `model`.

**Cause.** The bench's script and the model's package share the name the limits fix (bench
`model`). model/tables.py put `benches/` at the head of `sys.path`, so any later `import model`
from a process that had not imported the package yet could load the bench instead.

**Fix.** model/tables.py appends `benches/` to the import path (after the project's root), and
benches/model.py puts the project's root ahead of its own folder; the bench runs as `__main__`,
never as `model`. `import model` from the project's root (the cocotb bench) reaches the package.

**Run.** Scratch driver of the bench's functions at tt (07:41), then `signoff sim
signoff/boodle.toml model --corner tt`.
