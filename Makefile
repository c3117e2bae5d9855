IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
PYTHON_EXE ?= python3
MAGIC    ?= magic
SIGNOFF  ?= signoff
BUILD    := build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl demo test unit test-rtl rtl-bench signoff crossings layout layout-png flow linearity clip clip-levels datasheet-plots clean

all: rtl

rtl: $(BUILD)/rtl/acardet_seq.vvp $(BUILD)/rtl/acardet_quad_seq.vvp

$(BUILD)/rtl/acardet_seq.vvp: rtl/acardet_seq.sv | $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ rtl/acardet_seq.sv

$(BUILD)/rtl/acardet_quad_seq.vvp: rtl/acardet_quad_seq.sv | $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ rtl/acardet_quad_seq.sv

$(BUILD)/rtl/tb_acardet_seq.vvp: tests/rtl/tb_acardet_seq.sv tests/rtl/bench_cases.svh tests/rtl/bench_clock.svh tests/rtl/bench_unknowns.svh rtl/acardet_seq.sv | $(BUILD)/rtl
	$(IVERILOG) -g2012 -I tests/rtl -o $@ tests/rtl/tb_acardet_seq.sv rtl/acardet_seq.sv

$(BUILD)/rtl/tb_acardet_quad_seq.vvp: tests/rtl/tb_acardet_quad_seq.sv tests/rtl/bench_cases.svh tests/rtl/bench_clock.svh tests/rtl/bench_unknowns.svh rtl/acardet_quad_seq.sv rtl/acardet_seq.sv | $(BUILD)/rtl
	$(IVERILOG) -g2012 -I tests/rtl -o $@ tests/rtl/tb_acardet_quad_seq.sv rtl/acardet_quad_seq.sv rtl/acardet_seq.sv

test-rtl: $(BUILD)/rtl/tb_acardet_seq.vvp $(BUILD)/rtl/tb_acardet_quad_seq.vvp
	$(VVP) -n $(BUILD)/rtl/tb_acardet_seq.vvp
	$(VVP) -n $(BUILD)/rtl/tb_acardet_quad_seq.vvp

unit:
	$(PYTHON) tests/run_tests.py

rtl-bench:
	$(PYTHON) benches/rtl.py

demo: rtl layout
	$(SIGNOFF) sim signoff/acardet.toml chain --corner tt --out $(BUILD)/demo

# Each configuration runs into its own log, printed when all have ended, so that the side-by-side
# runs do not interleave their output.
signoff: rtl layout
	@pids=""; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit test-rtl signoff

# CROSSINGS must name every corner of signoff/crossings/corners.toml.
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc

crossings: rtl layout
	$(SIGNOFF) sim signoff/crossings/acardet_core_crossings.toml core --corner $(CROSSINGS) --out $(BUILD)/crossings/core
	$(SIGNOFF) sim signoff/crossings/acardet_crossings.toml chain stability headroom current insertion \
		--corner $(CROSSINGS) --out $(BUILD)/crossings/macro
	$(SIGNOFF) sim signoff/crossings/acardet_quad_crossings.toml quad_il quad_current quad_selector quad_gain \
		--corner $(CROSSINGS) --out $(BUILD)/crossings/quad

# Each block is drawn in a working folder of its own, which starts empty so that no old cell is drawn
# over and blocks can be drawn side by side.
LAYOUTS := acardet_core acardet_opamp acardet_amp_net

# Drawn blocks with arrays are simulated from a netlist of their own: ext2spice merges parallel units
# into one device with M equal to the count, and the step after it gives each such device mult equal to
# m, as the schematic has it, and drops the shorted dummies.
MERGED := acardet_opamp
acardet_opamp_PORTS := VDD VSS INP INN OUT IB PD_N

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds) $(MERGED:%=$(BUILD)/layout/%.spice)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/$*.tcl > magic.log 2>&1
	mv $(BUILD)/layout/$*/$*.gds $@

$(BUILD)/layout/%.spice: $(BUILD)/layout/%.gds layout/extract.tcl
	rm -rf $(BUILD)/layout/$*.ext && mkdir -p $(BUILD)/layout/$*.ext
	cp $< $(BUILD)/layout/$*.ext/
	cd $(BUILD)/layout/$*.ext && CELL=$* PORTS="$($*_PORTS)" $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/extract.tcl > magic.log 2>&1
	awk '/^X/ && $$2 == $$3 && $$3 == $$4 { next } { sub(/ M=/, " mult="); if (match($$0, / mult=[0-9.]+/)) \
		$$0 = $$0 " m=" substr($$0, RSTART + 6, RLENGTH - 6); print }' $(BUILD)/layout/$*.ext/$*.spice > $@

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: $(BUILD)/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

flow:
	bash flow/run.sh

# the tap's harmonics and compression on the line, active and powered down
linearity: layout
	$(SIGNOFF) sim signoff/linearity/acardet_linearity.toml linearity --corner tt,ss_cold,ff_hot --out $(BUILD)/linearity

clip: layout
	$(SIGNOFF) sim signoff/clip/acardet_clip.toml clip --corner tt,ss_cold,ff_hot --out $(BUILD)/clip
	$(SIGNOFF) sim signoff/clip/acardet_clip.toml clip_low_bias --out $(BUILD)/clip_low_bias
	$(SIGNOFF) sim signoff/clip/acardet_clip.toml symmetry_30mv --out $(BUILD)/symmetry_30mv

# The curves carry the run's date, taken from its table.md, so that one run always draws the same
# pictures. A copied spec folder loses that date and needs RUN_DATE.
SPEC_FOLDER ?= $(BUILD)/signoff/acardet/spec
RUN_DATE    ?= $(shell date -r $(SPEC_FOLDER)/table.md +%F 2>/dev/null)

# highest unclipped level of the mean part and of the part at 3 sigma, from the headroom samples of a run
clip-levels:
	@test -d $(SPEC_FOLDER)/headroom || { echo "Error: no $(SPEC_FOLDER)/headroom; run signoff, or set SPEC_FOLDER"; exit 1; }
	$(PYTHON) doc/clip_levels.py $(SPEC_FOLDER)

$(BUILD)/venv/installed:
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -q matplotlib numpy
	touch $@

datasheet-plots: $(BUILD)/venv/installed
	@test -n "$(RUN_DATE)" || { echo "Error: no $(SPEC_FOLDER)/table.md; run signoff, or set SPEC_FOLDER or RUN_DATE"; exit 1; }
	$(BUILD)/venv/bin/python doc/plots.py $(SPEC_FOLDER) doc --date $(RUN_DATE) --work $(BUILD)/plots

$(BUILD)/rtl:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
