# ============================================================================
# Makefile   pirsh simulation, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test signoff corners crossings clean startup-slow gds extracted plot \
        spectra yield plots datasheet

all: check

# whole macro at the typical corner, on the drawn cells
sim: extracted
	$(SIGNOFF) sim signoff/pirsh.toml function --corner tt

# one bench at one corner: make bench BENCH=thd CORNER=ss_cold
BENCH  ?= function
CORNER ?= tt
bench: extracted
	$(SIGNOFF) sim signoff/pirsh.toml $(BENCH) --corner $(CORNER)

# One 100 us supply ramp at tt, too long for CI (about 20 minutes). The bench
# and configuration are scratch copies under build/, and the result, failed
# or not, lands in doc/.
SLOW := build/startup_slow
startup-slow:
	mkdir -p $(SLOW)
	git describe --always --dirty > $(SLOW)/commit
	date -u +%Y-%m-%d > $(SLOW)/date
	sed -e 's/^\.param ramp=1u$$/.param ramp=100u/' \
	    -e 's/^foreach code 0 32 63$$/foreach code 32/' bench/startup.sp > $(SLOW)/startup.sp
	sed -e 's|"bench/startup\.sp"|"$(SLOW)/startup.sp"|' \
	    -e 's|bench/startup_post\.py"|bench/startup_post.py 32"|' \
	    -e 's/^minutes\( *\)= [0-9]*$$/minutes\1= 120/' signoff/pirsh.toml > $(SLOW)/pirsh.toml
	grep -q '^\.param ramp=100u$$' $(SLOW)/startup.sp
	grep -q '^foreach code 32$$' $(SLOW)/startup.sp
	grep -q 'startup_post.py 32"' $(SLOW)/pirsh.toml
	$(SIGNOFF) sim $(SLOW)/pirsh.toml startup --corner tt --out $(SLOW)/run | tee $(SLOW)/sim.log
	$(PYTHON) -m pirsh.ramp_table $(SLOW)/run/spec/startup/tt/post.log doc/startup_slow_ramp.rst \
	    "It was made by make startup-slow at commit $$(cat $(SLOW)/commit) on $$(cat $(SLOW)/date)." \
	    $(SLOW)/sim.log

test:
	$(PYTHON) -m pytest -q tests

# drawn cells, each from its KLayout script in the kit's Python ($PYTHON_EXE)
# The kit's PCell library writes and removes a file of fixed name in the
# temporary folder when it loads, so each build gets a folder of its own for
# the builds of planted faults that run side by side.
CELLS  := pirsh_core pirsh_sampler pirsh_clkgen pirsh_bias
GDS    := $(CELLS:%=build/gds/%.gds)
MERGED := $(CELLS:%=build/merged/%.spice)
gds: $(GDS)
build/gds/pirsh_core.gds: layout/pirsh_ota.py layout/pirsh_trim.py layout/pirsh_cmfb.py \
                          layout/pirsh_corebias.py
build/gds/%.gds: layout/%.py layout/drawing.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: the layout needs the kit's KLayout Python"; exit 1; }
	mkdir -p $(dir $@) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(PYTHON_EXE) layout/$*.py $@

# Magic's netlist of each cell, its parallel fingers merged for the benches
build/merged/%.spice: build/gds/%.gds circuit/%.sp pirsh/extracted.py
	$(SIGNOFF) extract -D merged= signoff/$*.toml $*
	mkdir -p $(dir $@)
	$(PYTHON) -m pirsh.extracted build/extracted/$*.spice $@

# The stb bench takes the core opened at its input gates.
OPENED := build/merged/pirsh_core_opened.spice
$(OPENED): build/merged/pirsh_core.spice
	$(PYTHON) -m pirsh.extracted --open-core $< $@

# junctions of the sampler's switched wells, which the extraction leaves out
WELLS := build/merged/pirsh_sampler_wells.inc
$(WELLS): build/gds/pirsh_sampler.gds pirsh/wells.py
	mkdir -p $(dir $@)
	$(PYTHON) -m pirsh.wells build/gds/pirsh_sampler_wells.json $@

extracted: $(MERGED) $(WELLS) $(OPENED)

# committed pictures of the drawn cells
plot: $(GDS)
	for cell in $(CELLS); do $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/$$cell.png 900 || exit 1; done

signoff: extracted
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

# block benches at the corner crossings, outside CI, into doc/crossings.rst
crossings:
	env PYTHONPATH=. SIGNOFF=$(SIGNOFF) $(PYTHON) bench/crossings_run.py

# ----------------------------------------------------------------------------
# Records of the model, outside CI
# ----------------------------------------------------------------------------
# Each reads the model parameters and trim records of a finished signoff run
# (make signoff), and names that run in what it writes. Plots need matplotlib.
RUN    ?= build/signoff/pirsh
SOURCE ?= signoff run in $(RUN) of commit $(shell git describe --always --dirty)

spectra:
	$(PYTHON) -m pirsh.spectra $(RUN) doc/model_spectra.rst "$(SOURCE)"

yield:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m pirsh.trim_yield $(RUN) doc/trim_yield.rst doc/plots/trim_yield.png "$(SOURCE)"

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m pirsh.plots $(RUN) doc/plots

datasheet: spectra yield plots
	$(PYTHON) -m pirsh.datasheet $(RUN) doc "$(SOURCE)"

clean:
	rm -rf build
