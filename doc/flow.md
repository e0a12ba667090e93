# BOODLE datasheet: the logic's flow (OpenROAD on ASAP7)

`boodle_ctrl` (rtl/boodle_ctrl.sv) goes from RTL to a routed block through the stock
OpenROAD-flow-scripts at `$FLOW_HOME` on its asap7 platform, configured by `flow/config.mk` and
constrained by `flow/boodle_ctrl.sdc`. The bench `flow` (benches/flow.py; `make flow`) runs the flow,
the flow's KLayout DRC deck on the routed GDS and `flow/sta.tcl` on the routed database with the
flow's extracted parasitics, and prints the rows' figures. No file of the flow is copied into the
repository; the bench's run folder holds the flow's work.

"The flow run" below is `make flow` (`signoff sim signoff/boodle.toml flow`) at commit da43d1e
(2026-12-22, 2 cores, OR_SEED 1; build/signoff/boodle.sim.flow/spec/flow/tt): every figure the same
to the last printed digit as the first such run at 941fc56, whose flow/logic_delays.json the loop
runs below used (the same delays). Its STA figures are flow/sta.tcl's on the run's 6_final.odb and
6_final.spef. The bench printed: failures 152 (36 setup endpoints and 116 DRC markers),
setup_slack_ps -107.15, hold_slack_ps 17.594, drc_violations 116, route_drc_violations 0,
scode_delay_ps 225.63, band_delay_ps 256.35, power_uw 386.51, cells 2934, flops 349, cell_area_um2
399.89, die_area_um2 1187.8, device_evals_m 0, ngspice_runs 0.

