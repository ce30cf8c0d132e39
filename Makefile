#-------------------------------------------------------------------------------
# Makefile  Coaxtune builds, tests and sign-off
#-------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK ?= ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/spice
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
BUILD   := build/hand

.PHONY: setup test pytest signoff sim blocks headroom gds rules plot flow crossings mc overdrive clean

#---- set-up -------------------------------------------------------------------
# Python packages from one list, so a fresh machine needs nothing else.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

#---- tests and sign-off -------------------------------------------------------
test: setup
	$(MAKE) pytest gds rules flow signoff

pytest:
	$(PYTHON) -m pytest -q tests

# each bench's CPU time from its ngspice logs after each run; the logic and
# the flow run no ngspice
signoff:
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; \
	  echo "== CPU time of $$config's benches (s, ngspice's rusage)"; \
	  $(PYTHON) -m coaxtune.cputime build/signoff/$$(basename $$config .toml) logic flow; done

#---- layouts ------------------------------------------------------------------
DRAWN   := ota3 cdu outmirror

gds:
	mkdir -p build/gds
	@set -e; for cell in $(DRAWN); do \
	  klayout -zz -rd out=build/gds/$$cell.gds -r layout/$$cell.py; done

rules: gds
	@set -e; for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/gds/$$cell.gds; done

plot: gds
	@set -e; for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/plots/$${cell}_layout.png -r layout/plot.py; done

#---- band-select flow ---------------------------------------------------------
# stock ORFS under build/flow; writes build/flow/band_select.spice, which
# signoff's rebuilt check holds equal to cells/band_select.spice
flow:
	flow/run.sh

#---- hand runs at tt ----------------------------------------------------------
sim: setup
	$(PYTHON) -m coaxtune.sim $(BUILD)/sim

blocks:
	@set -e; mkdir -p $(BUILD)/blocks; for deck in benches/blocks/*.sp; do \
	  echo "== $$deck"; ngspice -b $$deck > $(BUILD)/blocks/$$(basename $$deck .sp).log \
	  2> $(BUILD)/blocks/$$(basename $$deck .sp).err || \
	  { tail -n 20 $(BUILD)/blocks/$$(basename $$deck .sp).log $(BUILD)/blocks/$$(basename $$deck .sp).err; exit 1; }; \
	  grep -E '^[a-z_0-9]+ += ' $(BUILD)/blocks/$$(basename $$deck .sp).log; done

# vds - vdsat of every current source and cascode at the five corners, n = 4
headroom:
	$(PYTHON) benches/blocks/headroom.py $(BUILD)/headroom

#---- crossings, outside CI ----------------------------------------------------
CROSSINGS := x_ss_cold_bcs,x_ff_hot_lo_bcs,x_ff_hot_lo_typ,x_ff_hot_wcs,x_ff_cold_wcs,x_ss_hot_hi_wcs
crossings: setup
	signoff sim crossings/crossings.toml bias_op cdu_zin ota3_gm ac thd stab \
	  --corner $(CROSSINGS) --samples 0 -j $(shell nproc) --out build/crossings
	$(PYTHON) -m crossings.collect build/crossings/spec | tee build/crossings/table.md
	signoff sim crossings/crossings.toml startup --corner x_ss_cold_hi_wcs --samples 0 \
	  -j $(shell nproc) --out build/crossings/cycle
	cat build/crossings/cycle/spec/table.md

#---- model f0 Monte Carlo, outside CI -----------------------------------------
# the model bench at tt (OTA3 extracted), 20 fixed-seed mismatch samples of the
# ota3 block run for the gm spreads, then 10 000 samples of the model
mc: setup gds
	signoff sim signoff/coaxtune.toml model --corner tt --samples 0 -j 2 --out build/mc/model
	signoff sim crossings/crossings.toml ota3_gm --corner tt --samples 20 -j 2 --out build/mc/mismatch
	$(PYTHON) -m coaxtune.montecarlo build/mc/model/spec/model/tt build/mc/mismatch/spec/ota3_gm build/mc

#---- input range, outside CI -------------------------------------------------
# THD and wells at 4 and 10 uA peak, and the recovery after a burst at 2, 4
# and 10 uA, at ff_hot and ss_hot
overdrive: setup gds
	signoff sim crossings/crossings.toml thd_overdrive --corner ff_hot,ss_hot --at amp=4u,10u --samples 0 \
	  -j $(shell nproc) --out build/overdrive/thd
	signoff sim crossings/crossings.toml overdrive --corner ff_hot,ss_hot --at amp=2u,4u,10u --samples 0 \
	  -j $(shell nproc) --out build/overdrive/recovery

clean:
	rm -rf build
