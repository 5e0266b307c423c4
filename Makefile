# grovemix build, tests and recorded runs

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)

.PHONY: all test unit signoff branch blocks startup reltol window corner-samples window-samples lo-start-samples crossed mismatch-blocks clean freeze-exit layout overlap layout-png tester sequencer-bench plots flow

all: build/sequencer.vvp build/sequencer_routed.spice layout

# drawn array, Magic's extraction, and the same with each device's fingers merged (the netlist signed off)
layout: build/gds/gm_array.gds build/extracted/gm_array_merged.spice

build/gds/gm_array.gds: layout/gm_array.py
	$(PYTHON_EXE) layout/gm_array.py $@

build/extracted/gm_array_magic.spice: build/gds/gm_array.gds layout/extract.toml circuits/gm_array.spice
	$(SIGNOFF) extract layout/extract.toml gm_array
	mv build/extracted/gm_array.spice $@

build/extracted/gm_array_merged.spice: build/extracted/gm_array_magic.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# sequencer RTL for d_cosim
build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# routed sequencer on the kit's cells, with its clock tree, enable lanes and wiring, for its power
# The flow's netlist and SPEF are copied out of build/flow, which flow/run empties when it runs again.
# Its lanes (each enable's register and driver chain) and its clock tree are fed from supply pins of
# their own, so that the power run reads them apart.
FLOW_RESULTS = build/flow/results/ihp-sg13g2/sequencer/base
build/routed/sequencer.v build/routed/sequencer.spef &: rtl/sequencer.sv flow/run flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)
	@mkdir -p build/routed
	flow/run > build/routed/flow.log
	cp $(FLOW_RESULTS)/6_final.v build/routed/sequencer.v
	cp $(FLOW_RESULTS)/6_final.spef build/routed/sequencer.spef

build/sequencer_routed.spice: build/routed/sequencer.v build/routed/sequencer.spef grovemix/netlist.py
	$(PYTHON) -m grovemix.netlist build/routed/sequencer.v $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	  --spef build/routed/sequencer.spef --group 'VDD_LANES=^en_(lane[0-7]_drive[1-3]|[0-7]_+DFF)' \
	  --group 'VDD_CLOCK=^clk(buf|load)'

# unit tests, then every configuration in signoff/
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(CORES) $$config || status=1; \
	done; exit $$status

# whole branch at the typical corner, with its results table
branch: all
	CORES=$(CORES) scripts/typical

# block benches at the extreme corners
blocks: all
	$(SIGNOFF) sim -j 4 signoff/grovemix.toml lo_phases array_dc bias_rails bias_loop --corner slow_cold,fast_hot

# start-up of the whole branch from a supply ramp, recorded in doc/results
startup: all
	@mkdir -p doc/results
	$(SIGNOFF) sim signoff/grovemix.toml startup --corner typical
	$(PYTHON) -m grovemix.record startup doc/results/startup.md

# sbr_db at the configured reltol and a tenfold tighter one, recorded in doc/results
reltol: all
	@mkdir -p doc/results
	$(SIGNOFF) sim -j 2 signoff/grovemix.toml concurrent concurrent_tight --corner typical --samples 0
	$(PYTHON) -m grovemix.record reltol doc/results/reltol.md

# concurrent figures in a window 50 ns later, recorded in doc/results
window: all
	@mkdir -p doc/results
	$(SIGNOFF) sim -j 2 signoff/grovemix.toml concurrent_late --corner typical,slow_cold --samples 0
	$(PYTHON) -m grovemix.record window doc/results/window.md

# extracted array with the gate overlap that pre_layout=0 drops put back, recorded in doc/results
overlap: all
	@mkdir -p doc/results
	sed 's/pre_layout=0/pre_layout=1/' build/extracted/gm_array_merged.spice > build/extracted/gm_array_overlap.spice
	sed 's#build/extracted/gm_array_merged.spice#build/extracted/gm_array_overlap.spice#' signoff/grovemix.toml > build/overlap.toml
	-$(SIGNOFF) sim signoff/grovemix.toml array_dc --corner typical --samples 0 --schematic --out build/signoff/overlap_schematic
	-$(SIGNOFF) sim signoff/grovemix.toml array_dc --corner typical --samples 0 --out build/signoff/overlap_extracted
	-$(SIGNOFF) sim build/overlap.toml array_dc --corner typical --samples 0 --out build/signoff/overlap_restored
	-$(SIGNOFF) sim -j 2 signoff/grovemix.toml gain concurrent --corner slow_cold --samples 0 --out build/signoff/overlap_extracted_branch & \
	$(SIGNOFF) sim -j 2 build/overlap.toml gain concurrent --corner slow_cold --samples 0 --out build/signoff/overlap_restored_branch; wait
	$(PYTHON) -m grovemix.record overlap doc/results/gate_overlap.md

