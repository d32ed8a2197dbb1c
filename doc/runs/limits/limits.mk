# ==============================================================================================
# limits.mk  limit runs and the power-up run
# ==============================================================================================
# Included by the top Makefile, so every path is from the project's root. Each run is one
# `signoff sim` of doc/runs/limits/limits.toml at tt, two at a time; its figures are in
# build/limits/RUN.log and its frame table in build/limits/RUN/spec/RUN/tt/frames.txt; the
# power-up run's are in build/limits/startup.log and .../startup/CORNER/frames.txt.
LIMITS_RUNS := stream edge overload clockstop reset
LIMITS_OUT  := build/limits

.PHONY: limits startup $(addprefix limits-,$(LIMITS_RUNS))
limits: rotator extract
	$(MAKE) -j 2 $(addprefix limits-,$(LIMITS_RUNS))

$(addprefix limits-,$(LIMITS_RUNS)): limits-%:
	mkdir -p $(LIMITS_OUT)
	@start=$$(date +%s); \
	signoff sim doc/runs/limits/limits.toml $* --corner tt --out $(LIMITS_OUT)/$* \
	    > $(LIMITS_OUT)/$*.log 2>&1 || { tail -5 $(LIMITS_OUT)/$*.log; exit 1; }; \
	echo "limits $*: $$(( $$(date +%s) - start )) s"

# power-up with rst_n held (doc/runs/startup.md), at the specification's five corners
startup: rotator extract
	mkdir -p $(LIMITS_OUT)
	@start=$$(date +%s); \
	signoff sim doc/runs/limits/limits.toml startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 \
	    --out $(LIMITS_OUT)/startup > $(LIMITS_OUT)/startup.log 2>&1 \
	    || { tail -5 $(LIMITS_OUT)/startup.log; exit 1; }; \
	echo "startup: $$(( $$(date +%s) - start )) s"
