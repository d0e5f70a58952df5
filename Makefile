# laith-optrx build

NETLIST_DIR ?= build/xschem
XSCHEM_HOME := build/xschem_home
LEAF_CELLS := bias ccii xstage rcomp refbuf tia sf dcloop
CONFIG := signoff/optrx.toml
CORE_CONFIG := signoff/optrx_core.toml
SCHEMATIC_CONFIG := signoff/optrx_schematic.toml
PD_CONFIG := signoff/optrx_pd.toml
PYTHON ?= python3
MAIN_BENCHES := ac_l ac_s step_l step_s noise_l psrr idle func dcloop ambient_settle
# noise_l of the pseudo-differential version misses its row (listed in signoff/pending), and signoff
# sim exits 1 on a missed row, so make leaves it to the signoff run of make test.
PD_MAIN_BENCHES := ac_l ac_s step_l step_s psrr idle crosstalk

.PHONY: all typical python netlist test pytest signoff
all: typical

# Python for the measurement scripts
# A Debian Python refuses pip installs, so a missing numpy, pytest or matplotlib goes into a venv under build/,
# and that venv comes first on PATH for every command that make runs, signoff's scripts included.
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

python:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || { \
		echo "python: installing numpy, pytest and matplotlib into $(VENV)"; \
		{ test -x $(VENV)/bin/python3 || $(PYTHON) -m venv --system-site-packages $(VENV); } && \
		$(VENV)/bin/python3 -m pip install --quiet numpy pytest matplotlib; }
	@$(PYTHON) -c 'import numpy, pytest, matplotlib'

# Run both versions of the receiver at tt and print their main figures
# The rows simulate the extracted core, so the layout is drawn before the benches run.
typical: python netlist layout
	signoff sim $(CONFIG) $(MAIN_BENCHES) --corner tt --samples 0
	signoff sim $(PD_CONFIG) $(PD_MAIN_BENCHES) --corner tt --samples 0

netlist: $(LEAF_CELLS:%=$(NETLIST_DIR)/%.spice)

# Netlist one leaf schematic
# xschem needs a writable HOME with a .xschem folder, and CI starts with an empty HOME.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(NETLIST_DIR) xschem/$*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist: $@ has no **.subckt line for $*"; rm -f $@; exit 1; }

# Run the checks that CI runs
test: python
	rm -rf $(NETLIST_DIR) $(LAYOUT_DIR)
	$(MAKE) netlist
	$(MAKE) layout
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration; signoff/optrx_core.toml judges the drawn core alone,
# signoff/optrx_schematic.toml the noise with every leaf on its schematic, and
# signoff/optrx_pd.toml the pseudo-differential version on vod
# The four runs go side by side, because each ends on a few long model runs that would leave
# most cores idle, and their logs are printed in order once all have ended. The two-channel run
# is the longest and gets every core, the single-ended one five, and the two small ones one each,
# so that the machine is not loaded with four times its cores.
SIGNOFF_CONFIGS := $(CONFIG) $(CORE_CONFIG) $(SCHEMATIC_CONFIG) $(PD_CONFIG)
SIGNOFF_LOGS := build/signoff_logs

signoff:
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@pids=""; for config in $(SIGNOFF_CONFIGS); do \
		jobs=$$(case $$config in $(CONFIG)) echo 5;; $(PD_CONFIG)) echo 8;; *) echo 1;; esac); \
		echo "signoff: signoff run $$config -j $$jobs"; \
		signoff run $$config -j $$jobs > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "==== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Block benches
BLOCK_BENCHES := block_ccii_op block_zin block_zref
BLOCK_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
BLOCK_RUNS := build/signoff/blocks

.PHONY: blocks

# Run benches (2) of a configuration (1) at corners (3), each into its own folder under (4)
# Each bench gets its own output folder, because signoff empties it on every call. The stamp
# is written only after a clean run, and the table scripts refuse a folder without it.
define run_benches
@for bench in $(2); do \
		rm -f $(4)/$$bench/complete; \
		signoff sim $(1) $$bench --corner $(3) --samples 0 --schematic -j 2 --out $(4)/$$bench || exit 1; \
		touch $(4)/$$bench/complete; \
	done
