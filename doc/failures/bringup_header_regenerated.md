# bring-up: the header check passed on a changed description

**What failed.** With a field of sw/boodle_regs.toml moved on purpose (STATUS.TRACK to bit 13),
`python3 -m pytest tests/unit` still passed the test that the committed header is the
generator's output, while the RTL and datasheet tests failed as they should.

**Cause.** The Makefile rebuilt sw/boodle_regs.h from the description whenever the description
was newer, and the unit tests build the library with `make sw` first: the test run itself
rewrote the committed header before comparing it.

**Fix.** `make sw` no longer writes the header; `make regs` does, on request. The unit test now
fails on a description that the committed header does not match, as it did on the same trial.
