# krait build, simulation and sign-off

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
RSENS ?= 10k
export PDK_ROOT ?= /opt/pdk

# Make passes command-line variables to every tool, and iverilog takes TEMP
# as its folder for temporary files.
unexport CORNER VDD TEMP RSENS

BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/krait_control.sv rtl/krait_control_cosim.sv
COSIM := $(BUILD)/rtl/krait_control_cosim.vvp
LAYOUT := $(BUILD)/layout
LAYOUT_GDS := $(LAYOUT)/krait_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.DELETE_ON_ERROR:

.PHONY: all build check sim test logic review review-comparator review-ladder review-pins bad-inputs \
	crossings jitter layout layout-plot pex rc-paths datasheet model drift flow resolution clean

all: build

# LOGIC
build: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s krait_control_cosim -o $@ $(RTL)

logic: build
	mkdir -p $(BUILD)/logic; tclsh scripts/logic.tcl > $(BUILD)/logic/summary.txt; status=$$?; cat $(BUILD)/logic/summary.txt; \
		[ $$status -eq 0 ] && grep -q '^failures = 0$$' $(BUILD)/logic/summary.txt \
		&& grep -q '^unknown_outputs = 0$$' $(BUILD)/logic/summary.txt
	ngspice -b tests/cases/cosim_smoke.sp > $(BUILD)/logic/cosim_smoke.log 2>&1
	grep -q "^cosim_smoke = pass" $(BUILD)/logic/cosim_smoke.log
	grep "^count_error_clk\|^cosim_smoke" $(BUILD)/logic/cosim_smoke.log

