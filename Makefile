CONFIG := signoff/kutvane.toml
CORE_CONFIG := signoff/kutvane_core.toml
PYTHON ?= python3

.PHONY: sim test model sweep offset300 signoff check clean gds layout-png osdi

# whole buffer at typical: follower bench, error against the reference
sim:
	signoff sim $(CONFIG) follower --corner tt

test:
	$(PYTHON) -m pytest -q tests

model:
	$(PYTHON) design/smallsignal.py

sweep:
	$(PYTHON) design/smallsignal.py --sweep

# 300 fixed-seed mismatch samples of the offset at typical on the extracted core, outside CI
offset300: gds
	signoff sim $(CONFIG) offset --corner tt --samples 300

signoff: gds osdi
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

check: test model signoff

clean:
	rm -rf build

# LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python3
CORE_GDS := build/gds/kutvane_core.gds


gds: $(CORE_GDS)

$(CORE_GDS): layout/kutvane_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/kutvane_core.py $@

layout-png: doc/kutvane_core_layout.png

doc/kutvane_core_layout.png: $(CORE_GDS) layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $(CORE_GDS) $@

# VERILOG-A MODEL
OSDI := build/osdi/kutvane.osdi

osdi: $(OSDI)

$(OSDI): model/kutvane.va
	mkdir -p $(dir $@)
	openvaf $< -o $@
