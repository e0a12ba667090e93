===========================
BOODLE design review record
===========================

The table below holds every finding of the design review, with its fix and the run that covers it.
R1 to R14 come from "BOODLE design review of the plan", S1 to S5 from the issue "Cases from a second
review of the plan", T1 to T5 from its section "Second reading (turn 2)", and U1 to U10 and V1 to V5
from its section "Third reading (turn 3)". A run is a bench of ``signoff/boodle.toml`` and the rows
that judge its figures. Each figure names the run that made it, and the sign-off run of record is
the one CI makes. An open finding stands in ``signoff/pending`` under the key given in its status,
with its reason and its attempts. U1 to U6 were built by the issue "The logic's restart sources,
monitors and bring-up order made safe", U7 to U9 by the issue "Static phase error and dither as a
user meets them", and U10 by the issue "Close the corners and the verification".

A finding is **critical** when the clock at the root is wrong: a lock at a wrong period or phase, a
runt or a double pulse, or a loop that is stuck. It is **major** when the clock is lost to a
restart that was not needed, a status or an error is wrong or missing, a locked row misses or is
judged on the wrong case, or a sign-off run does not fit or cannot run. It is **minor** when a
margin or a budget is short while the rows are met, or the datasheet states less than the runs show.

.. list-table::
   :header-rows: 1
   :widths: 4 20 7 22 35 12

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - R1
     - An unannounced step (1.0 GHz to 1.9-2.0 GHz at ss, no ``retune``) locks at two periods; a
       step during the SAR locks 0.6 T off.
     - critical
     - A frequency monitor (256-pclk window, 3 % rule; doc/registers.md) and a single-edge verify
       before ``lock``. A 2.0 to 1.0 GHz step during the SAR has no fix: its eight decisions equal
       those of a constant 1.83 to 1.92 GHz input (doc/failures/logic_r1_sar_step.md). U6 bounds
       it. Found with it and fixed: a slowing step in band search halted in BAND_FAIL (planted
       fault ``band_fail_no_retry``).
     - ``model``, every ordered grid pair stepped while tracking (rows ``r1_relock_unannounced``,
       ``r1_wrong_locks``, ``r1_relock_failures``, ``r1_wrong_lock_hold``): worst relock 7093
       cycles, no run ending at a wrong period (signoff sim de63c3d, ``model``, tt). cocotb, 9
       unannounced cases: 8 met, ``unannounced/r1_sar_2p0_to_1p0`` locks at 0.49 periods (signoff
       sim de63c3d, ``logic``, tt; CI 878e187, ``logic``, tt and ff: 1 of 155). ``r1_tran`` at ss
       (``make r1-tran``): its run at 3d694ca ended after about 2 h 20 min with no figure.
     - open: ``R1``, ``boodle:spec:logic``, ``boodle:spec:logic_ff``
   * - R2
     - ``oe`` and ``dl_out`` cross inside the range at ss, the gate's latch goes metastable, and
       the spine gets a runt.
     - critical
     - OBUF retimes ``oe`` with two flops on the falling edge of ``dl_out``; ``oe_clr`` shuts the
       gate on a restart.
     - ``oe_runt``, ``oe`` swept ±20 ps in 2 ps steps around both ``dl_out`` edges (rows
       ``r2_min_pulse``, ``r2_min_high``, ``r2_runt_cases``): narrowest pulse 54.4 % of T, lowest
       peak 101.9 % of vdd, 0 of 172 cases bad (signoff sim d3b5906, ``oe_runt``, ss).
     - closed
   * - R3
     - Relock after an announced ``retune`` takes 30-36 cycles (the pclk crossing adds 6-9).
     - major
     - ``retune`` synchronised at the input rate inside TCTRL, a one-cycle flush, band search at
       once.
     - ``model``, 110 ordered grid pairs × 8 pclk write phases, and cocotb, the 110 pairs with
       CTRL.RETUNE at random pclk phases (rows ``relock_cycles``, ``r3_relock_failures``,
       ``r3_cocotb_relock``, ``r3_model_agreement``): model 26.85 cycles worst (1.1 to 2.0 GHz),
       cocotb 26.48, within 0.32 cycle (signoff sim de63c3d, ``model`` and ``logic``, tt).
     - closed
   * - R4
     - An input out of range (0.91 GHz at ff) hangs with no error, and a failed band search cannot
       be reported.
     - major
     - ``range_err`` with an error kind. The line reaches 0.85 to 2.2 GHz, so the frequency
       monitor reports TOO_SLOW or TOO_FAST, and BAND_FAIL reports a failed band search.
     - ``model``, 68 inputs out of range and 201 in range, and cocotb, 0.850-0.995 and
       2.005-2.150 GHz by 5 MHz (rows ``r4_wrong_kind``, ``r4_false_errors``, ``r4_bad_lock``):
       met (signoff sim de63c3d, ``model`` and ``logic``, tt). Bring-up code at 0.9, 2.2 and
       0.3 GHz and with forced decisions: met (signoff sim 389c78f, ``bringup``, each corner).
     - closed
   * - R5
     - A stopped input clock freezes the status: ``lock`` stays 1 and ``oe`` open.
     - major
     - A pclk-domain activity monitor: NO_CLOCK after 16 pclk cycles without a ``clk_sar`` edge,
       ``oe_clr``, a restart on the return.
     - cocotb, the input stopped 2 µs in tracking, 0.5 µs in the SAR and absent at release (rows
       ``r5_error_pclk``, ``r5_relock``): error 18.19 pclk cycles after the stop, lock 28.5 cycles
       after the return's restart (signoff sim de63c3d, ``logic``, tt). Bring-up code: "no clock",
       then lock (signoff sim 389c78f, ``bringup``, each corner). TCTRL's clock stop (row
       ``tctrl_clock_stop``): 0 errors (signoff sim 0d08f77, ``tctrl_cases``, ss;
       doc/tctrl_smp.md).
     - closed
   * - R6
     - The band-0 step is planned at the inverter limit (26-31 ps at ss), and the static error with
       every term reaches 6.2-6.7 % against 6 %.
     - major
     - An AOI22 and NOR2 cell, with the bands planned again from the measured cell.
     - ``dcdl_cell`` (rows ``r6_cell_lsb0``, ``line_lsb0``): 18.0 ps at ss (``dcdl_cell``, ss).
       ``model`` sweep of 1.95-2.0 GHz at ss (rows ``r6_phase_error``, ``r6_target_margin``):
       2.04 % worst phase error, 25.9 % target margin (branch ``model`` b651192, ``model``, ss).
     - closed
   * - R7
     - Binary cap weights give equal steps: band 3 reaches 832 ps at ff, and 1.0-1.14 GHz never
       locks there.
     - major
     - Bands planned as ``d_0 + b·u``, with the unit sized from band 3 at ff.
     - ``line`` at ff (rows ``r7_cell_b3_c24``, ``r7_line_b3_c24``, ``range_cover``): 1106 ps at
       code 24 in band 3, cover margin 19.4 % (helper runs of ``signoff sim ... line``). ``loop`` at
       1.0 GHz ff: band 3, code 20, 26.18 cycles (signoff sim with the bench's chgtol ladder;
       sign-off run c137e6d with chgtol=1e-16).
     - closed
   * - R8
     - Band search at code 28 leaves 3 codes of headroom, so warming or a supply rise takes the
       code to 31 and loses lock.
     - major
     - Band search tests code 24 (lock codes about 13 to 24).
     - ``model``, line and replica drifted ±15 % and a supply ramp of 0.665 to 0.735 V at 1.39 GHz
       ss (rows ``r8_drift_losses``, ``r8_ramp_losses``): no loss of lock, codes 8 to 29 (branch
       ``model`` b651192, ``model``, tt, ss, ff). ``r8_tran`` at ss (``make r8-tran``, 7.5 to 9
       hours of one core): its runs at 3d694ca and bd8f669 were stopped with no figure.
     - open: ``R8``
   * - R9
     - A binary code decoded to the thermometer passes through other codes at 15/16, and
       ``clk_out`` gets a double pulse.
     - critical
     - ``scode`` and ``band`` straight from flops (a thermometer register).
     - ``glitch``, one-bit 15/16 steps over the cycle at 2 GHz (rows ``r9_extra_edges``,
       ``r9_missing_edges``): 0 extra, 0 missing (``glitch``, ss).
     - closed
   * - R10
     - ``early`` must reach the code in the untimed T/2 before ``clk_sar``, and at 2 GHz ss every
       decision can read late.
     - critical
     - ``clk_sar`` at the falling ``ck`` of C3 (1.5 T for ``early``), and the SDC holds
       ``early``'s input delay. The code's own delay to its pins has no fix yet
       (doc/failures/flow_code_output_delay.md).
     - ``loop`` at ss 2.0 GHz (rows ``lock_cycles``, ``static_phase_error``): 26.41 cycles,
       2.07 % (signoff sim d3b5906). Static timing of ``early`` to the code at the slow corner:
       70.96 ps of slack (signoff sim 941fc56, ``flow``). With the flow's logic delays: 26.62
       cycles, 4.22 % (signoff sim abfd3fa), and the code misses its 150 ps.
     - open: ``boodle:spec:flow_setup``
   * - R11
     - The line gets too little of the jitter allocation (88 stages at 1 GHz ss): about 1.13 ps in
       all against 1.0 ps.
     - major
     - None taken: the sizing that meets 1.0 ps takes the line to 496 µW against its 250 µW
       (doc/failures/jitter_line_noise.md).
     - ``jitter`` at ss 1 GHz by block and by cell, with a 10-stage chain probe (rows ``jitter``,
       ``jitter_chain_cell``): 1.712 ps, the line 1.698 ps, 366 fs a cell against 208 fs (signoff
       sim 4bb825d, ``signoff sim signoff/boodle.toml jitter --corner ss --at fin_ghz=1.0``).
     - open: ``R11``, ``boodle:spec:jitter``, ``boodle:spec:jitter_chain_cell``
   * - R12
     - One flipped decision near a code boundary fails the model agreement.
     - major
     - The table is measured with the clock running, the model starts from the transistor state at
       the step, and the rms is taken over 8 decisions. With the flow's logic delays the code
       reaches the line after the next launch, which has no fix of its own (cause
       ``boodle:spec:flow_setup``).
     - ``loop`` at ss 2.0 GHz (rows ``model_agreement``, ``r12_step_sweep``): 1.57 %, sweep 1.57 to
       6.88 % (signoff sim 9a5f2e1, ``loop``, ss); 5.22 % at tt 1.0 GHz (signoff sim e0273fb).
       With the flow's logic delays: 48.56 %, sweep 50.76 %, the other five points 3.69 to 5.09 %
       (CI ef6fbd8, ``loop``).
     - open: ``boodle:spec:model_agreement``, ``boodle:spec:r12_step_sweep``
   * - R13
     - The benches do not fit CI's 120 minutes.
     - major
     - Two transients a band, an 84-cycle loop, and each bench cut to what its rows need
       (doc/cost.md). The loop at 1.0 GHz is out of reach with this deck (ten attempts,
       doc/failures/loop_cost_trtol.md).
     - Every bench prints ``device_evals_m``. Row ``r13_loop_cost`` (125 M a run): tt 157.3 / 103.0
       M, ss 156.3 / 107.7 M, ff 182.9 / 132.9 M at 1.0 / 2.0 GHz, met at tt and ss 2.0 GHz only
       (CI 8e38930).
     - open: ``boodle:spec:r13_loop_cost``
   * - R14
     - SMP is not reset before the first step, so the first band decision can read its power-up
       state (6.9 % phase error at ss).
     - major
     - ``rst_dff`` is high while ``rstn`` is low and in the release flush.
     - ``startup``, SMP's storage forced to 0 and 1, ``fb`` early and late (row
       ``r14_startup_wrong``): 0 wrong of 4 at tt, ss, ff (``startup``).
     - closed
   * - S1
     - SMP is reset on the edge at which the logic captures ``early``.
     - critical
     - An output latch in SMP, closed by ``rst_dff`` before the flop's delayed reset. The SDC holds
       ``early``'s minimum change time.
     - ``smp`` (row ``s1_early_hold``): ``early`` holds to the next C1 with 14.6 ps to spare at ff
       (sign-off run f16032f, ``smp``). Minimum change time 264.6 ps (signoff sim d4133c6,
       ``smp``). Hold in the routed logic at the fast corner: +213.20 ps (signoff sim 941fc56,
       ``flow``).
     - closed
   * - S2
     - Every announced ``retune`` cuts a clock pulse short.
     - critical
     - The retune sequence: TCTRL holds two cycles while ``oe = oe_q & ~restart`` shuts OBUF, then
       flushes. The narrowest pulse had been a low pulse in ordinary tracking (a one-LSB dither
       step on a 54.5 % high phase); OBUF's balanced gate and the spine stand-in's balanced
       pre-drivers bring it to 45.52 % (doc/failures/s2_low_pulse_dither.md).
     - ``s2``, the transistor loop at ss 1.0 GHz with ``retune_pin`` high 6 cycles (rows
       ``s2_min_pulse``, ``s2_min_high``; planted fault ``oe_ignores_restart``): the retune cuts no
       pulse, every high pulse 103.03 % of vdd or more, relock 26.15 cycles, the narrowest pulse
       45.52 % of T (signoff sim 8c9fe2f, ``s2``, ss).
     - open: ``s2_cases`` (other corners and retune paths not run)
   * - S3
     - Restarts that the logic starts leave the gate open during trials.
     - critical
     - Every restart source (loss of lock, the frequency monitor, the clock's return) goes out as a
       one-shot through TCTRL's retune sequence.
     - cocotb, ``oe`` low while ``restart`` is high checked in every case (rows
       ``logic_tb_failures``, ``logic``; planted faults ``oneshot_at_restart``,
       ``freq_step_32pct``): met (signoff sim de63c3d, ``logic``).
     - closed
   * - S4
     - The verify step has no margin.
     - major
     - The final code is F = R − 1 and is verified there.
     - cocotb noise run, 1 ps rms on every decision, 1,000 seeded acquisitions (rows
       ``s4_late_locks``, ``s4_false_errors``; planted fault ``final_code_r``): 0 late locks, 0
       false errors, slowest 26.5 cycles (signoff sim de63c3d, ``logic``, tt).
     - closed
   * - S5
     - The phase-step test gives the loop nothing to recover from.
     - major
     - Bench ``s5``: the locked loop is set to R + 3 and R − 3 through MODE 3 and released to
       MODE 0 for 8 decisions each, against the model. With the flow's logic delays it has no fix
       of its own (cause ``boodle:spec:flow_setup``).
     - ``s5`` at ss 2.0 GHz (rows ``s5_start_high``, ``s5_start_low``): 1.68 % and 1.09 % (signoff
       sim e0273fb, ``s5``, ss). With the flow's logic delays: 27.50 % and 69.39 % (CI ef6fbd8,
       ``s5``).
     - open: ``boodle:spec:s5_start_high``, ``boodle:spec:s5_start_low``
   * - T1
     - Cost caps that cannot add up: six loop runs at 125 M exceed a 700 M cap for the whole run.
     - major
     - Each loop run at most 125 M, the whole run at most 1,000 M, and S2 and S5 as one-corner
       benches. Not met, because the loop alone nearly fills 1,000 M and cannot come down at
       1.0 GHz.
     - Each bench's ``device_evals_m`` (datasheet, section 21): 2,375 M in the spec check with
       s5's cut, about 142 minutes of a two-core machine at 5.62 µs an evaluation with static_mm
       (benches/cost_estimate.py on the clean-clone CI of 3833841).
     - open: ``T1``, ``boodle:spec:r13_loop_cost``
   * - T2
     - ``relock_cycles`` judged on the unannounced step fails by construction, since the monitor's
       window is hundreds of cycles.
     - major
     - The row reads the announced relock. The unannounced one is ``relock_unannounced_cycles``,
       with its own row.
     - ``model`` (rows ``relock_cycles``, ``r1_relock_unannounced``): 26.85 cycles worst (signoff
       sim de63c3d, ``model``, tt).
     - closed
   * - T3
     - A ``retune`` level held through a frequency change leaves the loop stuck.
     - critical
     - TCTRL holds the flush while the synchronised ``retune`` is high and starts at its fall, and
       each restart source gives its own edge. The former row ``tctrl_retune`` now reads 5.45
       cycles against 5, and no TCTRL meets it with ``tctrl_retune_release_min``
       (doc/failures/tctrl_retune_row_held.md).
     - ``tctrl`` (rows ``tctrl_held_flush``, ``tctrl_retune_release``,
       ``tctrl_retune_release_min``): 0 held-flush errors, 2.15 to 2.45 cycles to step 1 (branch
       ``tctrl`` c2ab903, tt, ss, ff). cocotb, the pin held 200 ns across 2.0 to 1.2 GHz (planted
       faults ``pin_ignored``, ``idle_in_retune``, ``oneshot_at_restart``): relock 25.92 cycles from
       the fall (signoff sim de63c3d, ``logic``, tt).
     - open: ``boodle:spec:tctrl_retune``
   * - T4
     - In the frozen, manual and 2^N modes every decision is equal, and loss of lock restarts the
       loop over and over.
     - critical
     - Loss of lock counts once per code update and is off in the frozen and manual modes.
     - cocotb, each mode held 10 µs (planted faults ``lol_per_decision``, ``every_2n_plus_1``): no
       restart (signoff sim de63c3d, ``logic``, tt). The model's modes equal the logic's decisions
       (signoff sim cb6a5cb, ``logic``, ss).
     - closed
   * - T5
     - Jitter integrated only to f/2 drops the white noise and reads 4.5 to 7 times low.
     - major
     - Each spectrum is integrated well past its bandwidth, with thermal and flicker printed apart.
     - ``jitter`` at ss 1 GHz, 1 MHz to 1000 THz, failing when the last decade holds 1 %: thermal
       1.710 ps, flicker 0.079 ps, and 0.511 ps when cut at f/2 (signoff sim 4bb825d,
       ``signoff sim signoff/boodle.toml jitter --corner ss --at fin_ghz=1.0``).
     - closed
   * - U1
     - A 3-cycle ``retune_pin`` pulse is caught by the 100 MHz pclk about 30 % of the time. When it
       is missed, the next window restarts a loop that had relocked, and the gate shuts for about
       30 cycles.
     - major
     - Every restart that TCTRL takes toggles a ``clk_sar`` flop, whose synchronised edge is a
       restart source in the pclk domain.
     - cocotb ``u1_pin_pulse``: pin pulses of 2 to 12 input cycles across 1.0 to 1.5 GHz after
       three locked windows: relock in 26.49 cycles at worst, no restart and LOL_COUNT 0 over three
       windows after it (row ``u1_restarts_after_relock``: 0; signoff sim b8aeeef, ``logic``, tt).
       ``logic_tb`` part 12: a 3 ns pulse between two pclk edges. Planted fault
       ``u1_restart_unreported`` (the report left out of the monitor's restart sources) fails
       ``logic_tb_failures``.
     - closed
   * - U2
     - The input stops 4 to 19 pclk cycles before a window ends, and the window latches TOO_SLOW.
       ``lock`` stays low after the return, and the first window in range restarts the loop.
     - major
     - A window with any pclk cycle without a ``clk_sar`` edge is not judged, and a restart clears
       TOO_SLOW and TOO_FAST.
     - cocotb ``u2_stop``: the stop at every pclk offset from 2 to 20 before a window's end, at
       1.0 and 1.05 GHz (38 cases): lock 28.5 cycles at worst after the return's restart, no second
       restart, no TOO_SLOW (rows ``u2_relock``, ``u2_second_restarts``; signoff sim b8aeeef,
       ``logic``, tt). ``logic_tb`` part 12: the stop 5 pclk cycles before a window's end. Planted
       fault ``u2_judge_stopping`` fails ``logic_tb_failures``.
     - closed
   * - U3
     - A MODE 3 band change in tracking (band 3 to 0 at ff 1.0 GHz) sends about 110 ps (11 % of T)
       to the spine with ``lock`` and ``oe`` high.
     - critical
     - A new MAN_BAND loads in order: ``oe`` low with the code frozen for a whole step, ``track``
       low for one acquisition step in which MAN_BAND and MAN_CODE load while ``rst_dcdl`` holds
       the line empty, then ``track``, then ``oe``.
     - cocotb: in every case of every group ``band`` changes only after ``oe`` has been low over
       two falling ``ck`` edges; ``u3_band`` (4 cases): ``oe`` low 3.0 cycles before the band
       changes (row ``u3_oe_low_before_band``; signoff sim b8aeeef, ``logic``, tt). ``logic_tb``
       part 7 checks the order edge by edge; planted fault ``u3_band_at_once`` fails
       ``logic_tb_failures``. The transistor run ``glitch_band``
       (the IP's analog blocks, TCTRL's own ``clk_edge``, ``rst_dcdl`` and ``clk_sar``, the
       logic's outputs as sources): ff 1.0 GHz band 3 to 0, 46.30 % of T and 103.71 % of vdd;
       ss 2.0 GHz band 0 to 1 with MAN_CODE 9, 45.57 % and 102.47 %; no runt at the spine (rows
       ``u3_min_pulse``, ``u3_min_height``; signoff sim of b8aeeef's working tree,
       ``glitch_band``, ff and ss; doc/u3_band_change.md). The first ss run, with the code kept
       at 21 in band 1 (about two periods), missed at 42.31 %: MAN_CODE now loads with the band
       (doc/failures/u3_band_code_frozen.md).
     - closed
   * - U4
     - ``presetn`` rising more than 16 pclk cycles before the input clock costs a second
       acquisition, and lock comes 36.5 cycles after the release.
     - major
     - A restart that TCTRL reports after the count at which NO_CLOCK latched serves the clock's
       return.
     - cocotb ``u4_bringup``: ``presetn`` 1 and 5 µs and 130 to 200 ns (2 ns steps) before the
       clock, at 1.0 and 2.0 GHz (76 cases), TCTRL's flops at 0 as after power-up: lock 25.5
       cycles after the clock's first edge, one restart (the release flush), no fall of lock, no
       ``oe_clr`` after lock, LOL_COUNT 0 (rows ``u4_bringup_lock``, ``u4_bringup_restarts``;
       signoff sim b8aeeef, ``logic``, tt). NO_CLOCK never reaches the pins once served, so the
       2.0 GHz gaps of 134 to 144 ns, where NO_CLOCK latches after lock has risen, keep ``lock``
       (they dropped it while the pins waited for the clk_sar domain). Planted fault
       ``u4_return_not_served`` fails ``u4_bringup_restarts``.
     - closed
   * - U5
     - The model halts, restarts and takes its reference where the logic does not (the cases of U1,
       U2 and U4), and ``r3_model_agreement`` compares only the two worst relocks.
     - major
     - The model follows the logic in each place, and the agreement is taken pair by pair.
     - ``model`` follows the logic flop for flop in the pclk domain (doc/model.md). ``logic``: the
       110 pairs compared one by one, worst difference 0.364 cycles (row ``r3_model_agreement``;
       signoff sim b8aeeef, ``logic``, tt). ``model``: the U1, U2, U4 and unannounced cases
       (136) run in the model, 2 miss (row ``model_logic_cases``: the listed
       ``r1_sar_2p0_to_1p0`` and ``r1_early_1p0_to_2p0``, a two-period lock the model shows and
       cocotb's emulator does not; signoff sim b8aeeef, ``model``, tt).
     - open: ``boodle:spec:model_logic_cases``
   * - U6
     - An unannounced 2.0 to 1.0 GHz step during the SAR raises ``lock`` at 0.46 to 0.49 periods
       until loss of lock 24 cycles later.
     - critical
     - The input contract holds the frequency from release to lock unless ``retune`` announces a
       change. In MODE 0, loss of lock acts on four equal updates just after lock, so a wrong lock
       ends 9 cycles after it rises. MODE 1 keeps eight.
     - ``model`` over every ordered grid pair and step position in acquisition (2,640 runs a
       corner): 50 wrong first locks at tt, and lock held past the rule's 9.3 cycles in 21 runs, to
       the run's end where a step after the verify's decision settles at two periods (row
       ``u6_wrong_lock_hold`` missed; signoff sim b8aeeef, ``model``, tt). S4's noise run with each
       lock held 12 steps: 0 late locks, 0 false errors, 0 losses (row ``s4_losses_of_lock``); the
       MODE 1 drift case at N = 7: 0 losses (row ``u6_mode1_drift``). The cocotb case
       ``unannounced/r1_sar_2p0_to_1p0`` stays a listed miss; its wrong lock now ends 9.0 cycles
       after it rises. Planted fault ``u6_lol_eight_only`` fails ``logic_tb_failures``.
     - open: ``boodle:spec:u6_wrong_lock_hold``, ``boodle:spec:logic``
   * - U7
     - Static phase error is judged on nominal devices, while 15 mV mismatch draws moved the lock
       point by up to 1.5 % of T at ss 2.0 GHz.
     - major
     - Each seeded draw's block delays go into the model's table slots, and the row is
       ``max(|μ + 3σ|, |μ − 3σ|)`` of the signed error.
     - ``static_mm`` at ss (30 draws on RX, TCTRL, SMP, OBUF, the spine and the replica):
       1.13 % at 1.0 GHz, 3.48 % at 2.0 GHz, 10.43 % at 1.767 GHz, where the draws lock either
       side of a band-1 code boundary (signoff sim 9073196, ``static_mm``). ``make loop_mm``: with
       the line nominal each draw moves the transistor loop within 0.05 % of T of the model's move
       (datasheet, section 11).
     - open: ``boodle:spec:static_mm_worst`` (three attempts, doc/failures/u7_static_mismatch.md)
   * - U8
     - The budget takes LSB/2 at 2.0 GHz only. Mid-range at ss the loop tracks in band 1 near code
       10, where an LSB is 6.8 % of T and the static error reaches 3.8 %.
     - minor
     - The datasheet gives the static error and the dither worst over the whole range. The fine
       interpolating stage is the fix.
     - ``model`` sweep in 1 MHz steps at every corner (rows ``u8_static_worst``,
       ``u8_dither_worst``): 2.81 / 3.76 / 2.73 % of T at tt 1.258 / ss 1.767 / ff 1.624 GHz
       (signoff sim 7c2c550, ``model``); ``loop`` there: 2.32 / 3.85 / 1.77 % (``make worst`` at
       7c2c550; datasheet, section 6). With U7's and U9's terms the worst passes 6 %.
     - open: ``u8_with_terms``, ``u8_dither_worst``, ``dither_stretch`` (three attempts,
       doc/failures/u8_static_range.md)
   * - U9
     - The replica's RX copy does not see the pad's edge rate: a 60 ps edge moves the static error
       by 1.6 to 2.0 % of T at 2.0 GHz against a 0.3 % plan.
     - minor
     - The datasheet states the static error against the edge rate, and RX's input stage is sized
       for at most 1 % of T per 50 ps.
     - ``loop`` at ss and tt 2.0 GHz with 15, 30 and 60 ps edges (``make edges``; datasheet,
       section 19). RX's input stage is now 16 P / 20 N fins and the replica's RX copy 8 / 10: from
       15 to 60 ps the error moves +0.54 % of T at ss and +0.37 % at tt (signoff sim 4447d6d,
       ``loop``, 2.0 GHz), against +1.63 % at ss with the 4 / 4 stage
       (doc/failures/u9_input_edge.md). The change moves the static error at ss 2.0 GHz to 4.80 %
       (met) and puts ``model_agreement`` at tt 1.0 GHz at 40.03 % (pending, as at ss 2.0 GHz).
     - closed; ``boodle:spec:model_agreement``
   * - U10
     - The step control has no margin at ff: the loop aborts off the grid, and the model's ff line
       runs abort on small OBUF changes, so the balanced OBUF was reverted.
     - major
     - Step control with margin at every corner, and OBUF's balanced gate restored.
     - ``loop`` at 1.133, 1.333, 1.533, 1.733 and 1.933 GHz at tt, ss and ff (``make offgrid``;
       datasheet, section 17): all 15 runs lock (26.19 to 26.60 cycles, 0.965 to 1.019 periods) and none aborts (signoff sim 5499fc1, loop; the ff points of a second checkout of 5499fc1). The loop's chgtol is 1e-16 at every corner and the
       model tables' line runs take 1 ps at ff; every ff table deck, also on three OBUF variants
       that had aborted at 2 ps, ran (doc/failures/loop_offgrid_abort.md, model_tables_step.md).
       Row ``obuf_duty``: 51.09 / 51.38 / 50.94 % at tt / ss / ff (signoff sim 8c9fe2f, ``obuf``).
     - closed
   * - V1
     - U3's flush as first planned: OBUF shuts only two falling ``dl_out`` edges after ``oe``, and
       the acquisition step's C1 launch reaches ``dl_out`` 95 ps before ``rst_dcdl`` cuts it, so a
       runt passes.
     - critical
     - The order in U3, with the gate shut a whole step before ``track`` drops.
     - U3's transistor glitch run ``glitch_band``: the gate shut 1120.5 ps (ff) and 813.4 ps (ss)
       before the band bits move, no runt at the spine (see U3).
     - closed
   * - V2
     - The loop's 1.0 GHz runs cost 149 to 175 M before the ff step-control change, so a 150 M cap
       a bench and 100 minutes on 2 cores leave no room for the new benches.
     - major
     - The loop stays out of the per-bench cap, the 2-core target is set from the new benches'
       counts, and TCTRL's mismatch draws run in one bench (``static_mm``, which took in ``tctrl_mm``).
     - Each bench's ``device_evals_m`` (doc/cost.md), as T1.
     - open: ``T1``, ``boodle:spec:r13_loop_cost``
   * - V3
     - U7 as first planned adds a launch-to-decision skew, which cancels at lock, and takes mean +
       3σ of a signed error.
     - major
     - U7's table slots a draw and ``max(|μ ± 3σ|)``.
     - U7's ``static_mm`` derives each draw's offset from its table slots, with the launch
       cancelling, and its rows take ``max(|μ ± 3σ|)`` (signoff sim 9073196, ``static_mm``).
     - closed
   * - V4
     - U6's four-equal rule trips at a true lock in MODE 1 (N = 7, ss 1.0 GHz, R8's drift) and never
       acts in S4's run.
     - major
     - The short rule in MODE 0 only, S4 with each lock held 12 steps, and a MODE 1 drift case.
     - S4 with each lock held 12 steps: 0 losses; the MODE 1 drift case: 0 losses (signoff sim
       b8aeeef, ``logic`` and ``model``, tt).
     - closed
   * - V5
     - ``presetn`` 130-160 ns before the clock at 1.0 GHz: NO_CLOCK fires with ``clk_sar``
       running, and lock is dropped and reacquired about 60 cycles after the release.
     - major
     - Any restart reported after NO_CLOCK's latched count serves the return.
     - U4's cocotb cases at 130-200 ns gaps, 1.0 and 2.0 GHz: every case passes (signoff sim
       b8aeeef, ``logic``, tt).
     - closed
