PYTHON ?= python3
SIGNOFF ?= signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# steady bench at the typical corner and 1.7 V, low range only, at 15 mA so
# the band-edge row adds no run; the plot leaves out the 1.8 V run that the
# efficiency row adds
STEADY_RANGE ?= 0
STEADY_RUNS := build/signoff/jeslar.sim.steady/spec/steady

.PHONY: all gmid test layout layout-png signoff steady readme crossings loop-nodesets igamma-nodesets gate-charge clean
.PHONY: datasheet datasheet-plots plot-regulation plot-step plot-loop plot-comparator plot-efficiency plot-fsw

all: gmid test signoff

gmid: build/gmid/summary.md

build/gmid/summary.md: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

# gate-charge budget of the output stage's load step (doc/gate_charge.rst), from
# the kit's devices at tt, slow_cold and fast_hot; the idle gate voltages come
# from signoff runs of the output bench under build/gate_charge/rest
gate-charge:
	$(PYTHON) tools/gate_charge.py --out build/gate_charge

test:
	$(PYTHON) -m pytest -q tests

# the loop bench's node sets, from its own operating points at the three
# corners; run again after a change to the bias, divider, amplifier or power
# stage (the script refuses an operating point from the transient fallback)
loop-nodesets: layout
	$(PYTHON) tools/loop_nodesets.py

# the igamma bench's node sets, from its own operating points at the three
# corners and in both ranges, on the extracted comparator core; run again
# after a change to any circuit of the bench or to the core's layout
igamma-nodesets: layout
	$(PYTHON) tools/igamma_nodesets.py

LAYOUT_GDS := build/layout/jeslar_cmp_core.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): tools/layout_cmp_core.py tools/pcell.py
	$(PYTHON) tools/layout_cmp_core.py

# KLayout draws the picture: $$PYTHON_EXE with the klayout module, or klayout itself
layout-png: $(LAYOUT_GDS) tools/plot_layout.py
	mkdir -p doc
	if [ -n "$(PYTHON_EXE)" ] && $(PYTHON_EXE) -c "import klayout.db" 2>/dev/null; then \
		$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT_GDS) doc/cmp_core_layout.png; \
	else \
		klayout -zz -r tools/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=doc/cmp_core_layout.png; \
	fi

signoff: layout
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

# datasheet curves, each from its own signoff sim at tt under build/plots.
# signoff sim exits 1 when a row misses its limit as well as when a run fails,
# so only an exit of 2 or above stops the target here. The plot script then
# refuses a run whose log holds an ngspice error or whose data file is missing
# or truncated.
PLOTS := build/plots
PLOT_LOADS := 0.004,0.006,0.009,0.012,0.015
DATASHEET := $(PYTHON) tools/plot_datasheet.py
comma := ,

define plot_sim
status=0; $(SIGNOFF) sim signoff/jeslar.toml $(1) --corner tt --samples 0 -j 3 --out $(PLOTS)/$(2) $(3) || status=$$?; \
if [ $$status -gt 1 ]; then echo "make: signoff sim $(1) into $(PLOTS)/$(2) stopped with exit $$status" >&2; exit $$status; fi
endef

# one figure after another, so that no more than three cores simulate
datasheet-plots:
	@failed=""; \
	for figure in regulation step loop comparator efficiency fsw; do \
		$(MAKE) --no-print-directory plot-$$figure || failed="$$failed plot-$$figure"; \
	done; \
	if [ -n "$$failed" ]; then echo "make datasheet-plots: failed:$$failed" >&2; exit 1; fi

plot-regulation: layout
	$(call plot_sim,regulation,regulation,--at vdd=1.6$(comma)1.8)
	$(DATASHEET) regulation $(PLOTS)/regulation doc/regulation.png --vdd 1.6,1.8

plot-step: layout
	$(call plot_sim,step,step)
	$(DATASHEET) step $(PLOTS)/step doc/step.png

plot-loop:
	$(call plot_sim,loop,loop,--at iload=0$(comma)0.015)
	$(DATASHEET) loop $(PLOTS)/loop doc/loop.png --loads 0,0.015

plot-comparator: layout
	$(call plot_sim,comparator,comparator,--at range=0$(comma)1)
	$(DATASHEET) comparator $(PLOTS)/comparator doc/comparator.png

plot-efficiency: layout
	$(call plot_sim,steady,efficiency,--at iload=$(PLOT_LOADS) --at vdd=1.6$(comma)1.8 --at range=0)
	$(DATASHEET) efficiency $(PLOTS)/efficiency doc/efficiency.png --loads $(PLOT_LOADS) --vdd 1.6,1.8

# the model bench takes about 4 minutes and the sweep at 1.7 V about 12
plot-fsw: layout
	$(call plot_sim,model,model)
	$(call plot_sim,steady,fsw,--at iload=$(PLOT_LOADS) --at vdd=1.7 --at range=0$(comma)1)
	$(DATASHEET) fsw $(PLOTS)/fsw $(PLOTS)/model doc/fsw.png --loads $(PLOT_LOADS)

# the datasheet's tables, from the last signoff run of both configurations
datasheet:
	$(PYTHON) tools/datasheet_tables.py

readme:
	$(PYTHON) tools/readme_results.py
	$(PYTHON) tools/readme_results.py --config signoff/jeslar_cmp_core.toml --results core-results --benches core-benches

# crossing corners, outside CI. A FAIL or OPEN verdict still gets its table;
# only a run that could not start (exit 2 or above) stops the target.
CROSSINGS ?= crossings/jeslar_crossings.toml

crossings: layout
	status=0; $(SIGNOFF) run $(CROSSINGS) || status=$$?; \
	if [ $$status -gt 1 ]; then echo "make crossings: signoff run stopped with exit $$status" >&2; exit $$status; fi
	$(PYTHON) tools/crossings_table.py --config $(CROSSINGS) --out doc/crossings.rst

clean:
	rm -rf build .pytest_cache