# MEASUREMENT TESTS
# Each tests/*_test.tcl exits non-zero on a failed case.
check:
	@status=0; for test in tests/*_test.tcl; do \
		[ -e "$$test" ] || continue; \
		tclsh $$test || { echo "make check: $$test failed" >&2; status=1; }; \
	done; exit $$status

# WHOLE CIRCUIT
# A conversion that never raises DONE, or ends in FAULT, fails with its own
# message, and no ratio is printed from partial counts.
SIM_RUN := $(BUILD)/sim/$(CORNER)-$(VDD)V-$(TEMP)C-$(RSENS)

sim: build
	@mkdir -p $(SIM_RUN); \
	tclsh scripts/sim.tcl bench/conversion.sp $(SIM_RUN) $(CORNER) $(VDD) $(TEMP) rsens=$(RSENS) \
		> $(SIM_RUN)/figures.txt; status=$$?; \
	if [ $$status -ne 0 ]; then \
		echo "make sim: the simulation failed (log in $(SIM_RUN)/run.log)" >&2; exit 1; \
	elif ! grep -q '^done = [01]$$' $(SIM_RUN)/figures.txt; then \
		echo "make sim: the run printed no DONE state (log in $(SIM_RUN)/run.log)" >&2; exit 1; \
	elif grep -q '^done = 0$$' $(SIM_RUN)/figures.txt; then \
		echo "make sim: DONE never came within the control's own time-outs (log in $(SIM_RUN)/run.log)" >&2; exit 1; \
	fi; \
	cat $(SIM_RUN)/figures.txt; \
	if grep -q '^fault = 1$$' $(SIM_RUN)/figures.txt; then \
		echo "make sim: the conversion ended in FAULT" >&2; exit 1; \
	fi

# RECORDED RUNS
# Design-review runs outside CI, one bench at one corner each.
REVIEW := $(BUILD)/review
SIM := tclsh scripts/sim.tcl

review: review-comparator review-ladder review-pins bad-inputs

review-comparator:
	for rsens in 10k 75k; do \
		$(SIM) bench/comparator.sp $(REVIEW)/comparator-tt-1.32V-125C-$$rsens tt 1.32 125 rsens=$$rsens || exit 1; \
	done

review-ladder:
	for scale in 0.5 1 2; do \
		copy=$(REVIEW)/ladder-x$$scale; rm -rf $$copy; mkdir -p $$copy; cp -r spice bench $$copy/; \
		sed -i "s/l=53u/l=`awk "BEGIN { print 53 * $$scale }"`u/" $$copy/spice/krait_ladder.sp; \
		$(SIM) $$copy/bench/ratio.sp $$copy/run tt 1.2 27 rsens=10k || exit 1; \
	done

review-pins:
	$(SIM) bench/ratio.sp $(REVIEW)/pins-0.5p-75k tt 1.2 27 rsens=75k cpin_s=0.5p cpin_r=0.5p
	for rsens in 10k 75k; do \
		$(SIM) bench/ratio.sp $(REVIEW)/pins-plain-$$rsens tt 1.2 27 rsens=$$rsens || exit 1; \
		$(SIM) bench/ratio.sp $(REVIEW)/pins-rsns+0.2p-$$rsens tt 1.2 27 rsens=$$rsens cpin_s=0.2p || exit 1; \
		$(SIM) bench/ratio.sp $(REVIEW)/pins-rref+0.2p-$$rsens tt 1.2 27 rsens=$$rsens cpin_r=0.2p || exit 1; \
	done

bad-inputs: build
	for rsens in 1G 1; do \
		$(SIM) bench/conversion.sp $(REVIEW)/conversion-rsens-$$rsens tt 1.2 27 rsens=$$rsens || exit 1; \
	done

# Each block's shortest bench at the crossings of the specification's ranges,
# JOBS runs at a time. GRID=extremes takes the seven extreme crossings,
# GRID=full all 45 of five transistor corners, three supplies and three
# temperatures.
GRID ?= extremes
JOBS ?= 4

crossings:
	tclsh scripts/crossings.tcl -jobs $(JOBS) -grid $(GRID) $(BUILD)/crossings-$(GRID) $(BENCHES)

# Comparator edge jitter on seeded transient noise against the .noise
# estimate, at tt, slow and fast, two runs at a time.
jitter:
	tclsh scripts/jitter.tcl $(BUILD)/jitter

# SIGN-OFF
# The configurations run side by side, so the short one fills the cores that
# the long conversion runs leave idle. The drawn core's configuration takes a
# quarter of the cores, because signoff starts the conversion runs only after
# the ratio, mismatch and shift runs ahead of them in the specification's
# order. Each log is printed whole once its run ends.
CORE_JOBS := $(shell cores=$$(nproc); echo $$(( cores / 4 > 1 ? cores / 4 : 1 )))

test: build check logic model $(LAYOUT_GDS)
	@git describe --always --dirty > $(BUILD)/signoff.commit 2>/dev/null \
		|| echo "not a git checkout" > $(BUILD)/signoff.commit
	@status=0; runs=""; \
	for config in $(CONFIGS); do \
		log=$(BUILD)/$$(basename $$config .toml).signoff.log; \
		jobs=""; [ $$config = signoff/krait_core.toml ] && jobs="-j $(CORE_JOBS)"; \
		signoff run $$jobs $$config > $$log 2>&1 & runs="$$runs $$!:$$config"; \
	done; \
	for run in $$runs; do \
		config=$${run#*:}; \
		wait $${run%%:*} || status=1; \
		echo "== signoff run $$config"; \
		cat $(BUILD)/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# LAYOUT
# Magic runs in build/layout/core, where it writes every cell's .mag file,
# and draws krait_release there too. KLayout then adds the EXTBlock that
# Magic leaves off rppd.
$(LAYOUT_GDS): layout/core.tcl layout/comparator.tcl layout/switch.tcl layout/release.tcl layout/draw.tcl \
		layout/extblock.py
	rm -rf $(LAYOUT)/core $@
	mkdir -p $(LAYOUT)/core
	cd $(LAYOUT)/core && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log >&2; exit 1; }
	@test -s $(LAYOUT)/core/krait_core.gds || { echo "make layout: Magic wrote no krait_core.gds" >&2; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$(LAYOUT)/core/krait_core.gds -rd out=$@
	@test -s $@ || { echo "make layout: KLayout wrote no $@" >&2; exit 1; }

# The release delay as a cell of its own. Magic runs in its own folder, and
# KLayout adds the EXTBlock that Magic leaves off rppd.
RELEASE_GDS := $(LAYOUT)/krait_release.gds

$(RELEASE_GDS): layout/release.tcl layout/extblock.py
	rm -rf $(LAYOUT)/release
	mkdir -p $(LAYOUT)/release
	cd $(LAYOUT)/release && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/release.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log >&2; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$(LAYOUT)/release/krait_release.gds -rd out=$@
	@test -s $@ || { echo "make: KLayout wrote no $@" >&2; exit 1; }

layout:
	rm -f $(LAYOUT_GDS)
	$(MAKE) $(LAYOUT_GDS)
	signoff run signoff/krait_core.toml --only drc,lvs

# The layout picture in the README
layout-plot: $(LAYOUT_GDS)
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT_GDS) -rd lyp=$(KLAYOUT_LAYERS) \
		-rd png=doc/krait_core.png -rd width=1200

# EXTRACTED CORE
# The ratio bench at one sign-off corner with krait_core extracted from its
# layout. CORNER is tt, ss or ff.
PEX_CORNER := $(or $(filter tt,$(CORNER)),$(if $(filter ss,$(CORNER)),slow),$(if $(filter ff,$(CORNER)),fast))

pex: $(LAYOUT_GDS)
	@test -n "$(PEX_CORNER)" || { echo "make pex: CORNER is tt, ss or ff, not '$(CORNER)'" >&2; exit 1; }
	signoff sim signoff/krait.toml ratio --corner $(PEX_CORNER) --at rsens=10k,30k,75k --samples 0 \
		--out $(BUILD)/pex/$(CORNER)

# RC PATHS
# Outside CI. The sign-off extracts capacitance only, so this copy of its
# configuration extracts krait_core with resistance as well and measures the
# RSNS and RREF paths through their switches. The paths must agree within
# 1 Ohm at every corner.
RC_PATHS := $(BUILD)/rc-paths
RC_CONFIG := $(RC_PATHS)/krait_core_rc.toml

rc-paths: $(LAYOUT_GDS)
	rm -rf $(RC_PATHS)
	mkdir -p $(RC_PATHS)
	sed 's|^layout = "build/layout/krait_core.gds"$$|&\nparasitics = "rc"|' signoff/krait_core.toml > $(RC_CONFIG)
	printf '\n[[bench]]\nname = "paths"\ndeck = "bench/core_paths.sp"\n' >> $(RC_CONFIG)
	@grep -q '^parasitics = "rc"$$' $(RC_CONFIG) || { echo "make rc-paths: no krait_core layout line to follow" >&2; exit 1; }
	signoff extract $(RC_CONFIG) krait_core
	signoff sim $(RC_CONFIG) paths --corner tt,slow,fast --out $(RC_PATHS)/sim > $(RC_PATHS)/sim.log 2>&1 \
		|| { cat $(RC_PATHS)/sim.log >&2; exit 1; }
	tclsh scripts/rc_paths.tcl $(RC_PATHS)/sim 1.0 tt slow fast

# DATASHEET
# From the runs of the last make test under build/signoff, which it never reruns.
datasheet:
	tclsh scripts/datasheet.tcl $(BUILD) doc

# CONTROL LOGIC LAYOUT
# The stock OpenROAD flow from an empty build/flow, then the routed slack at
# each corner and the routing and antenna violations.
flow:
	tclsh scripts/flow.tcl

# MODEL
# The model's own testbench, and the supply-drift run of the design review
# (one conversion at 10 kOhm in both interval orders).
model:
	tclsh scripts/model.tcl

drift:
	tclsh scripts/model.tcl drift

# RESOLUTION
# The model over 200 sensor values and the whole circuit at 10 kOhm, at tt,
# slow and fast, outside CI. Writes doc/resolution.md.
resolution: build $(LAYOUT_GDS)
	tclsh scripts/resolution.tcl $(BUILD) doc/resolution.md

clean:
	rm -rf $(BUILD)
