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
