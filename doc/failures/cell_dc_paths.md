# DC paths inside the cells did not make the ff operating point solve without rshunt

**What failed.** Issue 7's `cell_dc_paths`: give the cells' floating nodes a DC path in the
cell, then drop `rshunt=1e9` from the benches that no longer need it. Only the rx bench could drop
it; the cells were left unchanged for DC paths.

**Which nodes float at ff** (0.735 V, -40 C). Each deck's operating point solved twice, with
`rshunt=1e9` and `1e11`; a node that moves by more than 10 mV between the two has no conductance
but leakage (about 1e-12 A at -40 C), and rshunt sets its voltage:
- OBUF (the obuf bench's deck: OBUF, the spine, two line cells): the mid nodes of its 2-stacks,
  fp1 fp2 (master keepers' PMOS), gn1 gn2 (slave keepers' NMOS), pq1 pq2 (slave NORs' PMOS),
  x1 x2 (master NANDs' NMOS), gx (the gate's NMOS stack). All are nodes between a device at its
  rail whose gate holds it off and a device passing a level at Vgs near 0.
- dcdl_cell: ne and np (the AOI's two NMOS stacks), in both line cells of that deck.
- TCTRL alone (ck, rstn, retune, track low): ad_p1_22, bd_p3_33, c1s_n1_72, c1s_n2_73, csd_n1_38,
  csd_n2_39, hs_p1_64, rf_n1_85, rs_p1_129, sr_p1_82, st_p1_2: mid nodes of NOR and NAND3 stacks.
  Without rshunt its operating point fails (source stepping failed).
- SMP alone (fb, smp_en, sample_range low, rst_dff high): fmn_n1_5, fsf_n1_10, gcb_n1_0. Its
  operating point solves without rshunt.
- RX: none. Its operating point at ff solves without rshunt (one "singular matrix" note at the
  first step of source stepping, which common.py's op_notes_harmless clears when the stepping
  completes).

The "singular matrix: check node ...nc2#di" of the earlier notes names a pivot, not a node without
a path: the band MOS capacitor alone (drain, source and bulk at vss, 92 fins) solves at ff with its
gate at -0.2, 0 and 0.05 V without a note, and its gate node has the 1 GOhm bleed of
line_cap_node_op.md.

**Tried: ties in OBUF.** A tie is one minimum device from a stack's mid node to the opposite rail,
gated by the stack's rail-side input: with the rail device it forms an inverter, so the mid node
always holds the value the stack would pass, and the gate's function does not change (checked node
by node: the NAND/NOR relation, the keeper's NOT(mb), the clear). 13 ties for the 9 nodes above
plus fn1, fn2, gp1, gp2 (which float with `in` high). On the obuf bench's deck at ff, without
rshunt (scratch, /tmp/cells_op/obuf_ff):
- with the bench's `gminsteps=0` (source stepping only): source stepping failed with and without
  the ties (at the low source steps a tie is off like every other device). 1 GOhm resistors on
  fp, gn and pq (a test, not a fix) solved it.
- with ngspice's gmin stepping: without ties, dynamic gmin, true gmin and source stepping all
  failed; with the ties on fp, gn and pq, on fp, gn, pq and x, and with all 13, dynamic gmin
  stepping completed; with the ties on fp, gn, pq and gx it failed again. Whether the operating
  point is found still depends on the Newton path, not on a node without a path.
- `noopiter` (straight to gmin stepping) solved the deck without ties and gave a singular-matrix
  note with them.
So the ties change which Newton path succeeds and do not make the point robust; 13 devices in OBUF
(and in every deck that holds it, the loop's among them) were not worth that, and none was
committed. The tie on gx alone was also tried in a transient (the model's line runs at ff, on
a re-sized OBUF): it cured one abort and another came elsewhere (doc/failures/obuf_duty_skew.md).

**Tried: smp without rshunt.** At ff the one-step run's operating point failed (dynamic gmin
stepping failed). At ss the bisection found the flip point (-0.7275 to -0.7251 ps, -0.7263 with
rshunt), but the resolution runs, 1 fs to 20 ps on the early side, read late ("early did not rise
on the early side"): without rshunt the nodes held by leakage alone set the flip point to the
femtosecond differently in the bisection's one-sampler decks and the resolution deck. rshunt
keeps SMP's decks consistent at that scale; it stays.

**Cause.** At -40 C the kit's devices leak about 1e-12 A; a node between stacked devices, or one
that a device passes at Vgs near 0, has almost no conductance in any state where the stack is
off, and CMOS stacks have such states in every gate with two inputs or more. A DC path that
leaves the logic unchanged needs a device per stack node (more for 3-stacks), and even then the
operating point depends on the Newton path (above). What solves it reliably is a conductance
that does not depend on the supply: rshunt, or no operating point at all (`uic` with the supply
ramped, as the line benches, replica and startup do).

**Kept.** rshunt=1e9 stays in obuf and oe_runt (OBUF's and the line cells' stack nodes), tctrl
(TCTRL's), smp (above), startup and loop (all cells), replica (uic; kept as it was) and
model/tables.py (all cells): 1 nA at 1 V, 2 mV/ns on a 0.5 fF node. rx drops it (572d63b):
`signoff sim signoff/boodle.toml rx --corner C -j 1`, every figure the same to the printed digits
as with rshunt at ff (rx_power_uw 5.8819 against 5.8851, rx_pad_load_ff 0.54472 against 0.54492),
and at tt and ss against doc/rx_obuf.md.

**The loop without rshunt.** `signoff sim signoff/boodle.toml loop --corner ff --at fin_ghz=1.0
-j 1` on the cells of 3998d11 (2f992f8's cells) with loop.py's OPTIONS at "xmu=0.45" (rshunt
dropped in the worktree for that run only, not committed): no operating point. Dynamic gmin, true
gmin and source stepping all failed ("singular matrix: check node n.xcore.xdcdl.x0.nc2#t" and
x30's, then "Timestep too small; initial timepoint"), 6891 Newton iterations (about 7.5 M device
evaluations) before the abort. The loop keeps rshunt.

**Not done.** Device ties for the band capacitors' gates in place of the 1 GOhm
bleed resistors (R1, R2 in dcdl_cell; Rt0, Rt1 in the replica): a tie gated by the band bit's
complement needs an inverter in each of the 32 cells (64 devices, 6 % of the loop deck's 1082)
or the complements as new ports from LDRV.

**Runs.** Scratch decks in /tmp/cells_op (hdr_ff.spice: the ff corner's header): cell/ (TCTRL
and SMP alone, `.op`), obuf_ff/ (the obuf bench's deck at ff, 2.0 GHz, from `signoff sim` at
2f992f8 with OBUF's 8-fin pull-up), rx/ (the rx bench's deck); `signoff sim` of rx at tt, ss, ff
(572d63b) and of smp at ff and ss with the option removed (not committed); the loop at ff, 1.0 GHz, without
rshunt on the cells of 3998d11 (below).
