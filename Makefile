# frolock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/frolock.toml
SWEEPS = sweeps/frolock.sweeps.toml
CORNER ?= tt
CROSSED_BENCHES = vco_band vco_band_schematic startup divider pn_inband loopgain handover release_guard gm_block filter_block preset_block
STAMP = build/.requirements
CORE = vco_pair cap_bank msspd gm
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: test unit layout core core-plot signoff pending loop bench flow step-check crossed datasheet clean

# Python packages that the targets import
$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# drawn core, one GDS a cell under build/gds
layout: $(CORE:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/core.tcl
	@mkdir -p build/gds
	LAYOUT_CELLS=$* LAYOUT_OUT=build/gds $(MAGIC) layout/core.tcl > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "no GDS for $*"; exit 1; }

# Magic's extraction with parallel fingers joined, the netlists that the benches simulate
core: $(CORE:%=build/core/%.spice)

build/core/%.spice: build/gds/%.gds layout/merge.py layout/extract.toml
	@mkdir -p build/core
	$(SIGNOFF) extract layout/extract.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# picture of the drawn core for the README
core-plot: layout
	klayout -zz -rd gds=build/gds -rd out=doc/core_layout.png -r layout/plot.py

# unit tests, whole sign-off run, open items
test: unit core
	@status=0; $(SIGNOFF) run signoff/core.toml || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# datasheet plots and tables from a whole run: make datasheet RUN=build/signoff/frolock NAME="2026-12-21 16:34, commit e5b8544"
RUN ?= build/signoff/frolock
datasheet: $(STAMP) core-plot
	@test -n "$(NAME)" || { echo "name the run: make datasheet RUN=folder NAME=\"date time, commit\""; exit 1; }
	$(PYTHON) -m frolock.plot_datasheet $(RUN) "$(NAME)" doc
	$(PYTHON) -m frolock.results_table $(RUN) "$(NAME)" doc build/datasheet/readme_results.md
	$(PYTHON) -m frolock.cpu_table $(RUN) "$(NAME)" doc/cpu_time.rst

# whole loop locking at one corner, with its plot
loop: $(STAMP) core
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m frolock.plot_loop build/signoff/frolock.sim.loop/spec/loop/$(CORNER) doc/loop_$(CORNER).png

# one bench at one corner: make bench BENCH=vco_band CORNER=ss_hot
bench: $(STAMP) core
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# band-select logic through the stock flow, routed and timed at its slow and fast corners
flow: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) fsm_flow --corner tt

# tank frequency at the fixed step and at half of it, against the trapezoidal prediction
step-check: $(STAMP) core
	$(SIGNOFF) sim $(SWEEPS) step_check --corner tt

# each block's shortest bench at the crossed corners, outside the sign-off run
crossed: $(STAMP) core
	@status=0; for corner in ff_hot_low ss_rc_low ff_rc_high; do \
	  for bench in $(CROSSED_BENCHES); do \
	    $(SIGNOFF) sim $(SWEEPS) $$bench --corner $$corner || status=1; \
	  done; \
	done; exit $$status

clean:
	rm -rf build
