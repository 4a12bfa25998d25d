PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test response caparray

test:
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

response:
	signoff sim signoff/filter.toml response --corner tt

caparray: design/caparray.spice

design/caparray.spice: tools/caparray.py
	$(PYTHON) tools/caparray.py --output $@
