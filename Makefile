# BOODLE: build, simulate and test.
#   make setup      Python packages and xschem's folder (sim and test run it first)
#   make netlists   xschem leaf cells -> build/cells/*.spice (what signoff simulates)
#   make rtl        the logic compiled for ngspice's d_cosim (Icarus) -> build/rtl/boodle_ctrl.vvp
#   make sim        the main job: the whole loop on transistors at the typical corner, 1 GHz
#   make test       everything CI runs
SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/boodle.toml

CELLS_SCH := $(wildcard cells/*.sch)
CELLS_SPICE := $(patsubst cells/%.sch,build/cells/%.spice,$(CELLS_SCH))
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlists rtl sim test clean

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

# Every bench at every corner, judged by signoff: SIGNOFF OPEN (exit 0) when all that fails is on
# signoff/pending, SIGNOFF FAIL (exit 1) otherwise. Only SIGNOFF PASS is signed off.
test: setup netlists rtl
	signoff validate $(CONFIG)
	signoff run $(CONFIG)

clean:
	rm -rf build
