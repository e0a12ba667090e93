# bring-up: every bad-argument case missed on its message

**What failed.** The first run of the bench `bringup` (development run: signoff sim, bringup, tt, on
16008ae with the bench's first, uncommitted version; the fix is in 83ad6bf) missed the nine bad-argument cases: each returned
BOODLE_E_ARG, but the message read afterwards was "ok".

**Cause.** The C side keeps the last message in a `thread_local` string, as errno is kept. The
bench calls the code in a `cocotb.task.bridge` thread, a new thread each call, and read
`boodle_last_error()` from the simulator's thread, whose own message was still "ok".

**Fix.** The binding (sw/bringup.py) reads `boodle_last_error()` in the calling thread right
after each call and keeps it; `Bringup.last_error()` returns that. The C interface is unchanged:
a caller reads the message in the thread that made the call (doc/bringup.md, section 2).
