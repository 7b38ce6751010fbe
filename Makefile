# secgm

SHELL       := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG      := signoff/dsm.toml

# Stop unless PDK_ROOT holds sky130A
# Every recipe that needs the PDK starts with this line, so the reason is given in one line
# before any tool starts.
need_pdk = @if [ -z "$$PDK_ROOT" ]; then \
	    echo "make $@: PDK_ROOT is empty or not set, and it must name the folder that holds sky130A" >&2; exit 1; \
	elif [ ! -d "$$PDK_ROOT/sky130A" ]; then \
	    echo "make $@: PDK_ROOT '$$PDK_ROOT' holds no sky130A" >&2; exit 1; \
	fi

.PHONY: all need ota1 ota2 vcmi test char plots size rebuilt analyse check-prediction check-wells wells-layout bench-inc mismatch loop loop-plots layout signoff faults gmid noise-extracted png clean

# Run the OTA and replica benches at tt on the schematic
all: ota1 ota2 vcmi

# Install the Debian packages of .ci/packages that this machine is missing
# The benches' scripts and the tests need them, so those targets come after this one; it
# prints one line when it installs and is silent when nothing is missing.
need:
	@.ci/need "make $(or $(MAKECMDGOALS),all)"
ota1 ota2 vcmi test: | need

ota1:
	$(need_pdk)
	signoff sim $(CONFIG) ota1_ac --corner tt --schematic --samples 0
	signoff sim $(CONFIG) ota1_int --corner tt --schematic --samples 0

ota2:
	$(need_pdk)
	signoff sim $(CONFIG) ota2_ac --corner tt --schematic --samples 0
	signoff sim $(CONFIG) ota2_int --corner tt --schematic --samples 0

vcmi:
	$(need_pdk)
	signoff sim $(CONFIG) vcmi --corner tt --schematic --samples 0

# Run every test
test:
	$(need_pdk)
	tclsh tests/all.tcl

# Characterise every device at every corner into build/lut
char:
	$(need_pdk)
	bin/secgm char

# Plot the tables at tt into doc/plots
# Each PNG is drawn under a temporary name and renamed when gnuplot succeeds.
plots:
	@test -d build/lut/sky130A/tt_t27 || { echo "make plots: no tables in build/lut; run make char first" >&2; exit 1; }
	tclsh secgm/plots.tcl build/lut build/plots
	for d in pfet_01v8 nfet_01v8 nfet_01v8_lvt; do \
	    gnuplot -e "dev='$$d'; dat='build/plots'; png='doc/plots/$$d.tmp.png'" secgm/char.gp \
	        || { rm -f doc/plots/$$d.tmp.png; exit 1; }; \
	    mv doc/plots/$$d.tmp.png doc/plots/$$d.png; \
	done

# Size sgm_vcmi, sgm_ota1 and sgm_ota2 from the tables for the design's goal
# bin/secgm size writes each cell through a temporary name, only when every constraint
# holds at every corner. The OTAs take VCMI from the replica just sized, and the bench
# includes then follow. Each report is written under a temporary name and renamed when
# all passed.
size:
	$(need_pdk)
	@test -d build/lut/sky130A || { echo "make size: no tables in build/lut; run make char first" >&2; exit 1; }
	mkdir -p build
	bin/secgm size vcmi | tee build/size-vcmi.md.tmp
	bin/secgm size ota1 -run build/size/ota1 | tee build/size-ota1.md.tmp
	bin/secgm size ota2 -run build/size/ota2 | tee build/size-ota2.md.tmp
	tclsh design/bench_inc.tcl
	for c in vcmi ota1 ota2; do mv build/size-$$c.md.tmp build/size-$$c.md; done

