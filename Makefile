# Euplo build and verification

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
LEAVES     := euplo_stage euplo_refstage euplo_norm euplo_dac euplo_cmp euplo_calsw euplo_bias
CORNER     ?= ss_cold
T          ?=
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF    ?= signoff

LEAF_NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists cosim typ corners crossings points enable cal-sim test tcltest clean plots schematics model sweep osdi yield

all: netlists cosim

# netlist each leaf schematic as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the core is the SPICE level above two log stages
$(BUILD)/xschem/euplo_core.spice: netlist/euplo_core.spice $(BUILD)/xschem/euplo_stage.spice $(BUILD)/xschem/euplo_refstage.spice
	cat $^ > $@

netlists: $(LEAF_NETLISTS) $(BUILD)/xschem/euplo_core.spice

# compile the calibration logic for d_cosim
cosim: $(BUILD)/cosim/euplo_cal.vvp

$(BUILD)/cosim/euplo_cal.vvp: rtl/euplo_cal_cosim.sv rtl/euplo_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# whole channel at 27 C, typical, with the core drawn and extracted
typ: netlists cosim core-layout
	@for bench in transfer intercept conformity settling idd; do \
	  echo "== $$bench (tt, core extracted)"; \
	  $(SIGNOFF) sim signoff/euplo.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# every bench at the three corners, then conformity and transfer over 30 fixed-seed draws
corners: netlists cosim core-layout
	@mkdir -p runs
	@stamp=$$(date -u +%Y%m%dT%H%MZ); log=runs/corners-$$stamp.txt; \
	for bench in intercept conformity slope_tc cal transfer settling idd startup; do \
	  for corner in tt ss_cold ff_hot; do \
	    echo "== $(SIGNOFF) sim signoff/euplo.toml $$bench --corner $$corner" | tee -a $$log; \
	    $(SIGNOFF) sim signoff/euplo.toml $$bench --corner $$corner 2>&1 | tee -a $$log; \
	  done; \
	done; \
	for bench in conformity transfer; do \
	  echo "== $(SIGNOFF) sim signoff/euplo.toml $$bench --samples 30" | tee -a $$log; \
	  $(SIGNOFF) sim signoff/euplo.toml $$bench --samples 30 2>&1 | tee -a $$log; \
	done; \
	echo "recorded in $$log"

# crossings outside CI: each block's shortest bench (bias cell, trim DAC, log devices' headroom,
# the channel's law, every loop) at slow and cold, at fast and hot with 1.62 V, and with the
# resistors and capacitors at the other extreme from the transistors (benches/crossings.toml)
CROSSINGS := ss_cold,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc
crossings: netlists cosim core-layout
	@mkdir -p runs
	@stamp=$$(date -u +%Y%m%dT%H%MZ); log=runs/crossings-$$stamp.txt; \
	for bench in bias dac_dnl oppoint conformity stability; do \
	  echo "== $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0" | tee -a $$log; \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    --out $(BUILD)/crossings/$$bench 2>&1 | tee -a $$log; \
	done; \
	echo "recorded in $$log"

