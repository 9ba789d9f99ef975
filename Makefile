SIZES := design/fc_ota.sizes.tcl
SPEC := spec/mems_readout.spec
export SIZES
TCLSH ?= tclsh
NGSPICE ?= ngspice
KIT := $(PDK_ROOT)/ihp-sg13g2

.PHONY: all size write netlist benches gds signoff test char core sizer compare window points crossings mirror cascode figures mc loopbreak share FORCE

all: size
	$(MAKE) signoff

size:
	bin/arlen size $(SPEC)

write:
	bin/arlen write $(SIZES)

netlist: views/fc_ota.spice

views/fc_ota.spice: FORCE
	$(TCLSH) lib/arlen/write/netlist.tcl $(SIZES) $@

benches: FORCE
	$(TCLSH) lib/arlen/write/benches.tcl $(SIZES) benches

-include layout/layout.mk

signoff: netlist benches gds
	signoff run signoff/fc_ota.toml

test:
	$(TCLSH) tests/all.tcl
	$(MAKE) size
	$(MAKE) mirror
	$(MAKE) signoff
	$(TCLSH) lib/arlen/figures.tcl check build/signoff/fc_ota doc/signoff_figures.md signoff/pending

char:
	bin/arlen char
	bin/arlen report

core:
	bin/arlen core

sizer:
	bin/arlen sizer

compare:
	rm -rf build/run/compare
	mkdir -p build/run/compare
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/run/compare/
	cd build/run/compare && PDK=ihp-sg13g2 $(NGSPICE) -b ../../../design/input_type.sp | grep -E '^[a-z0-9_]+ = '

FORCE:

window: netlist
	design/window.sh 4

points: netlist
	design/op_points.sh 4

crossings: netlist
	design/crossings.sh 4

figures:
	$(TCLSH) lib/arlen/figures.tcl write build/signoff/fc_ota doc/signoff_figures.md signoff/pending

cascode: netlist
	$(TCLSH) lib/arlen/sizer_report.tcl cascode $(SIZES)

mirror: netlist
	design/mirror.sh 4 $(SIZES) design/mirror/self_biased.tcl $(sort $(wildcard design/mirror/attempt*.tcl))

mc: netlist benches gds
	design/mc.sh 500 offset

loopbreak: netlist
	design/loopbreak.sh 4

share: netlist
	design/share.sh 100 4
	design/core_sigma.sh 4
