# oe_runt at ss: "Unknown model type bsimcmg_va" in one of two parallel runs

**What failed.** In the CI run of 5cd0317 on a clean clone (/work/cihead, 2026-12-21) the bench
`oe_runt` at ss stopped with "runt_500_open: ngspice exited 1: Unknown model type bsimcmg_va -
ignored": that ngspice had not loaded the kit's BSIM-CMG OSDI model, while its twin run
(runt_500_close, same folder, same moment) had. The same bench passed in the CI of 60ce961.

**Cause.** oe_runt and loop_behav run two ngspice at once in one folder, and each call of
common.run_ngspice rewrote `.spiceinit` by opening it for writing, which first truncates it. An
ngspice starting in that instant read an empty `.spiceinit`, so no `osdi` line, no model. A race,
so it shows only now and then.

**Fix.** common.write_spiceinit writes the file under a name of its own and renames it into
place (an atomic replace), so a starting ngspice reads either the whole old file or the whole
new one, both complete. Checked by `signoff sim signoff/boodle.toml oe_runt --corner ss` on a
clean clone; a race that no run shows is not thereby proved absent, but no reader can now see a
truncated file.
