# BOODLE: the plot scripts

The scripts in `plots/` draw the PNG files of `doc/plots/` from the folders that bench runs leave.
Each reads only what a run wrote and stops on a missing or incomplete input rather than drawing part
of the data. The run is named in the caption or at the foot (given with `--what` or `--label`, or
the file read), except in plots/tctrl.py, whose title names only the bench, corner and frequency,
and plots/relock.py, whose `--what` is optional. The scripts that read waveforms measure them with
the benches' own functions, so the plot shows what the bench judged.

| script | output | input |
|---|---|---|
| `plots/lock.py` | `lock_tt_1g.png` | a loop run folder holding `NAME.dat` |
| `plots/s2.py` | `s2_retune_ss_1g.png` | an s2 run folder holding `s2.dat` |
| `plots/u3.py` | `u3_band_change_ss_2g.png` | a glitch_band run folder holding `glitch_band.dat` |
| `plots/agreement.py` | `agreement_ss_2g.png`, `agreement_s5_ss_2g.png` | the `command.log` of loop or s5 runs |
| `plots/relock.py` | `relock_ss.png` | the `model_table.json` of a model run |
| `plots/tuning.py` | `tuning.png`, `tuning_wire2x.png` | the line bench's `line_codes.csv` |
| `plots/ripple.py` | `ripple.png` | two ripple run folders |
| `plots/jitter.py` | `jitter_sources.png` | a jitter run folder |
| `plots/tctrl.py` | `tctrl_timing.png` | a tctrl run folder holding `tctrl.dat` |
| `plots/placed.py` | `flow_placed.png` | a flow run folder |

## Lock transient (plots/lock.py)

    python3 plots/lock.py RUN_FOLDER [--name loop] [--fin 1.0] [--vdd 0.7] [--retune]
                          [--what "loop bench, tt, 1.0 GHz"] [--out doc/plots/lock_tt_1g.png]

