# Jacova receive slice
SHELL := /bin/bash
PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
HEADERS := $(CORNERS:%=build/corners/%.spice)
export PYTHONPATH := $(CURDIR)/benches

# A recipe that fails leaves no half-written target behind.
.DELETE_ON_ERROR:

.PHONY: all netlist channel corners lane lane-ideal dca test pytest signoff pending review-r1 review-rterm review-ctle clean
all: netlist channel

# LEAF CELLS
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@test -s $@ || { echo "netlist: no netlist written for $<" >&2; exit 1; }

# CHANNEL
channel: build/channel/channel.spice

build/channel/channel.spice: model/channel.py $(wildcard model/channel.toml)
	@mkdir -p build/channel
	$(PYTHON) model/channel.py --spice $@

doc/channel_loss.png: model/channel.py $(wildcard model/channel.toml)
	$(PYTHON) model/channel.py --plot $@

# NETLIST FOR RUNS OUTSIDE SIGNOFF
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS := buf_1 clkbuf_2 clkbuf_4 clkinv_2 clkinv_8 xor2_1 or2_1 dlygate4sd1_1

build/cells/all.spice: $(NETLISTS)
	cat $(NETLISTS) > $@
	for cell in $(KIT_CELLS); do \
	    subckt=$$(sed -n "/^\.subckt sky130_fd_sc_hd__$${cell} /,/^\.ends/p" $(KIT_SPICE)); \
	    test -n "$$subckt" || { echo "netlist: no $${cell} in $(KIT_SPICE)" >&2; exit 1; }; \
	    echo "$$subckt" >> $@; \
	done

# CORNER HEADERS FOR RUNS OUTSIDE SIGNOFF
corners: $(HEADERS)

build/corners/%.spice: signoff/jacova.limits.toml benches/corner.tcl
	@mkdir -p build/corners
	tclsh benches/corner.tcl $* $@

# TRANSISTOR LANE AT ONE CORNER, WITH ITS EYE PLOT
VDD_tt := 1.8
VDD_ss_hot := 1.71
VDD_ss_cold := 1.71
VDD_ff_hot := 1.89
VDD_ff_cold := 1.89
LANE_RUN = build/signoff/jacova.sim.lane/spec/lane/$(CORNER)

lane: netlist channel
	signoff sim signoff/jacova.toml lane --corner $(CORNER)
	$(PYTHON) -m meas.eye_plot --wave $(LANE_RUN)/lane.txt --sent $(LANE_RUN)/sent.json \
	    --vdd $(VDD_$(CORNER)) --title "Transistor lane, $(CORNER), PRBS7 PAM4" --out doc/eye_$(CORNER).png

# Behavioural lane, a development bench with ideal blocks
lane-ideal: channel build/corners/$(CORNER).spice build/cells/all.spice
	SIGNOFF_HEADER=build/corners/$(CORNER).spice SIGNOFF_NETLIST=build/cells/all.spice \
	    SIGNOFF_DIR=build/run/lane_ideal/$(CORNER) SIGNOFF_VDD=$(VDD_$(CORNER)) \
	    tclsh benches/lane.tcl --top rx_lane_ideal

dca: netlist
	signoff sim signoff/jacova.toml dca --corner $(CORNER)

# REVIEW RUNS (outside CI, results in doc/design_review.rst)
review-r1: build/cells/all.spice corners
	tclsh benches/review_r1.tcl --netlist build/cells/all.spice --rundir build/review/r1

review-rterm: netlist corners
	tclsh benches/rx_term.tcl

review-ctle: netlist corners
	tclsh benches/ctle_ac.tcl

# CI
test: netlist channel pytest pending signoff

pytest: netlist channel
	$(PYTHON) -m pytest -q tests

signoff: netlist channel
	signoff run signoff/jacova.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
