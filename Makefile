# KNIVA: build, run the channel at typical, and test.
#   make        builds the rotator, runs the function bench at tt, plots out over the frames
#   make test   pytest, then `signoff run` whole on each configuration in signoff/
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function test pytest signoff clean
all: function

include rtl/rotator.mk

# The channel at the typical corner (schematic), with the rotator's kit cells on transistors.
function: rotator
	signoff sim signoff/kniva.toml function --corner tt
	$(PYTHON) tools/plot_function.py build/signoff/kniva.sim.function/spec/function/tt/wave.txt docs/plots/function_tt.png

test: pytest signoff

pytest: rotator
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the verdict is the last line of each run. SIGNOFF FAIL or
# ERROR fails the target; the pending list is printed either way.
signoff: rotator
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