The run folder is the one a loop run leaves, for example
`build/signoff/boodle.sim.loop/spec/loop/tt_fin_ghz_1.0` after `signoff sim signoff/boodle.toml
loop --corner tt --at fin_ghz=1.0`. The plot shows code and band against input cycles, lock, track,
oe and range_err, and each decision's margin. The measurements are loopdeck's on the stimulus the
run used: the phase-step run by default, or with `--retune` the register retune run of loopdeck
(loop_behav's `loop_retune_1g` and `loop_retune_2g`). A run whose `retune` output rises after lock
but that is not named a retune run is refused, as is `--retune` on a run with no retune. A pin
retune run of the s2 bench is drawn by plots/s2.py.

## Announced retune at the spine (plots/s2.py)

    python3 plots/s2.py RUN_FOLDER [--fin 1.0] [--vdd 0.665] [--what "signoff sim ..."]
                        [--retune-cycle K] [--out doc/plots/s2_retune_ss_1g.png]

The run folder is the one an s2 run leaves (`signoff sim signoff/boodle.toml s2 --corner ss --at
fin_ghz=1.0 --out build/sim_TAG` leaves `build/sim_TAG/spec/s2/ss_fin_ghz_1.0`). The stimulus is
rebuilt from benches/s2.py's constants. The top panel shows code, band, retune, lock and oe over the
run. The lower panels show spine_out and clk_out where the gate shuts and where it reopens, with
each whole spine pulse's width in % of T above (high) or below (low) it, in red under 45 %.

## Manual band change (plots/u3.py)

    python3 plots/u3.py RUN_FOLDER --fin 2.0 [--vdd 0.665] [--what "signoff sim ..."]
                        [--out doc/plots/u3_band_change_ss_2g.png]

The run folder is the one a glitch_band run leaves (`signoff sim CONFIG glitch_band --corner ss
--out DIR` leaves `DIR/spec/glitch_band/ss`). The plot shows the logic's oe, track and band bits,
OBUF's retimed enable, dl_out and the spine's output, with each whole spine pulse's width marked as
in plots/s2.py. The pulses are the bench's (`s2.pulses`).

## Model and transistor margins (plots/agreement.py)

    python3 plots/agreement.py COMMAND_LOG [COMMAND_LOG ...] --what "CAPTION" --out PNG

Each COMMAND_LOG is a bench's printed output (signoff leaves it as `command.log` in the run folder),
and every `# model...:` table that benches/agreement.py printed in it becomes a panel: one for the
loop bench, two for s5.

## Frequency steps on the model (plots/relock.py)

    python3 plots/relock.py TABLE_JSON [--what "model bench, ss, ..."] [--out PNG]

TABLE_JSON is the table a model run wrote (`signoff sim signoff/boodle.toml model --corner ss`
leaves `build/signoff/boodle.sim.model/spec/model/ss/model_table.json`). The left panel is an
announced step, 1.0 to 2.0 GHz with CTRL.RETUNE held over the change (pclk 100 MHz): band and code
against input cycles from retune's fall, and lock. The right panel is the unannounced step of the
same size (design review R1): the code tracks to the second harmonic with lock held until the
frequency monitor's window ends, then the restart and the lock at one period, as loop delay in
periods.

## Tuning curves (plots/tuning.py)

    python3 plots/tuning.py [FOLDER ...] [-o doc/plots/tuning.png]
    python3 plots/tuning.py --x1 build/signoff/boodle/spec/line \
        --x2 build/signoff/boodle-wire2/spec/line -o doc/plots/tuning_wire2x.png

By default the script reads the `line_codes.csv` tables of `signoff sim signoff/boodle.toml line
--corner tt,ss,ff` in `build/signoff/boodle.sim.line/spec/line/<corner>/`; other folders, one per
corner, can be given. With `--x1` and `--x2` it draws the curves at 1x and at 2x wire loads side by
side on one delay scale. Each side takes the line bench's folders of one run, one per corner, or one
folder holding `tt/`, `ss/` and `ff/`, and needs all three corners. The wire load of each folder is
read from its `header.spice`, and the script fails on a PNG over 150 kB.

## Supply ripple (plots/ripple.py)

    python3 plots/ripple.py FULL_FOLDER STEPPED_FOLDER --label "..." [-o doc/plots/ripple.png]

The two folders are ripple runs, each holding `command.log` (the bench's table of every measured
edge) and `ripple.sp` (whose title names the stimulus): the sine over one ripple period (`--at
ripple_full=1`) and the stepped stimulus the bench keeps. Launch i of the sine lies at (i + 1/2) T f
of the ripple period, because the sine starts half a period before the first measured launch, and
point j of the stepped stimulus at j / 8 of it.

## Jitter by source (plots/jitter.py)

    python3 plots/jitter.py RUN_FOLDER --label "signoff sim <commit>, jitter, ss"
                            [-o doc/plots/jitter_sources.png]

The run folder must hold the bench's `jitter_density.csv` and `command.log`.

## TCTRL's outputs (plots/tctrl.py)

    python3 plots/tctrl.py [RUN_FOLDER]

The default folder is the one `signoff sim signoff/boodle.toml tctrl --corner tt` leaves
(`build/signoff/boodle.sim.tctrl/spec/tctrl/tt_fin_ghz_2.0`, 2 GHz). The plot shows four windows:
the release and acquisition steps 1 and 2, tracking into the short retune (3 cycles: H1, H2 and two
flush cycles), the retune held 20 cycles in tracking, and the one held 20 cycles in acquisition (the
flush held while the synchronised retune is high, then one last flush and step 1).

## The placed block (plots/placed.py)

    python3 plots/placed.py RUN_FOLDER "RUN NAME" [OUT]

The run folder is the flow bench's (for example `build/signoff/boodle.sim.flow/spec/flow/tt`). The
script draws OpenROAD's headless screenshot of the routed block's placement
(`reports/.../final_placement`) with the run named at the foot.
