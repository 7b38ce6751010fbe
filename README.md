# secgm

secgm is a sizing tool for low-voltage switched-capacitor loops, written in Tcl 8.6 with
tcllib: gm/ID lookup tables from ngspice plus closed-form equations, writing SPICE that
ngspice then confirms. It is proved on one block, a second-order, single-bit CIFF
delta-sigma modulator with bulk-driven OTAs in SKY130 at VDD 1.2 V, for a wearable
biopotential front end that takes the ADC as IP.

The plan is in the project's architecture notes; the specification is
`signoff/dsm.limits.toml` (locked: an equal copy of the shared lock, never edited). What is
not built or not met yet is listed, with reasons, in `signoff/pending`.

## What it needs

- The machine's `signoff` command. It is the project's sign-off: `signoff run
  signoff/dsm.toml` runs every check (DRC, LVS, extraction, the benches on the extracted
  netlists at every corner and over mismatch, the planted faults). **Only a last line
  `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means every failing item is on the pending
  list, which is not a sign-off.
- ngspice (45), Magic, Netgen, KLayout on PATH; `PDK_ROOT` naming the folder that holds
  sky130A; tclsh 8.6 with tcllib; make. `.ci/run` installs the Debian packages and checks
  the rest.

## The two commands

    make          # the main job; at this stage: the OTA1 benches at tt (schematic), their figures
    make test     # every test; the last line is 'N passed, M failed'

Others: `make layout` (Magic layouts into build/mag/), `make signoff` (layout, then the
sign-off run), `make faults` (the planted faults alone), `make gmid` (the design sweeps behind
the first-cut OTA1, at every corner), `make png` (the layout plot in docs/).

## What is here

| path | what |
|---|---|
| cells/sgm_ota1.spice | first-integrator bulk-driven OTA, first cut (docs/ota1-first-cut.md) |
| layout/ | Magic Tcl generators: lib.tcl (common-centroid bulk-driven pair, guard rings, MIM cap), sgm_ota1.tcl |
| benches/ | ngspice decks signoff runs (ota1_ac, ota1_int), their VCMI table, bode.tcl (gain and phase measures) |
| secgm/spice.tcl | the tool's first piece: ngspice decks written and run, the specification's corners and printed figures read (design/ and the tests use it) |
| design/ | design sweeps at every corner (gm/ID, VCMI, DAC-step forward bias, noise folding), their runner corners.tcl, and figures.tcl (a signoff run's figures as a table) |
| signoff/ | dsm.toml (cells, views, benches, faults), dsm.limits.toml (locked), pending (open items) |
| tests/ | tcltest files; tests/cases (the project's own inputs); tests/faults (planted bugs) |
| docs/ | review table (review.md), first-cut notes, layout plot |

## Results

Figures and the run that made each are in docs/ota1-first-cut.md (sgm_ota1, extracted, all
five corners). The modulator's rows (sndr, idd, area) and OTA2's are not built yet: see
signoff/pending.