The bench runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish drc` in its run
folder (WORK_HOME `orfs/`, NUM_CORES 2), then flow/sta.tcl at the flow's slow and fast corners, and
at the typical one for power and the loop's tt delay. `setup_slack_ps` and `hold_slack_ps` are the
worst over the slow and fast corners, with early's and restart's paths printed apart (design
review R10, S1). `drc_violations` counts the markers of the KLayout deck (`6_drc.lyrdb`) and
`route_drc_violations` the detailed router's count after its last pass. `failures` sums violating
endpoints, slew, load and fanout violations, unconstrained endpoints and both DRC counts.
`scode_delay_ps` and `band_delay_ps` are the latest outputs after clk_sar at the slow corner, and
`power_uw` is taken at the typical corner with the clocks at their rates and other inputs at 0.1
toggles a cycle. A failing flow step, a missing report or an unparsed figure fails the bench. No
transistor corner bears on it (the configuration says `no_corners`), so its rows sit at tt.

## Configuration (flow/config.mk)

| setting | value | why |
|---|---|---|
| PLATFORM, ASAP7_USE_VT | asap7, LVT | the kit's cells; low threshold as the transistor blocks' devices (attempt 3 of the failure note: RVT left early's path 151 ps short) |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | adders as gates that ABC maps for speed; with the platform's full-adder cells early's path to the code was 1,405 ps of cells against 992 ps (RVT, slow corner, after synthesis with no wires; scratch synthesis runs of 66d15e2's config in build/flow_try) |
| ABC_CLOCK_PERIOD_IN_PS | 1500 | clk_sar's period; the flow's own parse of the SDC misses a period given as a Tcl variable |
| CORNER | WC | synthesis at the slow corner |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | timing repaired at both corners (ASAP7 SS 0.63 V 100 C, FF 0.77 V 25 C) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 10, 5 ps | hold repaired with 10 ps to spare |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN, PLACE_DENSITY | 40 %, 1, 2 um, 0.55 | the floorplan below |
| OR_SEED | 1 | the flow's only seed |

## Floorplan

Sized from the synthesised cells: 2,709 cells (349 of them flops) and 371.3 um2 after synthesis at the slow corner
(synth_stat of the flow run; plain yosys maps the RTL to about 1,967 cells, 349 flops). At 40 %
utilisation the core is 928 um2, a square of 30.5 um, with 2 um to the die's edge: the die is
1,187.8 um2 (34.5 um square). After placement, the clock trees and timing repair (buffers, hold
buffers) the block holds 2,934 logic cells of 399.9 um2 (LEF class CORE), 349 tie cells for the
flops' unused set or reset pins, and 4,623 taps, fillers and decaps. doc/plots/flow_placed.png is the placed and routed block
(OpenROAD's own picture of the flow run, drawn by plots/placed.py from `make flow-delays`).

![placed block](plots/flow_placed.png)

## Interface (flow/boodle_ctrl.sdc)

Times count from the ideal clk_sar edge, the falling ck of C3 (architecture, "Operation"); TCTRL's
delay to clk_sar is the clock's source latency, and each port delay is given with
`-source_latency_included`, so it counts from ck. The derate is 5 %, early and late, on cells and
nets (`set_timing_derate`). Transitions are 10-90 %, the Liberty's thresholds.

| item | value | source |
|---|---|---|
| clk_sar | period 1500 ps (a third of 2.0 GHz) | specification |
| clk_sar source latency | 38.4 (min) / 39.2 ps (max) after ck's fall | signoff sim d4133c6, tctrl, ss, fin_ghz=2.0 (clk_sar_after_ck_fall_ps 39.191; 20 rises read by flow/interface.py) |
| clk_sar transition | 19.5 ps | the same run (rises 19.0 to 19.5 ps) |
| pclk | 10,000 ps (100 MHz), asynchronous to clk_sar | specification |
| early, max | 850 ps: decision edge 1.5 T before clk_sar, plus 100 ps | architecture "Operation"; limit smp_early_valid (47.3 ps measured at ss, signoff sim d4133c6, smp, ss) |
| early, min (hold) | 264.6 ps: early's first change after the falling ck of C3 | smp bench early_hold_ps, row s1_early_hold: 274.47 at ss, 264.59 at ff (signoff sim d4133c6, smp, ss and ff) |
| early transition | 8.0 ps | the smp ss run's step.dat (flow/interface.py) |
| restart, max / min | 302.2 / 291.7 ps: it changes only at the rising ck T/2 after a clk_sar edge, 52.2 / 41.7 ps after it | signoff sim d4133c6, tctrl, ss, fin_ghz=2.0 (7 rises and 7 falls, flow/interface.py) |
| restart transition | 28.7 ps | the same run |
| scode, band, track, oe | valid 150 ps after clk_sar at the logic's pin (output delay 1350 ps) | architecture's code-path budget (design review R10) |
| restart -> oe | 150 ps from restart's arrival | the same budget (the loop deck gives every output one delay) |
| band[0], band[1] load | 36.1 / 72.1 fF (setup), 25.5 / 50.7 fF (hold) | signoff sim 66d15e2, flow_loads, tt / ss / ff: b0 29.6 / 25.5 / 36.1, b1 59.1 / 50.7 / 72.1 fF |
| scode bit load | 0.85 fF (setup), 0.73 fF (hold) | the same runs: 0.766 / 0.727 / 0.846 fF (LDRV's gates and the cell's entry gate) |
| APB inputs, outputs | 30 % of pclk, min 0 | an assumption for the SoC's bus |
| crossings pclk <-> clk_sar | `set_max_delay 1500 -ignore_clock_latency`, `set_false_path -hold` | every crossing ends on a synchroniser (configuration, restart handshake, NO_CLOCK and loss-of-lock toggles, Gray counter, status and code) |
| presetn, retune_pin | `set_max_delay 1500` from the pin, no hold | asynchronous: presetn is released while TCTRL holds clk_sar low; TCTRL and a pclk flop synchronise retune_pin |
| retune, lock, range_err, oe_clr | `set_max_delay 1500`, no hold | read through synchronisers (TCTRL, the SoC) or OBUF's asynchronous clear |

The band loads are the flow_loads bench's measurement, not the 30 and 60 fF of the pending item
band_bit_drive: 25.5 to 36.1 and 50.7 to 72.1 fF over the corners (the gates' capacitance rises at
ff, -40 C).

The flow_loads bench holds one LDRV and the 32-cell line at code 16 with rst_dcdl and clk_edge low.
scode[16], b0 and b1 each rise once from an ideal source with a 20 ps edge on a net with the usual
wire load, and the charge each source gives over its edge and settling, over vdd, is the load
(`scode_load_ff`, `b0_load_ff`, `b1_load_ff`). flow/interface.py reads the SDC's TCTRL and SMP
figures from the runs' waveforms after the power-up state settles (from ck 3): clk_sar's rise
after ck's fall and its 10-90 % times, restart's edges after the rising ck before them, and early's
10-90 % times from the smp run's `step.dat` (`python3 flow/interface.py TCTRL_RUN SMP_RUN`, the
folders that `signoff sim signoff/boodle.toml tctrl --corner ss --at fin_ghz=2.0` and `smp --corner
ss` leave).

## Results

The flow run, corner by corner (flow/sta.tcl; slack with the 5 % derate; delays after clk_sar at
the logic's pin, latest arrival):

| figure | slow (SS 0.63 V 100 C) | fast (FF 0.77 V 25 C) | typical (TT 0.70 V 0 C) |
|---|---|---|---|
| worst setup slack | **-107.15 ps** (band[1]) | +12.74 ps | -32.41 ps |
| setup endpoints failing | 36 (every scode and band bit, track, oe) | 0 | |
| worst hold slack | +29.06 ps | +17.59 ps | +17.95 ps |
| early -> code, setup (R10) | +70.96 ps (scode[8]) | | |
| restart, setup / hold | +81.15 ps (oe) | +229.37 ps | |
| early, hold (S1) | | +213.20 ps (dsum_q[5]) | |
| scode after clk_sar | 225.6 ps | 112.2 ps | 158.6 ps |
| band after clk_sar | 256.3 ps | 136.5 ps | 181.6 ps |
| track / oe after clk_sar | 211.6 / 215.4 ps | 109.4 / 111.4 ps | 148.3 / 150.9 ps |
| restart -> oe | 68.8 ps | 37.7 ps | 49.5 ps |
| power (tracking, bus idle) | 355.9 uW | 495.9 uW | **386.5 uW** |
| leakage | 37.07 uW | 2.01 uW | 3.74 uW |

Slew, capacitance and fanout limits: no violation. check_setup: no unconstrained endpoint (the
asynchronous pins and outputs above have no clock delay by design). The detailed router ends with 0 violations of its own rules; the flow's KLayout deck gives 116
markers on the routed GDS: 90 in the routing (M1.S.2 35, M4.S.5 32, M1.S.6 14, V1.S.4 7, M4.S.3
2) and 26 inside the kit's cells and via definitions (TIEHIx1, DFFASRHQNx1, AO211x2, the power
grid's vias; failure note doc/failures/flow_drc_markers.md).

Row by row: `flow_setup` misses (-107.15 ps at the slow corner), `flow_hold` is met (+17.59 ps at
the fast corner), `flow_drc` misses (116 markers). The early-to-code path of design review R10 meets with
70.96 ps at the slow corner, and early's hold (S1, the true minimum change time) with 213.20 ps.

**The miss.** scode and band are the architecture's code-path budget: valid 150 ps after clk_sar.
At the slow corner the band path is the clock tree (87 ps), ASAP7's only asynchronous-reset flop
(DFFASRHQNx1, clock to QN 75 ps), an inverter and a BUFx24 into 72 fF (68 ps with the wire): with
no clock tree at all it would still be about 154 ps. The budget cannot be met by the flow with
this RTL and library (failure note doc/failures/flow_code_output_delay.md, three attempts); what
is left is a decision for the project: registers without asynchronous reset on scode and band (a
synchronous clear, since clk_sar is held low in reset), a larger budget with LDRV's 40 ps and the
60 ps of margin, or a later clk_sar.

## Power for the datasheet

The logic's power at the typical corner, tracking at 2.0 GHz (clk_sar 667 MHz, pclk 100 MHz), the
APB bus idle, early toggling on half of clk_sar's edges and each cell's activity propagated from
there: **386.5 uW** (clock trees 195 uW, registers 111 uW, gates 80 uW, leakage 3.7 uW; the flow
run). The architecture's power budget (540 uW of the 1000 uW at tt 2 GHz) names only the
transistor blocks; the loop bench's 191.0 uW (CI 8e38930) is the transistor blocks alone. With
the logic the IP takes about 580 uW at tt 2 GHz, inside the 1000 uW limit.

## The loop with the flow's delays

`make flow-delays` writes flow/logic_delays.json from the flow run's STA log (flow/delays.py; its
first keys say that it is generated and from which run): for each loop corner the latest arrival
of scode, band, track and oe after clk_sar at the matching Liberty corner, and their largest,
which benches/loopdeck.py now gives every output of the co-simulated logic in place of the 150 ps
budget: ss 256.35 ps (band; scode 225.63), tt 181.61 ps, ff 136.46 ps.
The delays are taken with the SDC's 5 % late derate
(`python3 flow/delays.py STA_LOG "RUN NAME" [OUT]`).

The loop at ss, 2.0 GHz with them (`signoff sim signoff/boodle.toml loop --corner ss --at
fin_ghz=2.0` on abfd3fa's tree, the fast ngspice build, 616 s) against CI 8e38930 (150 ps):

| figure | flow's delays (256.35 ps) | CI 8e38930 (150 ps) | limit |
|---|---|---|---|
| lock_cycles | 26.62 | 26.41 | <= 30 |
| lock_periods | 0.962 | 0.982 | 0.5 to 1.5 |
| static phase error | 4.22 % | 2.15 % | <= 6 % |
| tracking dither, pk-pk (stretch) | 9.49 % of T (47.5 ps) | 3.67 % | <= 2 % |
| track_failures | 0 | | 0 |
| model_error_pct (model_agreement) | **48.56 %** | within 1.57 to 5.22 % (all six points) | <= 20 % |
| R12's sweep of the step, worst | **50.76 %** | 6.9 to 11.5 % (all six points) | <= 20 % |
| power (the transistor blocks) | 129.9 uW | | |
| device evaluations | 107.38 M (14 runs) | 107.7 M | |

At tt 2.0 GHz with 181.61 ps (`signoff sim signoff/boodle.toml loop --corner tt --at fin_ghz=2.0`
on abfd3fa's tree, 442 s) the loop is as before: lock 26.45 cycles and 1.008 periods (CI 8e38930:
26.39 and 1.008), static phase error 0.64 %, dither 5.56 % of T (5.54 %), model_error_pct 3.69 %,
R12's sweep worst 11.43 %, power 190.97 uW (191.0), no tracking failure; 102.64 M evaluations.
The 1.0 GHz points and ff were not rerun.

The loop still locks and tracks at ss 2.0 GHz, but its phase error doubles and the dither grows
to about two and a half LSB, and the model, whose logic moves the code at once, no longer agrees
with the transistors after the phase step: model_agreement and r12_step_sweep miss at this point
(pending, with this run). By the figures above the code reaches the line about 39 + 256 + 40 ps
after ck's fall, later than the next launch T/2 = 250 ps after it, which is what the code-path
budget of design review R10 is for; the decisions of this run were not read (its folder was reused
by the tt run before they were).

## Run time and cost

The flow run took 16.0 minutes of wall time (961.5 s) on 2 cores (NUM_CORES 2, on this machine
shared with other work): synthesis to the routed GDS about 6.5 minutes (detailed routing the
longest step), the KLayout deck 9.3 minutes, the STA under a minute. That is over the few minutes
that CI's two cores were meant to give the bench; the deck alone takes most of it. The bench runs no ngspice (device_evals_m 0,
ngspice_runs 0); its [[bench]] entry allows 45 minutes. The deck is the flow's own and cannot be
cut; the bench stops at what its rows need (the routed GDS, its DRC and the STA).

flow_loads: 3.34 / 3.49 / 3.30 M device evaluations at tt / ss / ff, one ngspice run each
(signoff sim 66d15e2).