endef

# Run the block benches at every corner and write doc/blocks.md
blocks: python netlist
	$(call run_benches,$(CONFIG),$(BLOCK_BENCHES),$(BLOCK_CORNERS),$(BLOCK_RUNS))
	$(PYTHON) scripts/block_tables.py --runs $(BLOCK_RUNS) --out doc/blocks.md

# Crossing corners
CROSSING_CONFIG := benches/crossings.toml
CROSSING_BENCHES := block_ccii_op block_zin block_zref stab ac_l ac_s step_l step_s noise_l psrr startup dcloop ambient_settle
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rhigh,ss_hot_rhigh,ff_cold_rlow,ff_hot_rlow
CROSSING_RUNS := build/signoff/crossings

.PHONY: crossings

# Run the short benches at every crossing and write doc/crossings.md
# signoff sets num_threads=1 in each run's .spiceinit, so -j 2 keeps the target on two cores.
crossings: python netlist
	$(call run_benches,$(CROSSING_CONFIG),$(CROSSING_BENCHES),$(CROSSINGS),$(CROSSING_RUNS))
	$(PYTHON) scripts/crossings.py --config $(CROSSING_CONFIG) --runs $(CROSSING_RUNS) --out doc/crossings.md

# Layout of the xstage leaf
PDK_ROOT ?= /opt/pdk
LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout

# Draw the cell from the kit's generators; every file it writes goes under build/layout
layout: $(LAYOUT_DIR)/xstage.gds

# Magic exits 0 after an error in its script, so the GDS is removed first and looked for after.
$(LAYOUT_DIR)/xstage.gds: layout/xstage.tcl
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/xstage.tcl < /dev/null > $(LAYOUT_DIR)/xstage.log 2>&1 \
		|| { tail -20 $(LAYOUT_DIR)/xstage.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/xstage.log; echo "layout: magic wrote no $@"; exit 1; }

# The picture of the layout in doc/
layout-png: doc/xstage_layout.png

doc/xstage_layout.png: $(LAYOUT_DIR)/xstage.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Pictures of the leaf schematics
# xschem writes SVG without a display, and rsvg-convert (Debian package librsvg2-bin) turns it
# into PNG. ImageMagick's own SVG reader drops the wires of the larger sheets, so it only
# reduces the finished picture to 32 colours.
SCHEMATIC_DIR := build/schematics

.PHONY: schematic-png
schematic-png: $(LEAF_CELLS:%=doc/schematics/%.png)

doc/schematics/%.png: xschem/%.sch xschem/xschemrc
	@mkdir -p doc/schematics $(SCHEMATIC_DIR) $(XSCHEM_HOME)/.xschem
	@command -v rsvg-convert > /dev/null || { echo "schematic-png: rsvg-convert is missing (apt-get install librsvg2-bin)"; exit 1; }
	@rm -f $(SCHEMATIC_DIR)/$*.svg
	HOME=$(abspath $(XSCHEM_HOME)) xschem -q -x --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0' \
		--command "xschem zoom_full; xschem print svg $(SCHEMATIC_DIR)/$*.svg 1600 1000; exit" xschem/$*.sch > $(SCHEMATIC_DIR)/$*.log 2>&1
	@test -s $(SCHEMATIC_DIR)/$*.svg || { echo "schematic-png: xschem wrote no $(SCHEMATIC_DIR)/$*.svg"; exit 1; }
	rsvg-convert -w 1200 -b white $(SCHEMATIC_DIR)/$*.svg -o $(SCHEMATIC_DIR)/$*.png
	convert $(SCHEMATIC_DIR)/$*.png -trim -bordercolor white -border 20 -colors 32 PNG8:$@