# Rebuild the generated files into build/rebuilt for signoff's rebuilt check
# The sizer and the bench includes run as make size runs them, with every output under
# build/rebuilt in the project's own folders. The two OTAs are sized at once, each from
# the rebuilt replica, and each must succeed. The design file is copied beside the
# rebuilt cells' folder for the includes. The old rebuild goes first, and the new folder
# takes its name only when every step has passed, so a failed run leaves nothing for
# signoff to compare.
rebuilt:
	rm -rf build/rebuilt build/rebuilt.tmp
	$(need_pdk)
	@test -d build/lut/sky130A || { echo "make rebuilt: no tables in build/lut; run make char first" >&2; exit 1; }
	mkdir -p build/rebuilt.tmp/cells build/rebuilt.tmp/design build/rebuilt.tmp/benches
	bin/secgm size vcmi -out build/rebuilt.tmp/cells/sgm_vcmi.spice > build/rebuilt.tmp/size-vcmi.md \
	    || { tail -n 1 build/rebuilt.tmp/size-vcmi.md >&2; exit 1; }
	bin/secgm size ota1 -vcmi build/rebuilt.tmp/cells/sgm_vcmi.spice -out build/rebuilt.tmp/cells/sgm_ota1.spice \
	    -run build/rebuilt-size/ota1 > build/rebuilt.tmp/size-ota1.md 2>&1 & one=$$!; \
	bin/secgm size ota2 -vcmi build/rebuilt.tmp/cells/sgm_vcmi.spice -out build/rebuilt.tmp/cells/sgm_ota2.spice \
	    -run build/rebuilt-size/ota2 > build/rebuilt.tmp/size-ota2.md 2>&1 & two=$$!; \
	wait $$one || { tail -n 1 build/rebuilt.tmp/size-ota1.md >&2; wait $$two; exit 1; }; \
	wait $$two || { tail -n 1 build/rebuilt.tmp/size-ota2.md >&2; exit 1; }
	cp design/dsm.tcl build/rebuilt.tmp/design/dsm.tcl
	tclsh design/bench_inc.tcl -design build/rebuilt.tmp/design/dsm.tcl -out build/rebuilt.tmp/benches
	rm build/rebuilt.tmp/design/dsm.tcl
	rmdir build/rebuilt.tmp/design
	mv build/rebuilt.tmp build/rebuilt
	@echo "make rebuilt: wrote build/rebuilt (cells and benches)"

# Measure the OTAs' mismatch spread for the sizer's margins into design/mismatch.csv
# signoff sim runs the drawn cells at every corner, then 30 samples at each figure's
# weakest corner (8.5 minutes with -j 6 on 6 cores on 2026-12-24, 18 minutes with -j 2
# beside other runs); the file is written only when every run was read. Not part of CI:
# the sizer reads the committed file.
mismatch: layout
	$(need_pdk)
	tclsh design/mismatch.tcl -j 2

# Write the OTA benches' includes from the design inputs
bench-inc:
	tclsh design/bench_inc.tcl

# Analyse both OTAs from the tables at every corner
# Each report is written under a temporary name and renamed when its analysis has passed.
analyse:
	$(need_pdk)
	@test -d build/lut/sky130A || { echo "make analyse: no tables in build/lut; run make char first" >&2; exit 1; }
	for c in ota1 ota2; do \
	    bin/secgm analyse $$c -run build/analyse/$$c | tee build/analyse-$$c.md.tmp; \
	    mv build/analyse-$$c.md.tmp build/analyse-$$c.md; \
	done

# Check the prediction against ngspice and the benches at every corner
# The layout comes first, because the report puts the extracted netlist's figures at tt
# beside the schematic's. The replica goes first, then each OTA; the first failing check
# stops the target.
check-prediction: layout
	$(need_pdk)
	@test -d build/lut/sky130A || { echo "make check-prediction: no tables in build/lut; run make char first" >&2; exit 1; }
	for c in vcmi ota1 ota2; do \
	    bin/secgm check $$c -run build/check/$$c | tee build/check-prediction-$$c.md.tmp; \
	    mv build/check-prediction-$$c.md.tmp build/check-prediction-$$c.md; \
	done

# Check the input wells' common-source diffusion in the extracted OTAs
# signoff extract writes build/extracted/sgm_otaN.spice from the drawn cells. On each input,
# the TAIL diffusion of the devices whose bulk is that input must lie within 10 % of the
# sized pair device's m x as and m x ps, and the two inputs within 10 % of each other
# (bin/secgm wells). .ci/run runs it after signoff run.
check-wells: layout
	$(need_pdk)
	signoff extract $(CONFIG) sgm_ota1 sgm_ota2
	bin/secgm wells ota1
	bin/secgm wells ota2

