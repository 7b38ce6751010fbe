# secgm

secgm is a sizing tool for low-voltage switched-capacitor loops, written in Tcl 8.6 with
tcllib. It sizes circuits from gm/ID lookup tables and closed-form equations, and writes
SPICE that ngspice then confirms. It is proved on one block, a second-order, single-bit
CIFF delta-sigma modulator with bulk-driven OTAs in SKY130 at VDD 1.2 V, for a wearable
biopotential front end that takes the ADC as IP.

The specification is `signoff/dsm.limits.toml`. It is locked, so you must never edit it.
What is not built or not met yet is listed with its reason in `signoff/pending`.

## What you need

- The machine's `signoff` command, which is the project's sign-off. `signoff run
  signoff/dsm.toml` runs every check: DRC, LVS, extraction, the benches on the extracted
  netlists at every corner and over mismatch, and the planted faults. **Only a last line
  `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that every failing item is on the
  pending list, and it is not a sign-off.
- ngspice (45), Magic, Netgen and KLayout on PATH, and `PDK_ROOT` naming the folder that
  holds sky130A.
- tclsh 8.6 with tcllib, make, `patch`, and `rst2xml` from Debian's python3-docutils.
- python3 with numpy, for the spectrum cross-check in `make test` (tests/xcheck_fft.py).
- gnuplot, only for `make plots` and `make loop-plots`. On Debian it is installed with
  `apt-get install gnuplot-nox`. `.ci/run` does not need it.

`.ci/run` installs the Debian packages and checks the rest.

## Commands

    make          # OTA1 benches at tt on the schematic, with their figures
    make test     # every test; the last line is 'N passed, M failed'

| command | what it does |
|---|---|
| `make char` | characterises pfet_01v8, nfet_01v8 and nfet_01v8_lvt at every corner into build/lut/ |
| `bin/secgm lookup ...` | looks up ID/W, gm/ID, gmb/ID, gds/ID, fT, VGS, vth or Ron in the tables |
| `make plots` | plots the tables at tt into doc/plots/ |
| `bin/secgm loop ...` | runs the ideal CIFF loop on a sine, prints SNDR and the integrator swings, writes the bitstream |
| `bin/secgm sweep ...` | runs the loop over input amplitudes, prints SNDR, the peak and the dynamic range |
| `bin/secgm sndr -in FILE` | measures SNDR and SNR of a bitstream file |
| `make loop` | runs the ideal loop's table, sweeps and spectra into build/loop/ |
| `make loop-plots` | plots the loop's spectrum and sweep into doc/plots/ |
| `make analyse` | analyses sgm_ota1 from the tables at every corner: operating points, GBW, DC gain, second pole, loop UGF and PM in both phases, in-band noise against its room, settling and gain needs, and the binding corners (`bin/secgm analyse ota1`) |
| `make check-prediction` | holds the analysis against ngspice and the OTA1 benches at every corner within 20 % (gm and gmb of every device, UGF, DC gain, in-band noise), with the extracted netlist's figures at tt beside it (`bin/secgm check ota1`) |
| `make bench-inc` | writes the OTA1 benches' VCMI table and bias and load parameters from design/dsm.tcl |
| `make layout` | draws the Magic layouts into build/mag/ |
| `make signoff` | draws the layouts, then runs the sign-off |
| `make faults` | runs the planted faults alone |
| `make gmid` | runs the design sweeps behind the first-cut OTA1 at every corner |
| `make png` | plots the layout into doc/ |

Every make target stops at its first failing step, with a non-zero exit. A file that a
later step reads (the layout and its marks, the loop's table, sweeps and spectra, and the
plots) is written under a temporary name and takes its place only when its step succeeds,
and a failed `make layout` or `make loop` leaves none of the old ones. The targets that
need the PDK stop first, with one line, when `PDK_ROOT` does not name a folder that holds
sky130A.

## Contents

| path | what |
|---|---|
| cells/sgm_ota1.spice | first-integrator bulk-driven OTA, first cut |
| layout/ | Magic Tcl generators: lib.tcl (common-centroid bulk-driven pair, guard rings, MIM cap), sgm_ota1.tcl; plot.py (KLayout plot) |
| benches/ | ngspice decks that signoff runs (ota1_ac, ota1_int), their VCMI table and bias and load parameters (written by `make bench-inc`), and bode.tcl (gain and phase measures) |
| bin/secgm | the command line: `char`, `lookup`, `loop`, `sweep`, `sndr`, `analyse` and `check`. Every option is checked before any work starts, and a refused input prints one line that names the option, file or line and the cause; "Characterisation tables" and "The ideal CIFF loop" list what each command refuses |
| secgm/check.tcl | the checks of numbers and counts that every option and input file goes through (plain decimals only, finite, inside their bounds, no repeats), and the comparison of predictions with measurements |
| secgm/eqn.tcl | the equation layer: kT/C, folded white and flicker noise, noise room, settling and the GBW it needs, integrator leak and the least DC gain, switch Ron, input junction current, offset and charge, peak forward bias |
| secgm/ota.tcl | the OTA analysis: reads the cell against the two-stage topology, solves each device's operating point from the tables, the small-signal model and its crossings, the ngspice measurement deck and its reader |
| secgm/char.tcl | writes and runs the characterisation decks and writes the tables |
| secgm/lut.tcl | reads the tables, interpolates, and looks up by VGS or by gm/ID |
| secgm/loop.tcl | the behavioural CIFF loop on the phase table, its swings and the integrator gains they allow |
| secgm/spectrum.tcl | coherent tone choice, Hann window, FFT (tcllib math::fourier), SNDR and SNR, peak SNDR and dynamic range of a sweep, bitstream files |
| secgm/design.tcl | reads the design inputs |
| secgm/spice.tcl | writes and runs ngspice decks, and reads cell subcircuits, the specification's corners, printed figures and binary raw files |
| secgm/plots.tcl, secgm/char.gp, secgm/loop.gp | plot data from the tables, and the gnuplot scripts |
| design/dsm.tcl | the design's inputs: loop coefficients, fs, OSR, full scale, output range, k1 and k2, SNDR target and margin, non-overlap, IBIAS, VCMI per corner, and the first integrator's capacitors and loads |
| design/ | design sweeps at every corner (gm/ID, VCMI, DAC-step forward bias, noise folding), their runner corners.tcl, figures.tcl (a signoff run's figures as a table), loop_table.tcl (the ideal loop at -6 dBFS), bench_inc.tcl (the OTA1 benches' includes) and ota1_tradeoff.tcl (OTA1's noise against current, mirror length and full scale) |
| signoff/ | dsm.toml (cells, views, benches, faults), dsm.limits.toml (locked), pending (open items) |
| tests/ | tcltest files, among them make.test (make targets and the layout generator on bad inputs, in a copy of the tree) and secgm.test (the command line's refusals); xcheck_fft.py (numpy SNDR); tests/cases (the project's own inputs, cut-down tables among them); tests/faults (planted bugs, the sign-off's and those the spectrum tests apply) |
| doc/ | design review table, characterisation tables and their plots, the ideal loop report, first-cut report of sgm_ota1, its analysis and sizing trade-off, layout notes and plot |

## Results

The figures of sgm_ota1, extracted, at all five corners are given in "sgm_ota1: the first
cut", section "Results, extracted, at every corner", with the run that made them. The
prediction check's errors and the noise trade-off are given in "sgm_ota1: analysis and
sizing trade-off". The ideal
loop's SNDR at -6 dBFS, its sweep and its integrator swings are given in "The ideal CIFF
loop", with the runs that made them. The rows of the modulator (sndr,
idd, area) and of OTA2 are not built yet, and stand in `signoff/pending`.
