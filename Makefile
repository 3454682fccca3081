# ============================================================================
# Makefile   pirsh simulation, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim check test signoff corners crossings clean

all: check

# whole macro at the typical corner
sim:
	$(SIGNOFF) sim signoff/pirsh.toml function --corner tt

# one bench at one corner: make bench BENCH=thd CORNER=ss_cold
BENCH  ?= function
CORNER ?= tt
bench:
	$(SIGNOFF) sim signoff/pirsh.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

# block benches at the corner crossings, outside CI, into doc/crossings.rst
crossings:
	env PYTHONPATH=. SIGNOFF=$(SIGNOFF) $(PYTHON) bench/crossings_run.py

clean:
	rm -rf build
