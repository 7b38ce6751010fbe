# secgm

SHELL    := /bin/bash
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/dsm.toml

.PHONY: all ota1 test char plots ota1-predict loop loop-plots layout signoff faults gmid png clean

# Run the OTA1 benches at tt on the schematic
all: ota1

ota1:
	signoff sim $(CONFIG) ota1_ac --corner tt --schematic --samples 0
	signoff sim $(CONFIG) ota1_int --corner tt --schematic --samples 0

# Run every test
test:
	tclsh tests/all.tcl

# Characterise every device at every corner into build/lut
char:
	bin/secgm char

# Plot the tables at tt into doc/plots
plots:
	@test -d build/lut/sky130A/tt_t27 || { echo "make plots: no tables in build/lut; run make char first"; exit 1; }
	tclsh secgm/plots.tcl build/lut build/plots
	for d in pfet_01v8 nfet_01v8 nfet_01v8_lvt; do \
	    gnuplot -e "dev='$$d'; dat='build/plots'; png='doc/plots/$$d.png'" secgm/char.gp || exit 1; \
	done

# Predict the first cut's gm and gmb from the tables at every corner
ota1-predict:
	@test -d build/lut/sky130A || { echo "make ota1-predict: no tables in build/lut; run make char first"; exit 1; }
	tclsh design/ota1_predict.tcl build/lut

# Run the ideal loop's figures into build/loop
loop:
	mkdir -p build/loop
	tclsh design/loop_table.tcl | tee build/loop/table.md
	bin/secgm sweep -n 65536 -out build/loop/sweep_g.txt | tail -3
	bin/secgm sweep -n 65536 -g 0 -out build/loop/sweep_g0.txt | tail -3
	bin/secgm loop -n 65536 -psd build/loop/psd_g.txt > build/loop/psd_g.log
	bin/secgm loop -n 65536 -g 0 -psd build/loop/psd_g0.txt > build/loop/psd_g0.log

# Plot the loop's spectrum and sweep into doc/plots
loop-plots:
	@test -f build/loop/sweep_g0.txt || { echo "make loop-plots: no sweeps in build/loop; run make loop first"; exit 1; }
	gnuplot -e "dat='build/loop'" secgm/loop.gp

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
