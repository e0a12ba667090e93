# style pass: usage texts held in module docstrings

**What failed.** Cutting every module docstring to the ruled banner left `__doc__` as None in the
scripts that print it. `flow/delays.py`, `flow/interface.py` and `flow/plot_placed.py` (now
`plots/placed.py`) raise
`SystemExit(__doc__)` on a wrong argument count, which with None exits 0 and prints nothing: a
wrong call would have looked like a run that passed. Six plot scripts, `benches/wire_table.py` and
`benches/offgrid.py` take argparse's description from `__doc__.split(...)` and would have stopped
with an AttributeError at start.

**Cause.** The docstring was both the file's header and a value the code reads.

**Fix.** The scripts whose bodies the style pass may edit print a literal usage line (exit code 1)
or give argparse a literal description. `benches/offgrid.py`, whose body another helper edits,
keeps a one-line docstring under its banner. `python3 -c "import ..."` of every module and
`--help` of every plot script were run after the change.
