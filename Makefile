# ==============================================================================================
# Makefile  KNIVA build, channel at typical, tests
# ==============================================================================================
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# CI is sized for a 2-core machine: signoff runs two benches at a time, whatever the host has
SIGNOFF_JOBS ?= 2

.PHONY: all function test pytest signoff crossings clean
all: function

include rtl/rotator.mk
include layout/layout.mk
include rtl/model.mk
include flow/flow.mk
include doc/runs/limits/limits.mk

# ----------------------------------------------------------------------------------------------
# The channel at typical
# ----------------------------------------------------------------------------------------------
function: rotator extract
	@echo "function bench at tt: the drawn slice extracted, the rotator as its RTL in d_cosim (Icarus)"
	signoff sim signoff/kniva.toml function --corner tt
	$(PYTHON) tools/plot_function.py build/signoff/kniva.sim.function/spec/function/tt/wave.txt doc/plots/function_tt.png

# ----------------------------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------------------------
test: pytest signoff

pytest: rotator
	$(PYTHON) -m pytest -q tests

# SIGNOFF FAIL or ERROR fails the target; the pending list is printed either way
signoff: rotator layout extract
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$c"; \
	  start=$$(date +%s); \
	  signoff run -j $(SIGNOFF_JOBS) $$c || status=1; \
	  echo "== $$c: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------------------------
# block benches at the crossings of supply, temperature and passives (doc/runs/crossings.md)
crossings: rotator
	tclsh doc/runs/crossings/run.tcl -j $(SIGNOFF_JOBS)

clean:
	rm -rf build
