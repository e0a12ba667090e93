# BOODLE: build, simulate and test.
#   make setup      Python packages and xschem's folder (sim and test run it first)
#   make netlists   xschem leaf cells -> build/cells/*.spice (what signoff simulates)
#   make rtl        the logic compiled for ngspice's d_cosim (Icarus) -> build/rtl/boodle_ctrl.vvp
#   make sim        the main job: the whole loop on transistors at the typical corner, 1 GHz
#   make test       everything CI runs
#   make r1-tran    design review R1 on transistors: ss loop locked at 1.0 GHz, unannounced step to
#                   2.0 GHz (signoff/boodle-long.toml; about 50 to 60 minutes of the fast build); not CI
#   make r8-tran    design review R8 on transistors: ss loop locked at 1.39 GHz, the IP's supply
#                   ramped 0.665 -> 0.735 V over 2 us (about 90 minutes of the fast build); not CI
#   make wire2x     every bench at every corner with every wire load doubled (-D wire=2), then the
#                   datasheet's table of every margin at 1x and 2x (docs/wire_loads.md); not CI
SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/boodle.toml

CELLS_SCH := $(wildcard cells/*.sch)
CELLS_SPICE := $(patsubst cells/%.sch,build/cells/%.spice,$(CELLS_SCH))
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlists rtl sim test r1-tran r8-tran wire2x wire-table clean

all: netlists rtl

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

sim: setup netlists rtl
	signoff sim $(CONFIG) loop --corner tt --at fin_ghz=1.0

# The long transistor cases (docs/transistor_cases.md): signoff/boodle-long.toml includes the main
# configuration and adds their benches, so that `signoff run signoff/boodle.toml` (make test) never
# runs them. Each writes to a folder of its own.
LONG_CONFIG := signoff/boodle-long.toml

r1-tran: setup netlists rtl
	signoff sim $(LONG_CONFIG) r1_tran --corner ss -j 1 --out build/sim_r1_tran

r8-tran: setup netlists rtl
	signoff sim $(LONG_CONFIG) r8_tran --corner ss -j 1 --out build/sim_r8_tran

# Every bench at every corner, judged by signoff: SIGNOFF OPEN (exit 0) when all that fails is on
# signoff/pending, SIGNOFF FAIL (exit 1) otherwise. Only SIGNOFF PASS is signed off.
test: setup netlists rtl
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
	$(PYTHON) benches/plot_tuning.py --x1 $(WIRE1X_DIR)/spec/line --x2 $(WIRE2X_DIR)/spec/line \
	  --caption "1x: $(WIRE1X_RUN); 2x: $(WIRE2X_RUN)" -o docs/plots/tuning_wire2x.png

clean:
	rm -rf build
