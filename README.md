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
  netlists at every corner and over mismatch, the planted faults, and a comparison of each
  generated file that is committed with its rebuild in build/rebuilt/ (`make rebuilt`
  first, which needs the tables of `make char`). **Only a last line
  `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that every failing item is on the
  pending list, and it is not a sign-off.
- ngspice (45), Magic, Netgen and KLayout on PATH, and `PDK_ROOT` naming the folder that
  holds sky130A.
- tclsh 8.6 with tcllib, make, `patch`, and `rst2xml` from Debian's python3-docutils.
- python3 with numpy, for the spectrum cross-check in `make test` (tests/xcheck_fft.py).
- gnuplot, only for `make plots` and `make loop-plots`. On Debian it is installed with
  `apt-get install gnuplot-nox`. `.ci/run` does not need it.

The Debian packages are listed in `.ci/packages`, each with a test that finds it. `make`
and `make test` install any that this machine is missing (`.ci/need`, with apt-get as root
or through sudo), after one line that names them, and stop with one line where they
cannot; `.ci/run` installs them all and checks the rest.

## Commands

    make          # OTA and replica benches at tt on the schematic, with their figures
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
| `make size` | sizes the VCMI replica sgm_vcmi, then sgm_ota1 and sgm_ota2 with VCMI from it, from the tables for the design's goals at every corner, prints every constraint's margin and binding corner, and writes cells/sgm_vcmi.spice, cells/sgm_ota1.spice, cells/sgm_ota2.spice and the benches' includes (`bin/secgm size vcmi`, `size ota1`, `size ota2`) |
| `make mismatch` | measures the drawn OTAs' mismatch spread for the sizer's margins: signoff sim at every corner, then 30 samples at the corner where each of UGF, phase margin and current is weakest, into design/mismatch.csv (`tclsh design/mismatch.tcl -j 2`; 8.5 minutes with -j 6 on 6 cores and 18 with -j 2 beside other runs, on 2026-12-24; not run by CI) |
| `make rebuilt` | rebuilds what `make size` writes (the three cells and the benches' includes) from the tables into build/rebuilt/, where the sign-off's rebuilt check compares each with the committed file |
| `make analyse` | analyses sgm_ota1 and sgm_ota2 from the tables at every corner: operating points, GBW, DC gain, second pole, loop UGF and PM in both phases, in-band noise against its room, settling and gain needs, and the binding corners (`bin/secgm analyse ota1`, `analyse ota2`) |
| `make check-prediction` | holds the analysis against ngspice at every corner within 20 %: sgm_vcmi's gm and gmb of every device, VCMI and forward bias, and for each OTA gm and gmb of every device and the UGF, DC gain and in-band noise of its benches, with the extracted netlist's figures at tt beside it (`bin/secgm check vcmi`, `check ota1`, `check ota2`) |
| `make check-wells` | holds the TAIL diffusion on each input well of the extracted OTAs (signoff extract) within 10 % of the sized pair's m x as and m x ps and of the other well (`bin/secgm wells ota1`, `wells ota2`); CI runs it after the sign-off |
| `make wells-layout` | measures the TAIL diffusion inside each n-well of the drawn OTAs from the layers alone (`layout/wells.py`, KLayout) |
| `make bench-inc` | writes the OTA benches' bias and load parameters from design/dsm.tcl |
| `make layout` | draws the Magic layouts into build/mag/ |
| `make signoff` | draws the layouts and rebuilds the generated files, then runs the sign-off |
| `make faults` | runs the planted faults alone |
| `make gmid` | runs the design sweeps of OTA1 at every corner: gm/ID, VCMI, the DAC kick on the input well, noise folding and the output range |
| `make noise-extracted` | runs the noise-folding sweep on OTA1's extracted netlist at every corner |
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
| cells/sgm_ota1.spice, cells/sgm_ota2.spice | the integrators' bulk-driven OTAs, generated by `make size` |
| cells/sgm_vcmi.spice | the replica that makes the OTAs' input common mode VCMI from IBIAS, generated by `make size` |
| layout/ | Magic Tcl generators: lib.tcl (common-centroid bulk-driven pair, folded bulk-driven device, guard rings, MIM cap), ota.tcl (both OTAs, run by sgm_ota1.tcl and sgm_ota2.tcl), sgm_vcmi.tcl; plot.py (KLayout plot); wells.py (KLayout: a net's p+ diffusion inside each n-well) |
| benches/ | ngspice decks that signoff runs (ota1_ac, ota1_int, ota2_ac, ota2_int, vcmi), their bias and load parameters (written by `make bench-inc`), and bode.tcl (gain and phase measures). Every OTA bench takes VCMI from an sgm_vcmi instance |
| bin/secgm | the command line: `char`, `lookup`, `loop`, `sweep`, `sndr`, `analyse`, `check`, `size` (of ota1, ota2, and vcmi where it applies) and `wells` (of ota1 and ota2). Every option is checked before any work starts, and a refused input prints one line that names the option, file or line and the cause; "Characterisation tables" and "The ideal CIFF loop" list what each command refuses |
| secgm/check.tcl | the checks of numbers and counts that every option and input file goes through (plain decimals only, finite, inside their bounds, no repeats), and the comparison of predictions with measurements |
| secgm/eqn.tcl | the equation layer: kT/C, folded white and flicker noise, noise room, settling and the GBW it needs, integrator leak and the least DC gain, switch Ron, input junction current, offset and charge, peak forward bias |
| secgm/ota.tcl | the OTA analysis: reads the cell against the two-stage topology, solves each device's operating point from the tables, the small-signal model with the parasitics that ngspice's operating point gives and its crossings, the noise budget, and the analysis report (`bin/secgm analyse`) |
| secgm/measure.tcl | the ngspice measurement and DAC-kick decks made from the benches, their readers, and `signoff sim` runs of the benches |
| secgm/predict.tcl | the prediction check (`bin/secgm check`): the rows that hold the analysis against ngspice and the benches, the phase margins and extracted figures beside them, the report and its verdict |
| secgm/size.tcl | the OTA sizer (`bin/secgm size ota1`, `size ota2`): finger counts, the candidates and their constraints at every corner, and the sized cell it writes |
| secgm/wells.tcl | the input wells' check (`bin/secgm wells`): the TAIL diffusion of the devices on each input in an extracted netlist against the sized pair's |
| secgm/mismatch.tcl | the mismatch spread: reads signoff's values, gives the sample statistics and each figure's weakest corner, and reads and writes design/mismatch.csv, which the sizer's margins take their sigmas from |
| secgm/vcmi.tcl | the VCMI replica: reads sgm_vcmi against its topology, solves VCMI and the forward bias at every corner from the tables, and sizes it (`bin/secgm size vcmi`) |
| secgm/char.tcl | writes and runs the characterisation decks and writes the tables |
| secgm/lut.tcl | reads the tables, interpolates, and looks up by VGS or by gm/ID |
| secgm/loop.tcl | the behavioural CIFF loop on the phase table, its swings and the integrator gains they allow |
| secgm/spectrum.tcl | coherent tone choice, Hann window, FFT (tcllib math::fourier), SNDR and SNR, peak SNDR and dynamic range of a sweep, bitstream files |
| secgm/design.tcl | reads the design inputs |
| secgm/spice.tcl | writes and runs ngspice decks, and reads cell subcircuits, the specification's corners, printed figures and binary raw files |
| secgm/plots.tcl, secgm/char.gp, secgm/loop.gp | plot data from the tables, and the gnuplot scripts |
| .ci/ | run (CI), packages (the Debian packages with a test each) and need (installs those missing, for make and make test) |
| design/dsm.tcl | the design's inputs: loop coefficients, fs, OSR, full scale, output range, k1 and k2, the SNDR goal per corner, non-overlap, IBIAS, both OTAs' and the replica's sizing choices (the OTAs' margins as layout shares and mismatch sigmas), and both integrators' capacitors and loads |
| design/mismatch.csv | the OTAs' mismatch spread at each figure's weakest corner, generated by `make mismatch` from the drawn cells; the sizer reads it |
| design/ | design sweeps at every corner (gm/ID, VCMI, DAC-step forward bias, noise folding, output range), their runner corners.tcl (which also runs them on an extracted netlist), crossings.toml (the corner crossings, run outside CI), figures.tcl (a signoff run's figures as a table), loop_table.tcl (the ideal loop at -6 dBFS), bench_inc.tcl (the OTA benches' includes), mismatch.tcl (the mismatch spread's generator) and ota1_tradeoff.tcl (OTA1's noise against current, mirror length and full scale) |
| signoff/ | dsm.toml (cells, views, benches, faults), dsm.limits.toml (locked), pending (open items) |
| tests/ | tcltest files, among them make.test (make targets and the layout generator on bad inputs, in a copy of the tree), need.test (.ci/need with stand-in apt-get) and secgm.test (the command line's refusals); xcheck_fft.py (numpy SNDR); tests/cases (the project's own inputs, cut-down tables among them); tests/faults (planted bugs, the sign-off's and those the spectrum tests apply) |
| doc/ | design review table, characterisation tables and their plots, the ideal loop report, sgm_ota1's sizing, analysis and sign-off report with the first cut's history, sgm_ota2's and sgm_vcmi's report, layout notes and plot |

## Results

sgm_ota1's sizing, its constraints' margins, the prediction check, its extracted figures at
all five corners and 30 mismatch samples, its noise and the corner crossings are given in
"sgm_ota1: sizing, analysis and sign-off", each with the run that made it. The ideal
loop's SNDR at -6 dBFS, its sweep and its integrator swings are given in "The ideal CIFF
loop", with the runs that made them. sgm_ota2's and sgm_vcmi's sizing, their figures at
every corner and over mismatch, the prediction check of all three cells, the input wells'
forward bias and junction charge on a DAC step, and the corner crossings are given in
"sgm_ota2 and sgm_vcmi", with sgm_ota1's figures since it takes VCMI from the replica.
The rows of the modulator (sndr, idd, area) are not built yet, and stand in
`signoff/pending` with the other open items.