# the intercept bench with its sweeps at every 1 dB over the 30 draws at each corner, against the
# same draws read every 5 dB and filled by the spline as the bench reads them; recorded
POINTS_JOBS ?= 5
points: netlists cosim core-layout
	@mkdir -p $(BUILD)/points runs
	sed -e 's/^set step = 5$$/set step = 1/' -e 's#^\.include \.\./#.include ../../#' \
	  -e 's#^\.include \([a-z_]*\.inc\)$$#.include ../../benches/\1#' benches/intercept.sp > $(BUILD)/points/intercept_1db.sp
	@grep -q '^set step = 1$$' $(BUILD)/points/intercept_1db.sp || { echo "benches/intercept.sp has no 'set step = 5'"; exit 1; }
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim benches/points.toml intercept_1db --corner $$corner --samples 30 -j $(POINTS_JOBS) \
	    --out $(BUILD)/points/$$corner || exit 1; \
	done
	@{ echo "# make points, $$(date -u '+%Y-%m-%d %H:%M') UTC, on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')"; \
	  echo "# intercept error in dB from the 1 dB sweeps and from their every 5th point filled by the spline (measure/points.tcl)"; \
	  tclsh measure/points.tcl 5 1 2 $(BUILD)/points/*/spec/intercept_1db/*_sample_* 2>&1; } | tee runs/intercept-points.txt; \
	  test $${PIPESTATUS[0]} -eq 0

# the enable delay: calsim's late case at the datasheet's 160 us, at 100 us and at 60 us after vdd at
# 90 %, each at the three corners and over the 30 draws at ff_hot, with the intercept bench over the
# same draws for their codes; recorded, failures too
ENABLE_JOBS ?= 8
enable: netlists cosim core-layout
	@mkdir -p runs; log=runs/enable-delay.txt; failed=0; rm -rf $(BUILD)/enable; \
	echo "# make enable, $$(date -u '+%Y-%m-%d %H:%M') UTC, on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')" > $$log; \
	echo "# core: build/layout/euplo_core.reduced.spice (extracted); other cells from their schematics; the logic in d_cosim; the draws carry the binned cards' nfet term (7.4e-3)" >> $$log; \
	echo "# calsim: supply ramped 0 to vdd in 10 us at 10 nA; code_ramp_late with en raised 160, 100 or 60 us after vdd reached 90 % (calsim_160, calsim_100, calsim_60), 0.9 us before a clock edge; code_ramp_with_vdd with en raised with the supply; search_code the DC trim search on the settled supply" >> $$log; \
	for run in "benches/enable.toml calsim_160" "benches/enable.toml calsim_100" "benches/enable.toml calsim_60" \
	           "signoff/euplo.toml intercept"; do \
	  set -- $$run; \
	  for samples in "--corner tt,ss_cold,ff_hot --samples 0 -j 3:corners" "--corner ff_hot --samples 30 -j $(ENABLE_JOBS):draws"; do \
	    [ $$2 = intercept ] && [ $${samples#*:} = corners ] && continue; \
	    out=$(BUILD)/enable/$$2; [ $$2 = intercept ] || out=$$out/$${samples#*:}; \
	    command="$(SIGNOFF) sim $$1 $$2 $${samples%:*} --out $$out"; \
	    echo | tee -a $$log; echo "== $$command   ($$(date -u '+%H:%M:%S') UTC)" | tee -a $$log; \
	    $$command 2>&1 | grep -v '^channel: running' | tee -a $$log; rc=$${PIPESTATUS[0]}; \
	    if [ $$rc -ne 0 ]; then echo "FAILED: signoff sim exited $$rc" | tee -a $$log; failed=1; fi; \
	  done; \
	done; \
	echo | tee -a $$log; echo "== tclsh measure/enable.tcl $(BUILD)/enable" | tee -a $$log; \
	tclsh measure/enable.tcl $(BUILD)/enable 2>&1 | tee -a $$log; [ $${PIPESTATUS[0]} -eq 0 ] || failed=1; \
	echo "# done $$(date -u '+%H:%M:%S') UTC" >> $$log; echo "recorded in $$log"; exit $$failed

# power-up sequence with the logic in d_cosim: make cal-sim CORNER=ss T=70
cal-sim: netlists cosim core-layout
	@corner=$$(case "$(CORNER)" in tt) echo tt;; ss|ss_cold) echo ss_cold;; ff|ff_hot) echo ff_hot;; \
	  *) echo "unknown CORNER $(CORNER): tt, ss or ff" >&2; exit 1;; esac) || exit 1; \
	at=$${T:+--at temp=$(T)}; \
	$(SIGNOFF) sim signoff/euplo.toml calsim --corner $$corner $$at

# the channel's model compiled for other benches (the model bench compiles its own copy)
osdi: $(BUILD)/model/euplo.osdi

$(BUILD)/model/euplo.osdi: model/euplo.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model bench at the three corners: fit, card, model against the transistors; then the
# parameters by corner
MODEL_CORNERS := tt ss_cold ff_hot
model: netlists core-layout
	@for corner in $(MODEL_CORNERS); do \
	  echo "== $(SIGNOFF) sim signoff/euplo.toml model --corner $$corner"; \
	  rm -rf $(BUILD)/model/$$corner; \
	  $(SIGNOFF) sim signoff/euplo.toml model --corner $$corner --out $(BUILD)/model/$$corner || exit 1; \
	done
	tclsh model/table.tcl $(foreach corner,$(MODEL_CORNERS),$(BUILD)/model/$(corner)/spec/model/$(corner))

# full conformity sweep on the model, 1 nA to 30 uA at 50 points a decade, each with the
# parameters that the model bench fits at that corner and temperature; recorded, failures too
SWEEPS := tt: ss_cold: ff_hot: tt:35 tt:50
sweep: netlists core-layout
	@mkdir -p runs; log=runs/conformity-sweep.txt; failed=0; \
	echo "# make sweep, $$(date -u '+%Y-%m-%d %H:%M') UTC, on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')" > $$log; \
	echo "# core: build/layout/euplo_core.reduced.spice (extracted); other cells from their schematics" >> $$log; \
	for case in $(SWEEPS); do \
	  corner=$${case%%:*}; temp=$${case#*:}; name=$$corner$${temp:+_$${temp}c}; at=$${temp:+--at temp=$$temp}; \
	  rm -rf $(BUILD)/sweep/$$name; \
	  command="$(SIGNOFF) sim signoff/euplo.toml model --corner $$corner$${at:+ $$at} --out $(BUILD)/sweep/$$name"; \
	  echo | tee -a $$log; echo "== $$command   ($$(date -u '+%H:%M:%S') UTC)" | tee -a $$log; \
	  $$command 2>&1 | tee -a $$log; rc=$${PIPESTATUS[0]}; \
	  run=$$(ls -d $(BUILD)/sweep/$$name/spec/model/*/ 2>/dev/null | head -n 1); run=$${run%/}; \
	  if [ $$rc -ne 0 ] || [ -z "$$run" ]; then echo "FAILED: the model bench exited $$rc" | tee -a $$log; failed=1; continue; fi; \
	  echo "== tclsh model/sweep.tcl $$run   ($$(date -u '+%H:%M:%S') UTC)" | tee -a $$log; \
	  tclsh model/sweep.tcl $$run 2>&1 | tee -a $$log; \
	  if [ $${PIPESTATUS[0]} -ne 0 ]; then echo "FAILED: the sweep exited non-zero" | tee -a $$log; failed=1; fi; \
	done; \
	echo "# done $$(date -u '+%H:%M:%S') UTC" >> $$log; echo "recorded in $$log"; exit $$failed

