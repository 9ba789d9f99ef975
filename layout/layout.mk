MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := layout/fc_ota.tcl $(wildcard layout/lib/*.tcl) layout/extblock.py \
	lib/arlen/sizes.tcl lib/arlen/topology.tcl

.PHONY: gds

gds: build/gds/fc_ota.gds

# drawn on every call, since SIZES may name another file than the last build's;
# magic goes on after a script error, so the script exits 1 itself and the stale GDS is removed first
build/gds/fc_ota.gds: $(SIZES) $(LAYOUT_SOURCES) FORCE
	mkdir -p build/layout build/gds
	rm -f build/layout/fc_ota.gds $@
	ARLEN_SIZES=$(abspath $(SIZES)) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		layout/fc_ota.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log; exit 1; }
	grep '^fc_ota:' build/layout/magic.log
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/fc_ota.gds $@
