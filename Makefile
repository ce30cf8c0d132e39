# Coaxtune: band-select current-mode bandpass filter IP on IHP SG13G2.
#   make sim      the whole filter at tt: f0, Q, gain at f0 and selectivity per
#                 state, and docs/plots/bandpass.png (schematic, ngspice)
#   make test     the measurement code's tests, then signoff run on every
#                 configuration in signoff/ (the check CI runs)
#   make blocks   the block runs at tt (bias levels, cdu Zin, ota3 gm per state)
#   make headroom vds - vdsat of every analog device at the five corners (n=4)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK ?= ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/spice
BUILD := build/hand

.PHONY: test pytest signoff sim blocks headroom clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

sim:
	$(PYTHON) -m coaxtune.sim $(BUILD)/sim

blocks:
	@set -e; mkdir -p $(BUILD)/blocks; for deck in benches/blocks/*.sp; do \
	  echo "== $$deck"; ngspice -b $$deck > $(BUILD)/blocks/$$(basename $$deck .sp).log 2>&1 || \
	  { tail -20 $(BUILD)/blocks/$$(basename $$deck .sp).log; exit 1; }; \
	  grep -E '^[a-z_0-9]+ += ' $(BUILD)/blocks/$$(basename $$deck .sp).log; done

headroom:
	$(PYTHON) benches/blocks/headroom.py $(BUILD)/headroom

clean:
	rm -rf build