# calibration yield over 500 draws of the model a corner, each parameter's spread taken from the
# model bench over 30 transistor draws at that corner; recorded, failures too
yield: netlists core-layout
	@mkdir -p runs; log=runs/yield.txt; failed=0; \
	echo "# make yield, $$(date -u '+%Y-%m-%d %H:%M') UTC, on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')" > $$log; \
	echo "# core: build/layout/euplo_core.reduced.spice (extracted); other cells from their schematics; the draws run the model with euplo_cal in d_cosim" >> $$log; \
	for corner in $(MODEL_CORNERS); do \
	  rm -rf $(BUILD)/yield/$$corner; \
	  command="$(SIGNOFF) sim signoff/euplo.toml model --corner $$corner --samples 30 -j 3 --out $(BUILD)/yield/$$corner"; \
	  echo "== $$command   ($$(date -u '+%H:%M:%S') UTC)" | tee -a $$log; \
	  $$command 2>&1 | tee -a $$log; \
	  if [ $${PIPESTATUS[0]} -ne 0 ]; then echo "FAILED: the model bench exited non-zero at $$corner" | tee -a $$log; failed=1; fi; \
	done; \
	echo "== tclsh model/yield.tcl 500   ($$(date -u '+%H:%M:%S') UTC)" | tee -a $$log; \
	tclsh model/yield.tcl 500 2>&1 | grep -v '^yield: .* draws, ' | tee -a $$log; \
	if [ $${PIPESTATUS[0]} -ne 0 ]; then echo "FAILED: the yield run exited non-zero" | tee -a $$log; failed=1; fi; \
	echo "# done $$(date -u '+%H:%M:%S') UTC" >> $$log; echo "recorded in $$log"; exit $$failed

# the logic's own check, the measurement tests, then sign-off on every configuration
tcltest:
	tclsh tests/all.tcl

test: netlists cosim core-layout tcltest
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)

# calibration logic through the stock OpenROAD flow, timed at slow and fast
.PHONY: flow reset
flow:
	bash flow/run.sh

# reset test of the calibration logic in Icarus, RTL and gates
reset:
	bash tb/run_reset.sh

# datasheet plots from the last sign-off run (needs matplotlib); DRAWS=build/draws/spec adds the
# conformity draws of signoff sim ... conformity --samples 30 --out build/draws
DRAWS ?=
plots:
	python3 doc/plots/plots.py build/signoff/euplo/spec $(DRAWS)

# type out the DAC and bias arrays again from xschem/gen (the other leaves are drawn in xschem)
schematics:
	python3 xschem/gen/euplo_bias.py xschem
	python3 xschem/gen/euplo_dac.py xschem

# draw the core with layout/euplo_core.tcl, then DRC in Magic and KLayout, LVS in netgen
# and a capacitance-only extraction, all under build/layout; then the extraction with the
# schematic's net names, with parallel fingers merged (layout/reduce.py), which the channel's
# benches simulate
.PHONY: core-layout
core-layout: $(BUILD)/xschem/euplo_core.spice
	PDK_ROOT=$(PDK_ROOT) tclsh layout/flow.tcl
	signoff extract signoff/euplo_core.toml euplo_core --to $(BUILD)/layout/named
	python3 layout/reduce.py $(BUILD)/layout/named/euplo_core.spice $(BUILD)/layout/euplo_core.reduced.spice
