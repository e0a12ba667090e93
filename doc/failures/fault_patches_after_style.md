# Planted fault patches no longer applied after the style pass

**Seen.** Before the final CI of issue 15, `git apply --check` failed on six of the twenty patches
in tests/faults (lol_per_decision, oe_ignores_restart, pin_ignored, u2_judge_stopping,
u3_band_at_once, verify_no_move). Ten more applied only with fuzz. A clean-clone `.ci/run` of
0e791f8 had already started; it was stopped by hand.

**Cause.** The style pass rewrote comments in rtl/boodle_ctrl.sv and flow/boodle_ctrl.sdc. The
patches' context lines held the old comments.

**Fix.** Each patch was made again from its own removed and added lines, matched against the new
sources with comments set aside (b3c2c56). Every patch now applies with `git apply --check`. Each
patched file equals the one its old patch gave on 3833841, except for comments (code_outputs_hold
and the two cell patches were compared by their changed lines). The clean-clone CI of b3c2c56 gave
faults 19 of 19. Any change to a patched file's comments needs the same check of every patch.