# Rcomp sweep of each range's leg at its own photodiode, outside CI
.PHONY: rcomp-sweep
rcomp-sweep: python netlist layout
	$(PYTHON) scripts/rcomp_sweep.py -j 2

# Tolerance of the dummy photodiode of the pseudo-differential top, outside CI
.PHONY: dummy-tolerance
dummy-tolerance: python netlist layout
	$(PYTHON) scripts/dummy_tolerance.py -j 2

# Real-number model at one corner, as the model bench runs it in signoff
MODEL_RUNS := build/model
MODEL_CORNER ?= tt

.PHONY: model model-records
model: python netlist layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0 --out $(MODEL_RUNS)
	@echo "model: parameters in $(MODEL_RUNS)/spec/model/$(MODEL_CORNER)/optrx_params.sv"

# Long records of the model at tt (THD against amplitude, PRBS-15 eyes), too long for CI
model-records: python
	$(MAKE) model MODEL_CORNER=tt
	$(PYTHON) scripts/model_records.py --params $(MODEL_RUNS)/spec/model/tt/optrx_params.sv

# Datasheet curves
DATASHEET_CONFIG := benches/curves.toml
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DATASHEET_BENCHES := curve_ac curve_step curve_noise
DATASHEET_TYPICAL_BENCHES := curve_psrr curve_zin curve_pd_psrr curve_pd_crosstalk
DATASHEET_RUNS := build/datasheet

.PHONY: datasheet

# Run curve decks (1) at corners (2) on the drawn core, each into its own folder
# The stamp is written only after a clean run, and the plot script refuses a folder without it.
define run_curves
@for bench in $(1); do \
		rm -f $(DATASHEET_RUNS)/$$bench/complete; \
		signoff sim $(DATASHEET_CONFIG) $$bench --corner $(2) --samples 0 -j 2 --out $(DATASHEET_RUNS)/$$bench || exit 1; \
		touch $(DATASHEET_RUNS)/$$bench/complete; \
	done
endef

# Run the curve decks and draw the datasheet plots in doc/plots
datasheet: python netlist layout
	$(call run_curves,$(DATASHEET_BENCHES),$(DATASHEET_CORNERS))
	$(call run_curves,$(DATASHEET_TYPICAL_BENCHES),tt)
	$(call run_curves,curve_ambient,$(AMBIENT_CURVE_CORNER))
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET_RUNS) --out doc/plots
	$(MAKE) layout-png schematic-png

# Operation under light
# The curve runs at ff_hot, the worst corner for range S bandwidth.
AMBIENT_CURVE_CORNER := ff_hot
AMBIENT_RUNS := build/ambient_records
AMBIENT_CORNER ?= tt

.PHONY: ambient-plot ambient-records

# Run the ambient-light curve and redraw its plot alone
ambient-plot: python netlist layout
	$(call run_curves,curve_ambient,$(AMBIENT_CURVE_CORNER))
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET_RUNS) --out doc/plots --only ambient

# Run the light step with OOK on top on one core and write doc/ambient_records.md, outside CI
# The run takes hours, so the commit is read when make starts, and the record is
# written even after a failed run, with the end of its log.
AMBIENT_COMMIT := $(shell git rev-parse --short=12 HEAD 2>/dev/null)$(shell git diff --quiet HEAD -- 2>/dev/null || echo ' with uncommitted changes')

ambient-records: python netlist layout
	@rm -f $(AMBIENT_RUNS)/complete
	signoff sim $(DATASHEET_CONFIG) ambient_records --corner $(AMBIENT_CORNER) --samples 0 -j 1 --out $(AMBIENT_RUNS) \
		&& touch $(AMBIENT_RUNS)/complete; \
	$(PYTHON) scripts/ambient_records.py --runs $(AMBIENT_RUNS) --corner $(AMBIENT_CORNER) \
		--command "make ambient-records $(strip $(MAKEOVERRIDES))" --commit "$(AMBIENT_COMMIT)" \
		--out doc/ambient_records.md
