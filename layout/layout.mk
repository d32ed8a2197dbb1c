# ----------------------------------------------------------------------------------------------
# layout.mk  the drawn slice, from its Magic script
# ----------------------------------------------------------------------------------------------
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/kniva_slice.gds

build/layout/kniva_slice.gds: layout/kniva_slice.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kniva_slice.tcl > build/layout/magic.log 2>&1 </dev/null
	@grep -q "metal3 clashes" build/layout/magic.log && { grep "CLASH\|ERROR" build/layout/magic.log; exit 1; } || true
	@test -s $@
