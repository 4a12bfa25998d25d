PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# PYTHON ENVIRONMENT
# The packages go into a virtual environment under build/, because HOME can be
# empty or read-only in CI. Its bin/ comes first on PATH, so the benches' own
# python3 commands under signoff find the same packages.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test response model logic setup check-tools caparray crossings drift longruns layout plots logic-build flow

test: setup
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

response: setup
	signoff sim signoff/filter.toml response --corner tt

model: setup
	signoff sim signoff/filter.toml model --corner tt

# The clock divider through the stock OpenROAD flow, into build/flow
flow:
	sh flow/run.sh

logic:
	sh benches/clkdiv_logic.sh

# Datasheet figures from a finished sign-off run and a finished longruns run,
# both named by RUN
plots: $(VENV)/installed
	test -n "$(RUN)"
	$(PYTHON) tools/datasheet_plots.py build/signoff/filter/spec --divided-spec build/signoff/longruns/spec --run "$(RUN)"

crossings: setup
	signoff run crossings/crossings.toml -j $(JOBS)

drift: setup
	signoff run drift/drift.toml -j $(JOBS)

# The second cutoff, the trim steps and the clock path on standard cells, which
# the sign-off in CI has no room for
longruns: setup
	signoff run longruns/longruns.toml -j $(JOBS)

# SET-UP
setup: check-tools $(VENV)/installed layout logic-build build/clkdiv_cells.spice

check-tools:
	@for tool in ngspice signoff python3 iverilog vvp verilator yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC
# The divider's RTL built for d_cosim in the whole-filter benches, through
# Verilator: Icarus under d_cosim deadlocked at the start of some runs
# (doc/notes/divider-cosim.md). vlnggen names its library after a .v file, and
# finds none among .sv sources, so the library it writes is .so.
logic-build: build/cosim/clkdiv_cosim.so

build/cosim/clkdiv_cosim.so: rtl/clkdiv.sv benches/include/clkdiv_ports.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module clkdiv_ports $(CURDIR)/benches/include/clkdiv_ports.sv $(CURDIR)/rtl/clkdiv.sv > vlnggen.log 2>&1
	mv build/cosim/.so $@

# CLOCK DIVIDER ON TRANSISTORS
# The routed netlist of the stock flow, written as a subcircuit of the kit's
# standard cells for the clock path testbench
FLOW_RESULTS := build/flow/results/ihp-sg13g2/clkdiv/base

$(FLOW_RESULTS)/6_final.v: rtl/clkdiv.sv $(wildcard flow/clkdiv/*) flow/run.sh
	sh flow/run.sh

build/clkdiv_cells.spice: $(FLOW_RESULTS)/6_final.v tools/cells_spice.py
	python3 tools/cells_spice.py $< --ports clk rst_n div clk_out --output $@

# LAYOUT
layout: build/caparray.gds build/ota.gds build/tgate.gds

build/caparray.gds: tools/caparray_layout.py design/caparray.spice haiku_ladder/netlist.py | $(VENV)/installed
	$(PYTHON) tools/caparray_layout.py $@

doc/caparray.png: build/caparray.gds tools/layout_plot.py | $(VENV)/installed
	$(PYTHON) tools/layout_plot.py $< --output $@

build/tgate.gds: tools/tgate_layout.py | $(VENV)/installed
	$(PYTHON) tools/tgate_layout.py $@

TGATE_LAYERS := NWell.drawing pSD.drawing Activ.drawing GatPoly.drawing Cont.drawing Metal1.drawing Metal1.text

doc/tgate.png: build/tgate.gds tools/layout_plot.py | $(VENV)/installed
	$(PYTHON) tools/layout_plot.py $< --output $@ --layers $(TGATE_LAYERS) --width 360 --margin 0.5

build/ota.gds: tools/ota_layout.py | $(VENV)/installed
	$(PYTHON) tools/ota_layout.py $@

OTA_LAYERS := Activ.drawing GatPoly.drawing PolyRes.drawing NWell.drawing Metal1.drawing Metal2.drawing Metal3.drawing \
	Metal4.drawing MIM.drawing TopMetal1.drawing Metal3.text Metal4.text

doc/ota.png: build/ota.gds tools/layout_plot.py | $(VENV)/installed
	$(PYTHON) tools/layout_plot.py $< --output $@ --layers $(OTA_LAYERS)

caparray: design/caparray.spice

design/caparray.spice: tools/caparray.py | $(VENV)/installed
	$(PYTHON) tools/caparray.py --output $@
