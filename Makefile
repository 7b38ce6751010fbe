# secgm

SHELL    := /bin/bash
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/dsm.toml

.PHONY: all ota1 test layout signoff faults gmid png clean

# Run the OTA1 benches at tt on the schematic
all: ota1

ota1:
	signoff sim $(CONFIG) ota1_ac --corner tt --schematic --samples 0
	signoff sim $(CONFIG) ota1_int --corner tt --schematic --samples 0

# Run every test
test:
	tclsh tests/all.tcl

# Draw every cell into build/mag
layout:
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sgm_ota1.tcl </dev/null

# Sign off, faults included
signoff: layout
	signoff run $(CONFIG)

faults: layout
	signoff run $(CONFIG) --only faults

# Run the design sweeps at every corner
gmid:
	tclsh design/corners.tcl design/ota1_gmid.sp design/ota1_vcmi.sp design/ota1_kick.sp design/ota1_noise.sp

# Plot the layout from the extracted GDS
png: layout
	signoff extract $(CONFIG) sgm_ota1
	klayout -zz -r layout/plot.py -rd png=doc/sgm_ota1_layout.png

clean:
	rm -rf build
