SHELL := /bin/bash
CONFIG := signoff/figdal.toml
CORNERS := tt slow fast slow_cold

CELLS := reg12 bias_gen delay_cell starve_bias clk_buf hit_buf pfd cp ota5t idac4 \
         tap_sample edge_select gray_counter ta_core ta_ctrl level_up
NETLISTS := $(CELLS:%=build/spice/%.spice)
RTL := rtl/figdal_ctrl.sv rtl/figdal_code.sv rtl/figdal_logic.sv

XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc \
          --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists rtl typ corners ripple power crossed crossed-sweep step-check test unit signoff pending
all: netlists rtl

netlists: $(NETLISTS)

build/home/.xschem:
	mkdir -p $@

build/spice/%.spice: xschem/%.sch xschem/xschemrc | build/home/.xschem
	mkdir -p build/spice
	$(XSCHEM) -o $(CURDIR)/build/spice $< >build/spice/$*.log 2>&1
	test -s $@

# logic: compiled for the analog benches, read by Yosys for the gate count
rtl: build/rtl/figdal_bench.vvp build/rtl/figdal_logic.vvp build/rtl/figdal_logic.json

build/rtl/figdal_bench.vvp: $(RTL) benches/figdal_bench.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/figdal_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/figdal_logic.json: $(RTL)
	mkdir -p build/rtl
	yosys -q -p "read_slang $^ --top figdal_logic; synth -top figdal_logic; write_json $@" >build/rtl/yosys.log 2>&1

typ: all
	signoff sim $(CONFIG) sweep --corner tt

corners: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) sweep --corner $$corner || exit 1; done
	signoff sim $(CONFIG) line_mc --corner tt --samples 10

ripple: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) ripple --corner $$corner || exit 1; done

power: all
	signoff sim $(CONFIG) power --corner tt

# the blocks' short benches and the sweep at the corners that the specification's ranges allow
# beyond the four
CROSSED := fast_hot_low,fast_hot_high,typical_rc_high,typical_rc_low,slow_cold_rc_low,slow_hot_rc_low
crossed: all
	signoff sim signoff/crossed/figdal_crossed.toml ota pump cp_match pfd_static lock ta seam --corner $(CROSSED)

crossed-sweep: all
	signoff sim signoff/crossed/figdal_crossed.toml sweep --corner $(CROSSED)

# the typical sweep at 5 ps and one hit at 20 ps and 2 ps, on the files of the last typical sweep;
# the three records run side by side, each in its own folder, and each prints its codes
SWEEP_DIR := build/signoff/figdal.sim.sweep/spec/sweep/tt
step-check: all
	test -s $(SWEEP_DIR)/header.spice || signoff sim $(CONFIG) sweep --corner tt
	pids=""; for run in "sweep 5p" "step 20p" "step 2p gear"; do \
	  folder=build/step/$${run// /_} && rm -rf $$folder && mkdir -p $$folder && \
	  { SIGNOFF_DIR=$(CURDIR)/$$folder SIGNOFF_VDD=1.8 SIGNOFF_REF_SCALE=1.0 \
	    SIGNOFF_HEADER=$(CURDIR)/$(SWEEP_DIR)/header.spice \
	    SIGNOFF_NETLIST=$(CURDIR)/$(SWEEP_DIR)/cells.spice \
	    tclsh benches/channel.tcl $$run >$$folder/record.log 2>&1 & } ; pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for folder in build/step/*; do echo "== $$folder"; cat $$folder/record.log; done; exit $$status

unit:
	tclsh tests/measure.test

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all unit signoff pending