# picture of the drawn array for the documents
layout-png: build/gds/gm_array.gds
	$(PYTHON_EXE) layout/plot.py $< doc/gm_array.png

# concurrent bench in the mismatch samples at the extreme corners, recorded in doc/results
corner-samples: all
	@mkdir -p doc/results
	-$(SIGNOFF) sim -j $(CORES) signoff/grovemix.toml concurrent --corner slow_cold --samples 8 --out build/signoff/samples_slow_cold
	-$(SIGNOFF) sim -j $(CORES) signoff/grovemix.toml concurrent --corner fast_hot --samples 8 --out build/signoff/samples_fast_hot
	$(PYTHON) -m grovemix.record samples doc/results/corner_samples.md

# LNTA output levels at every frozen code in the mismatch samples at the extreme corners, recorded in doc/results
window-samples: all
	@mkdir -p doc/results
	-$(SIGNOFF) sim -j $(CORES) signoff/grovemix.toml array_dc --corner slow_cold,fast_hot --samples 8 --out build/signoff/window_samples
	$(PYTHON) -m grovemix.record window_samples doc/results/window_samples.md

# LO start-up from a supply ramp in the mismatch samples at the extreme corners, recorded in doc/results
lo-start-samples: all
	@mkdir -p doc/results
	-$(SIGNOFF) sim -j $(CORES) signoff/grovemix.toml lo_start --corner slow_cold,fast_hot --samples 8 --out build/signoff/lo_start_samples
	$(PYTHON) -m grovemix.record lo_start_samples doc/results/lo_start_samples.md

# shortest bench of each block at the crossed corners, recorded in doc/results
crossed: all
	@mkdir -p doc/results
	-$(SIGNOFF) sim -j $(CORES) benches/crossed.toml tia_start tia_loop lo_phases lo_start bias_rails array_dc gm_cell bias_loop --samples 0
	$(PYTHON) -m grovemix.record crossed doc/results/crossed.md

# I/Q balance of array, LO and TIAs in 8 mismatch samples at typical and slow_cold, recorded in doc/results
mismatch-blocks: all
	@mkdir -p doc/results
	$(SIGNOFF) sim -j 2 signoff/grovemix.toml array --corner typical,slow_cold --samples 8
	$(SIGNOFF) sim -j 2 signoff/grovemix.toml lo_skew --corner typical,slow_cold --samples 8
	$(SIGNOFF) sim -j 2 signoff/grovemix.toml tia_gain --corner typical,slow_cold --samples 8
	$(PYTHON) -m grovemix.mismatch doc/results/mismatch.md

# tester procedure on the extracted array's frozen codes, beside the folding bench, recorded in doc/results
tester: all
	@mkdir -p doc/results
	$(SIGNOFF) sim -j 3 signoff/gm_array.toml array --corner typical,slow_cold,fast_hot --samples 0 --out build/signoff/tester_array
	-$(SIGNOFF) sim -j 3 signoff/grovemix.toml folding --corner typical,slow_cold,fast_hot --samples 0 --out build/signoff/tester_folding
	$(PYTHON) -m grovemix.record tester doc/results/tester.md

# datasheet plots from a signoff run of the branch
SIGNOFF_RUN ?= build/signoff/grovemix
plots:
	$(PYTHON) scripts/plots.py $(SIGNOFF_RUN) --out doc

# sequencer through the stock OpenROAD flow, timed at the slow and fast libraries
flow:
	flow/run

# sequencer testbench and reset test
sequencer-bench:
	scripts/sequencer_bench

clean:
	rm -rf build

# sequencer leaving freeze while test_code moves
freeze-exit: build/freeze_exit.vvp
	vvp -n $<

build/freeze_exit.vvp: benches/freeze_exit_tb.sv rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -s freeze_exit_tb -o $@ $^
