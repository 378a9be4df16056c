CONFIG := signoff/kutvane.toml
PYTHON ?= python3

.PHONY: sim test model sweep signoff check clean

# whole buffer at typical: follower bench, error against the reference
sim:
	signoff sim $(CONFIG) follower --corner tt

test:
	$(PYTHON) -m pytest -q tests

model:
	$(PYTHON) design/smallsignal.py

sweep:
	$(PYTHON) design/smallsignal.py --sweep

signoff:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

check: test model signoff

clean:
	rm -rf build

# LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python3
CORE_GDS := build/gds/kutvane_core.gds

.PHONY: gds layout-png

gds: $(CORE_GDS)

$(CORE_GDS): layout/kutvane_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/kutvane_core.py $@

layout-png: doc/kutvane_core_layout.png

doc/kutvane_core_layout.png: $(CORE_GDS) layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $(CORE_GDS) $@
