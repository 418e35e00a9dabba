PYTHON ?= python3
SIGNOFF ?= signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# steady bench at the typical corner and 1.7 V, low range only, at 15 mA so
# the band-edge row adds no run; the plot leaves out the 1.8 V run that the
# efficiency row adds
STEADY_RANGE ?= 0
STEADY_RUNS := build/signoff/jeslar.sim.steady/spec/steady

.PHONY: all gmid test signoff steady readme clean

all: gmid test signoff

gmid: build/gmid/summary.md

build/gmid/summary.md: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "make signoff: no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# The plot is made even when a row misses, since that is when it is needed. The
# sim status is kept and returned afterwards.
steady:
	mkdir -p doc
	status=0; \
	$(SIGNOFF) sim signoff/jeslar.toml steady --corner tt --at range=$(STEADY_RANGE) --at iload=0.015 --samples 0 || status=$$?; \
	set -- $$(ls $(STEADY_RUNS)/tt_*/steady.dat 2>/dev/null | grep -v vdd); \
	if [ $$# -ne 1 ] || [ ! -f "$$1" ]; then \
		echo "make steady: expected one steady.dat under $(STEADY_RUNS), found: $$*" >&2; exit 1; \
	fi; \
	$(PYTHON) tools/plot_steady.py "$$1" doc/steady.png || exit 1; \
	exit $$status

readme:
	$(PYTHON) tools/readme_results.py

clean:
	rm -rf build .pytest_cache
