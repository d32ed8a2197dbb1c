# ==============================================================================================
# limits.mk  limit runs of design review R9, typical corner
# ==============================================================================================
# Included by the top Makefile, so every path is from the project's root. Each run is one
# `signoff sim` of doc/runs/limits/limits.toml at tt, two at a time; its figures are in
# build/limits/RUN.log and its frame table in build/limits/RUN/spec/RUN/tt/frames.txt.
LIMITS_RUNS := stream edge overload clockstop reset
LIMITS_OUT  := build/limits

.PHONY: limits $(addprefix limits-,$(LIMITS_RUNS))
limits: rotator extract
	$(MAKE) -j 2 $(addprefix limits-,$(LIMITS_RUNS))

$(addprefix limits-,$(LIMITS_RUNS)): limits-%:
	mkdir -p $(LIMITS_OUT)
	@start=$$(date +%s); \
	signoff sim doc/runs/limits/limits.toml $* --corner tt --out $(LIMITS_OUT)/$* \
	    > $(LIMITS_OUT)/$*.log 2>&1 || { tail -5 $(LIMITS_OUT)/$*.log; exit 1; }; \
	echo "limits $*: $$(( $$(date +%s) - start )) s"