# Measure the TAIL diffusion inside each n-well from the drawn layers (KLayout)
# layout/wells.py reads the GDS that signoff extract writes, with no device extraction, and
# prints each well's net with the area and outline of TAIL's p+ source/drain in it.
wells-layout: layout
	$(need_pdk)
	signoff extract $(CONFIG) sgm_ota1 sgm_ota2
	for c in sgm_ota1 sgm_ota2; do \
	    echo "$$c:"; klayout -b -r layout/wells.py -rd gds=build/extracted/$$c.gds -rd net=TAIL; \
	done

# Run the ideal loop's figures into build/loop
# The old folder goes first, so a failed run leaves no sweep for loop-plots. The figures are
# written into build/loop.tmp, which becomes build/loop when every step has passed.
loop:
	rm -rf build/loop build/loop.tmp
	mkdir -p build/loop.tmp
	tclsh design/loop_table.tcl | tee build/loop.tmp/table.md
	bin/secgm sweep -n 65536 -out build/loop.tmp/sweep_g.txt | tail -3
	bin/secgm sweep -n 65536 -g 0 -out build/loop.tmp/sweep_g0.txt | tail -3
	bin/secgm loop -n 65536 -psd build/loop.tmp/psd_g.txt > build/loop.tmp/psd_g.log
	bin/secgm loop -n 65536 -g 0 -psd build/loop.tmp/psd_g0.txt > build/loop.tmp/psd_g0.log
	mv build/loop.tmp build/loop

# Plot the loop's spectrum and sweep into doc/plots
# loop.gp writes doc/plots/ under the folder it runs in, so it runs in build/loop-plots and
# its PNGs move into doc/plots when both are drawn.
loop-plots:
	@test -f build/loop/sweep_g0.txt || { echo "make loop-plots: no sweeps in build/loop; run make loop first" >&2; exit 1; }
	rm -rf build/loop-plots
	mkdir -p build/loop-plots/doc/plots
	cd build/loop-plots && gnuplot -e "dat='$(CURDIR)/build/loop'" $(CURDIR)/secgm/loop.gp
	mv build/loop-plots/doc/plots/loop_psd.png build/loop-plots/doc/plots/loop_sweep.png doc/plots/
	rm -rf build/loop-plots

# Draw every cell into build/mag
# The old cells go first, so a failed run leaves nothing for signoff to judge.
layout:
	rm -f build/mag/sgm_ota1.mag build/mag/sgm_ota1.marks build/mag/sgm_ota2.mag build/mag/sgm_ota2.marks
	rm -f build/mag/sgm_vcmi.mag build/mag/sgm_vcmi.marks
	$(need_pdk)
	@test -f $(MAGICRC) || { echo "make layout: no Magic rc file $(MAGICRC)" >&2; exit 1; }
	mkdir -p build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sgm_ota1.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sgm_ota2.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sgm_vcmi.tcl </dev/null

# Sign off, faults included
signoff: layout rebuilt
	$(need_pdk)
	signoff run $(CONFIG)

faults: layout
	$(need_pdk)
	signoff run $(CONFIG) --only faults

# Run the design sweeps at every corner
gmid:
	$(need_pdk)
	tclsh design/corners.tcl design/ota1_gmid.sp design/ota1_kick.sp design/ota1_junction.sp design/ota1_noise.sp design/ota1_swing.sp

# Measure OTA1's noise on the extracted netlist at every corner
# signoff extract writes build/extracted/sgm_ota1.spice, which takes the place of the
# schematic in design/ota1_noise.sp.
noise-extracted: layout
	$(need_pdk)
	signoff extract $(CONFIG) sgm_ota1
	tclsh design/corners.tcl -cell build/extracted/sgm_ota1.spice design/ota1_noise.sp

# Plot the layout from the extracted GDS
png: layout
	$(need_pdk)
	signoff extract $(CONFIG) sgm_ota1
	klayout -zz -r layout/plot.py -rd png=doc/sgm_ota1_layout.tmp.png || { rm -f doc/sgm_ota1_layout.tmp.png; exit 1; }
	mv doc/sgm_ota1_layout.tmp.png doc/sgm_ota1_layout.png

clean:
	rm -rf build
