# secgm: sizing tool and the delta-sigma modulator it designs (see README.md)
# `make` runs the main job; `make test` every test; `make signoff` the sign-off run.

SHELL    := /bin/bash
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/dsm.toml

.PHONY: all ota1 test layout signoff faults gmid png clean

# Main job, at this stage: the OTA1 benches at tt on the schematic, with their figures.
all: ota1

ota1:
	signoff sim $(CONFIG) ota1_ac --corner tt --schematic --samples 0
	signoff sim $(CONFIG) ota1_int --corner tt --schematic --samples 0

# Every test; the last line is 'N passed, M failed'.
test:
	tclsh tests/all.tcl

# Magic layout of every drawn cell into build/mag/ (always redrawn: a few seconds).
layout:
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sgm_ota1.tcl </dev/null

# The sign-off: every check of signoff/dsm.toml, faults included. Only a last line
# 'SIGNOFF PASS' is signed off.
signoff: layout
	signoff run $(CONFIG)

faults: layout
	signoff run $(CONFIG) --only faults

# Design sweeps behind the first cut of sgm_ota1 (docs/ota1-first-cut.md), at every corner.
gmid:
	tclsh design/corners.tcl design/ota1_gmid.sp design/ota1_vcmi.sp design/ota1_kick.sp design/ota1_noise.sp

# Layout plot for docs/ (KLayout, from the GDS that signoff's extraction writes).
png: layout
	signoff extract $(CONFIG) sgm_ota1
	klayout -zz -r layout/plot.py

clean:
	rm -rf build
