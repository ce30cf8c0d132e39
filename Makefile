# Coaxtune: band-select current-mode bandpass filter IP on IHP SG13G2.
#   make sim      the whole filter at tt: f0, Q, gain at f0 and selectivity per
#                 state, and docs/plots/bandpass.png (schematic, ngspice)
#   make test     the measurement code's tests, then signoff run on every
#                 configuration in signoff/ (the check CI runs)
#   make blocks   the block runs at tt (bias levels, cdu Zin, ota3 gm per state)
#   make gds      OTA3's layout, build/gds/ota3.gds (klayout.db, kit PCells)
#   make rules    the own LU.b and wide-spacing checks on build/gds/ota3.gds
#   make plot     doc/plots/ota3_layout.png from build/gds/ota3.gds
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK ?= ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/spice
BUILD := build/hand
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: test pytest signoff sim blocks gds rules plot clean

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

gds:
	mkdir -p build/gds
	klayout -zz -rd out=build/gds/ota3.gds -r layout/ota3.py

rules: gds
	$(PYTHON) layout/rules.py build/gds/ota3.gds

plot: gds
	klayout -zz -rd gds=build/gds/ota3.gds -rd png=doc/plots/ota3_layout.png -r layout/plot.py

clean:
	rm -rf build
