# ----------------------------------------------------------------------------
# Makefile: build, lane run and tests of samphire-dq
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER     ?= tt
XSCHEM     := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard cells/*.sch)
LEVELS     := $(wildcard spice/*.sp)
CELL_NETS  := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
LEVEL_NETS := $(patsubst spice/%.sp,build/spice/%.sp,$(LEVELS))
CHANNELS   := build/channel/board.sp build/channel/pop.sp

.PHONY: all deps cells levels channels lane pop_lane stopped_strobe model logic flow resolve strobe strobe_full crossed wireloads dcd plots test check clean

all: cells levels channels

.SECONDEXPANSION:

include rtl/logic.mk

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
deps:
	bash tools/install-deps

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
cells: $(CELL_NETS)
levels: $(LEVEL_NETS)
channels: $(CHANNELS)

# xschem needs $HOME/.xschem, and writes the raw netlist beside its name
build/cells/%.spice: cells/%.sch $$(wildcard cells/%.sym) cells/devices/nfet.sym cells/devices/pfet.sym samphire/netlist.py
	@mkdir -p build/cells/raw "$(HOME)/.xschem"
	$(XSCHEM) -o build/cells/raw $< </dev/null
	@test -s build/cells/raw/$*.spice || { echo "xschem wrote no netlist for $<"; exit 1; }
	$(PYTHON) -m samphire.netlist build/cells/raw/$*.spice $@ $(wildcard cells/$*.sym)

build/spice/%.sp: spice/%.sp samphire/netlist.py
	@mkdir -p build/spice
	$(PYTHON) -m samphire.netlist $< $@

$(CHANNELS) &: samphire/channel.py
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m samphire.channel build/channel

# ----------------------------------------------------------------------------
# Benches, one corner (CORNER=tt by default)
# ----------------------------------------------------------------------------
lane: deps all
	$(PYTHON) benches/lane.py --corner $(CORNER)

# the lane on the package-on-package channel, recorded in doc/ (outside sign-off)
pop_lane: deps all
	$(PYTHON) benches/lane.py --channel pop --corner $(CORNER) --record doc/pop_lane_$(CORNER).rst

# read checks with the DRAM's strobe stopped and missing, recorded in doc/
# (outside sign-off); the record is written before a miss fails the target
stopped_strobe: deps all
	$(PYTHON) benches/lane.py --strobe stopped missing --corner $(CORNER) --record doc/lane_strobe_$(CORNER).rst

model: all
	$(PYTHON) benches/lane.py --model --corner $(CORNER)

logic: logic-lint logic-synth
	$(PYTHON) benches/logic.py

# the training logic through the stock OpenROAD flow, and its layout plot
flow:
	$(PYTHON) benches/flow.py
	$(PYTHON_EXE) flow/plot_layout.py build/flow/results/asap7/dq_byte_ctrl/base/6_final.gds doc/plots/flow_layout.png

resolve: all
	$(PYTHON) benches/resolve.py --corner $(CORNER)

strobe: all
	$(PYTHON) benches/strobe.py --corner $(CORNER)

# all 256 codes, recorded in doc/ (one corner a run, outside sign-off)
strobe_full: all
	$(PYTHON) benches/strobe.py --corner $(CORNER) --full --record doc/strobe_full_$(CORNER).rst

# ----------------------------------------------------------------------------
# Runs outside sign-off: crossed corners, doubled wire loads and the
# duty-cycle samples at every locked corner
# ----------------------------------------------------------------------------
# BENCHES and CORNERS narrow a set, JOBS caps the workers (one a core). The
# runner exits 1 when a run failed, and the tables are still written from
# its record; any other exit leaves no record. wireloads takes its wscale 1
# figures from the last `signoff run` (make check), or from BASELINE. Each
# dcd job runs two simulators, and sign-off runs the samples at ff_cold alone.
CORNER_RUNS   = $(PYTHON) -m samphire.corner_runs $@ \
	$(if $(BENCHES),--benches "$(BENCHES)") $(if $(CORNERS),--corners "$(CORNERS)") \
	$(if $(JOBS),--jobs $(JOBS))
CORNER_REPORT = $(PYTHON) -m samphire.corner_report $@ $(if $(BASELINE),--signoff-run $(BASELINE))

crossed wireloads dcd: all
	$(CORNER_RUNS); status=$$?; \
	case $$status in 0|1) $(CORNER_REPORT) && exit $$status ;; *) exit $$status ;; esac

# committed plots, remade by hand: the model bench at ss_hot
plots: deps all
	mkdir -p doc/plots
	cp build/channel/channel_loss.png doc/plots/channel_loss.png
	$(PYTHON) -c "from samphire import plots; plots.small('doc/plots/channel_loss.png')"
	$(PYTHON) benches/lane.py --model --corner ss_hot --plots doc/plots

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

check: deps all logic-lint logic-synth
	$(PYTHON) -m pytest -q tests
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
