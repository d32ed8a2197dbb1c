# ==============================================================================================
# layout.mk  the drawn slice, from its Magic script
# ==============================================================================================
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/kniva_slice.gds

build/layout/kniva_slice.gds: layout/kniva_slice.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kniva_slice.tcl > build/layout/magic.log 2>&1 </dev/null
	@grep -q "metal3 clashes" build/layout/magic.log && { grep "CLASH\|ERROR" build/layout/magic.log; exit 1; } || true
	@test -s $@

# the netlist that the channel benches simulate: Magic's extraction with its fingers merged and
# the metal4-metal3 overlap under the MIM top plates taken out (tools/extracted_slice.py)
.PHONY: extract
extract: build/extracted/kniva_slice.bench.spice

build/extracted/kniva_slice.spice: build/layout/kniva_slice.gds signoff/slice.toml cells/kniva_slice.spice
	signoff extract signoff/slice.toml kniva_slice

build/extracted/kniva_slice.bench.spice: build/extracted/kniva_slice.spice tools/extracted_slice.py
	$(PYTHON) tools/extracted_slice.py $< $@
