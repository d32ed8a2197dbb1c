# ==============================================================================================
# model.mk  channel model: parameter tables and long records
# ==============================================================================================
# Included by the top Makefile, so every path is from the project's root.
MODEL_RUN    ?= build/signoff/kniva/spec/model
MODEL_PARAMS ?= $(MODEL_RUN)/tt/model_params.txt
MODEL_OUT    := build/model
MODEL_SOURCES = benches/model/model_tb.sv rtl/kniva_channel_model.sv rtl/kniva_rotator.sv

.PHONY: model-params model-linearity model-stream

# the parameter table of each corner, from the model bench's runs in `signoff run`
model-params:
	@ls $(MODEL_RUN)/*/params_*.md >/dev/null || { echo "no model bench run in $(MODEL_RUN)"; exit 1; }
	mkdir -p doc/model
	cp $(MODEL_RUN)/*/params_*.md doc/model/

$(MODEL_OUT)/model_tb.vvp: $(MODEL_SOURCES)
	mkdir -p $(MODEL_OUT)
	iverilog -g2012 -Wall -s model_tb -o $@ $^

# 64 levels on both ranges, and 10 us of a fluorescence-like stream, on the model alone with
# the parameters of MODEL_PARAMS (doc/runs/model-records.md)
model-linearity model-stream: model-%: $(MODEL_OUT)/model_tb.vvp
	@test -f $(MODEL_PARAMS) || { echo "no parameter file $(MODEL_PARAMS)"; exit 1; }
	mkdir -p $(MODEL_OUT)/$*
	cp $(MODEL_PARAMS) $(MODEL_OUT)/$*/params.txt
	$(PYTHON) benches/model/records.py $* stimuli $(MODEL_OUT)/$* $(MODEL_OUT)/$*/params.txt
	vvp -n $< +kniva_model=$(MODEL_OUT)/$*/params.txt +stim=$(MODEL_OUT)/$*/stim.txt \
	    +rng=$(MODEL_OUT)/$*/rng.txt +out=$(MODEL_OUT)/$*/out.txt \
	    +tstop=$$(cat $(MODEL_OUT)/$*/tstop.txt) > $(MODEL_OUT)/$*/vvp.log
	@! grep -q "FATAL\|ERROR" $(MODEL_OUT)/$*/vvp.log
	$(PYTHON) benches/model/records.py $* result $(MODEL_OUT)/$* $(MODEL_OUT)/$*/params.txt | tee $(MODEL_OUT)/$*/result.txt
