# ==================================================================================================
# Makefile: BOODLE's build, benches and sign-off
# ==================================================================================================
SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/boodle.toml

CELLS_SCH := $(wildcard cells/*.sch)
CELLS_SPICE := $(patsubst cells/%.sch,build/cells/%.spice,$(CELLS_SCH))
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlists rtl sw regs unit sim test r1-tran r8-tran offgrid wire2x wire-table crossings crossings-table flow flow-delays clean

all: netlists rtl sw

# Set-up on a fresh machine: the Python packages the benches and plots import, and the folder
# xschem needs in HOME.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p "$(HOME)/.xschem"

netlists: $(CELLS_SPICE)

# xschem needs $HOME/.xschem; a fresh HOME has none and xschem then exits 1 with no netlist.
build/cells/%.spice: cells/%.sch cells/%.sym cells/xschemrc $(wildcard cells/devices/*.sym)
	@mkdir -p build/cells "$(HOME)/.xschem"
	cd cells && $(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* missing or without .subckt $*"; rm -f $@; exit 1; }

rtl: build/rtl/boodle_ctrl.vvp

build/rtl/boodle_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s boodle_ctrl $(RTL)

# The bring-up code: C++17, position independent, for ctypes. sw/boodle_regs.h is generated from
# sw/boodle_regs.toml by `make regs` and committed; tests/unit checks that it is current.
SWDIR ?= build/sw
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -fPIC -Wall -Wextra
SW_SRC := sw/boodle_bringup.cpp
SW_HDR := sw/boodle_bringup.h sw/boodle_regs.h

sw: $(SWDIR)/libboodle_bringup.so

$(SWDIR)/libboodle_bringup.so: $(SW_SRC) $(SW_HDR)
	@mkdir -p $(SWDIR)
	$(CXX) $(CXXFLAGS) -shared -o $@ $(SW_SRC)

regs:
	$(PYTHON) sw/gen_regs.py

# The main job: signoff sim prints the bench's figures and every row met or missed (pending and
# stretch rows miss here too); make exits on the bench's own output: 0 when the loop ran and locked,
# 1 when the bench failed or never locked. Then the lock plot into the run's folder.
SIM_OUT ?= build/signoff/boodle.sim.loop
SIM_RUN := $(SIM_OUT)/spec/loop/tt_fin_ghz_1.0

sim: setup netlists rtl
	rm -f $(SIM_RUN)/command.log
	signoff sim $(CONFIG) loop --corner tt --at fin_ghz=1.0 --out $(SIM_OUT); \
	  echo "sim: signoff sim exit $$? (its rows above; the job's exit is the bench's lock below)"
	@grep -q '^device_evals_m = ' $(SIM_RUN)/command.log 2>/dev/null \
	  || { echo "sim: the loop bench failed ($(SIM_RUN)/command.log)"; \
	       grep -h '^bench error' $(SIM_RUN)/command.log 2>/dev/null; exit 1; }
	@grep '^lock_cycles = ' $(SIM_RUN)/command.log \
	  || { echo "sim: the loop never locked ($(SIM_RUN)/command.log)"; exit 1; }
	$(PYTHON) plots/lock.py $(SIM_RUN) --out $(SIM_OUT)/lock_tt_1g.png \
	  --what "make sim ($(HEAD_COMMIT)): loop bench, tt, 1.0 GHz, every block transistors"

# The long transistor cases (doc/transistor_cases.md): signoff/boodle-long.toml includes the main
# configuration and adds their benches, so that `signoff run signoff/boodle.toml` (make test) never
# runs them. Each writes to a folder of its own.
LONG_CONFIG := signoff/boodle-long.toml

r1-tran: setup netlists rtl
	signoff sim $(LONG_CONFIG) r1_tran --corner ss -j 1 --out build/sim_r1_tran

r8-tran: setup netlists rtl
	signoff sim $(LONG_CONFIG) r8_tran --corner ss -j 1 --out build/sim_r8_tran

# Design review U10: the loop's step control off the frequency grid. One signoff sim runs the 15
# points (three at a time) into build/offgrid; run.txt names the commit that ran. A failed run fails
# signoff sim after the others have run, and the generator then refuses the table.
OFFGRID_J ?= 3
OFFGRID_FREQS := $(shell $(PYTHON) -c 'import sys; sys.path.insert(0, "benches"); import offgrid; print(",".join(f"{f:g}" for f in offgrid.FREQS))')

offgrid: setup netlists rtl
	rm -rf build/offgrid && mkdir -p build/offgrid
	git describe --always --dirty --abbrev=7 > build/offgrid/run.txt
	status=0; signoff sim $(CONFIG) loop --corner tt,ss,ff --at fin_ghz=$(OFFGRID_FREQS) -j $(OFFGRID_J) \
	  --out build/offgrid/sim || status=1; \
	$(PYTHON) benches/offgrid.py build/offgrid && exit $$status

# Every bench at every corner, judged by signoff: SIGNOFF OPEN (exit 0) when all that fails is on
# signoff/pending, SIGNOFF FAIL (exit 1) otherwise. Only SIGNOFF PASS is signed off.
unit: setup
	$(PYTHON) -m pytest -q tests/unit

test: setup netlists rtl unit
	signoff validate $(CONFIG)
	signoff run $(CONFIG)

# The doubled-wire-load variant: signoff's [vars] wire = "2" includes spice/wire_x2.spice (wire_ff
# 0.3 fF) after each corner's parameters; the limits are unchanged. Its output goes to a folder of
# its own, so the 1x run's (build/signoff/boodle, from `make test`) is kept. The 2x verdict is
# printed, not a gate: a row missed at 2x is the table's to show, and the table is written whatever
# the verdict; the generator fails on a row that could not run at 2x, a missing corner or an unread
# line. Name the 1x run: make wire2x WIRE1X_RUN="signoff run COMMIT, ..." (the 2x run is named
# from this checkout's commit, in $(WIRE2X_DIR).run).
WIRE1X_DIR ?= build/signoff/boodle
WIRE2X_DIR ?= build/signoff/boodle-wire2
WIRE2X_J ?= 2
WIRE1X_RUN ?=
WIRE2X_RUN ?= $(shell cat $(WIRE2X_DIR).run 2>/dev/null)
HEAD_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . || echo +changes)

wire2x: setup netlists rtl
	@test -n "$(WIRE1X_RUN)" || { echo "wire2x: name the 1x run (WIRE1X_RUN=\"signoff run COMMIT, ...\")"; exit 1; }
	@test -s $(WIRE1X_DIR)/report.json || { echo "wire2x: no 1x run in $(WIRE1X_DIR) (make test first)"; exit 1; }
	signoff validate $(CONFIG)
	rm -f $(WIRE2X_DIR).run
	signoff run $(CONFIG) -D wire=2 -j $(WIRE2X_J) --out $(WIRE2X_DIR); rc=$$?; \
	  echo "wire2x: signoff exit $$rc (the 2x verdict above)"; \
	  echo "signoff run $(HEAD_COMMIT), -D wire=2" > $(WIRE2X_DIR).run; test $$rc -le 1
	$(MAKE) wire-table WIRE1X_RUN="$(WIRE1X_RUN)"

wire-table:
	@test -n "$(WIRE1X_RUN)" -a -n "$(WIRE2X_RUN)" || { echo "wire-table: name both runs (WIRE1X_RUN, WIRE2X_RUN)"; exit 1; }
	$(PYTHON) benches/wire_table.py --x1 $(WIRE1X_DIR) --x2 $(WIRE2X_DIR) \
	  --name1 "$(WIRE1X_RUN)" --name2 "$(WIRE2X_RUN)"
	$(PYTHON) plots/tuning.py --x1 $(WIRE1X_DIR)/spec/line --x2 $(WIRE2X_DIR)/spec/line \
	  --caption "1x: $(WIRE1X_RUN); 2x: $(WIRE2X_RUN)" -o doc/plots/tuning_wire2x.png

# The crossings (specification, "Verification"): one signoff sim a bench and crossing, each in its
# own folder under $(CROSSINGS_DIR), up to $(CROSSINGS_J) at once with one ngspice thread each; then
# benches/crossings.py writes doc/datasheet.md's section 18 table from them. The table step fails
# on a run that crashed, a missing figure or verdict, or an unread line; a missed row is the
# table's to show. crossings-table writes the table again from the runs already made.
CROSSINGS_DIR ?= build/crossings
CROSSINGS_J ?= 2

crossings: setup netlists rtl
	$(PYTHON) benches/crossings.py run --dir $(CROSSINGS_DIR) -j $(CROSSINGS_J)
	$(MAKE) crossings-table

crossings-table:
	$(PYTHON) benches/crossings.py table --dir $(CROSSINGS_DIR)

# The logic's flow is the flow bench (benches/flow.py); a run that printed its figures is named in
# build/flow.run, and make exits with signoff's verdict. flow-delays writes flow/logic_delays.json
# (the loop deck's logic delays) and the placement plot from that run.
FLOW_RUN_DIR ?= build/signoff/boodle.sim.flow/spec/flow/tt

flow: setup
	@mkdir -p build
	rm -f build/flow.run
	set -o pipefail; signoff sim $(CONFIG) flow | tee build/flow.log; rc=$$?; \
	  if grep -q '^flow tt: .*setup_slack_ps=' build/flow.log; then \
	    echo "signoff sim $(HEAD_COMMIT), flow" > build/flow.run; fi; exit $$rc

flow-delays:
	@test -s build/flow.run -a -s $(FLOW_RUN_DIR)/sta.log || { echo "flow-delays: no flow run (make flow first)"; exit 1; }
	$(PYTHON) flow/delays.py $(FLOW_RUN_DIR)/sta.log "$$(cat build/flow.run)"
	$(PYTHON) plots/placed.py $(FLOW_RUN_DIR) "$$(cat build/flow.run)"

clean:
	rm -rf build

# Design review U8: at each corner the model bench (its sweep of 1.000-2.000 GHz in 1 MHz steps)
# names the frequency of the worst static error, and the transistor loop runs there, both in
# $(WORST_DIR)/CORNER (run.txt names the commit); benches/worst_table.py then writes
# $(WORST_DIR)/table.md. Rows missed in either run leave signoff's exit non-zero and are in its
# log; a run that failed or did not lock stands in the table as such and fails make. Corners run
# one after another (make -j 2 worst: two at once); not CI.
WORST_DIR ?= build/worst
WORST_CORNERS := tt ss ff

.PHONY: worst $(addprefix worst-,$(WORST_CORNERS))

worst: $(addprefix worst-,$(WORST_CORNERS))
	$(PYTHON) benches/worst_table.py table $(WORST_DIR)

$(addprefix worst-,$(WORST_CORNERS)): worst-%: setup netlists rtl
	rm -rf $(WORST_DIR)/$* && mkdir -p $(WORST_DIR)/$*
	git describe --always --dirty --abbrev=7 > $(WORST_DIR)/$*/run.txt
	signoff sim $(CONFIG) model --corner $* -j 1 --out $(WORST_DIR)/$*/model \
	  > $(WORST_DIR)/$*/model.txt 2>&1; echo "worst $*: signoff sim model exit $$?"
	f=$$($(PYTHON) benches/worst_table.py freq $(WORST_DIR) $*) || exit 0; \
	  signoff sim $(CONFIG) loop --corner $* --at fin_ghz=$$f -j 1 --out $(WORST_DIR)/$*/sim \
	  > $(WORST_DIR)/$*/loop.txt 2>&1; echo "worst $*: signoff sim loop at $$f GHz exit $$?"

# Design review U7: the transistor loop at ss 2.0 GHz under static_mm's draws 0 to 3 (the line's
# cells drawn by agauss), beside the model's error with each draw's table slots; run.txt names the
# commit that ran, table.md the composition check (benches/loop_mm_table.py); not CI. A missed
# static_mm row does not fail the target (the table refuses a static_mm run that gave no figures)
LOOP_MM_DIR ?= build/loop_mm
LOOP_MM_J ?= 2

.PHONY: loop_mm
loop_mm: setup netlists rtl
	rm -rf $(LOOP_MM_DIR) && mkdir -p $(LOOP_MM_DIR)
	git describe --always --dirty --abbrev=7 > $(LOOP_MM_DIR)/run.txt
	signoff sim $(CONFIG) static_mm --corner ss -j 1 --out $(LOOP_MM_DIR)/static || true; \
	status=0; signoff sim $(LONG_CONFIG) loop_mm --corner ss --at fin_ghz=2.0 --at mm_draw=0,1,2,3 \
	  -j $(LOOP_MM_J) --out $(LOOP_MM_DIR)/sim || status=1; \
	$(PYTHON) benches/loop_mm_table.py $(LOOP_MM_DIR)/static $(LOOP_MM_DIR)/sim \
	  --out $(LOOP_MM_DIR)/table.md && exit $$status

# Design review U9: the loop at ss and tt, 2.0 GHz, with 15, 30 and 60 ps input edges (20-80 % at
# the pad, `--at src_edge_ps`), each in its own folder under $(EDGES_DIR), $(EDGES_J) at a time;
# then benches/edges_table.py writes $(EDGES_DIR)/table.md and fails on a run that failed.
# edges-table writes the table again from the runs already made.
EDGES_DIR ?= build/edges
EDGES_J ?= 2
EDGES_CORNERS := ss tt
EDGES_PS := 15 30 60

.PHONY: edges edges-table

edges: setup netlists rtl
	rm -rf $(EDGES_DIR) && mkdir -p $(EDGES_DIR)
	echo "signoff sim $(HEAD_COMMIT), loop, 2.0 GHz" > $(EDGES_DIR)/run.txt
	for c in $(EDGES_CORNERS); do for e in $(EDGES_PS); do echo $$c $$e; done; done | \
	  xargs -P $(EDGES_J) -n 2 sh -c 'signoff sim $(CONFIG) loop --corner $$0 --at fin_ghz=2.0 \
	    --at src_edge_ps=$$1 -j 1 --out $(EDGES_DIR)/$$0_$$1 > $(EDGES_DIR)/$$0_$$1.log 2>&1; \
	    echo "edges $$0 $$1 ps: signoff exit $$?"'
	$(MAKE) edges-table

edges-table:
	$(PYTHON) benches/edges_table.py $(EDGES_DIR)
