PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test response model caparray crossings layout plots

test: layout
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

response:
	signoff sim signoff/filter.toml response --corner tt

model:
	signoff sim signoff/filter.toml model --corner tt

# Datasheet figures from a finished sign-off run, named by RUN
plots:
	test -n "$(RUN)"
	$(PYTHON) tools/datasheet_plots.py build/signoff/filter/spec --run "$(RUN)"

crossings:
	signoff run crossings/crossings.toml -j 2

layout: build/caparray.gds

build/caparray.gds: tools/caparray_layout.py design/caparray.spice haiku_ladder/netlist.py
	$(PYTHON) tools/caparray_layout.py $@

doc/caparray.png: build/caparray.gds tools/caparray_plot.py
	$(PYTHON) tools/caparray_plot.py $< --output $@

caparray: design/caparray.spice

design/caparray.spice: tools/caparray.py
	$(PYTHON) tools/caparray.py --output $@
