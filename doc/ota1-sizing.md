# sgm_ota1: sizing, analysis and sign-off

sgm_ota1 is the first integrator's bulk-driven OTA. `bin/secgm size ota1` (`make size`)
sizes it from the characterisation tables for the design's SNDR goal and writes
cells/sgm_ota1.spice, which the layout generator draws ("sgm_ota1 layout"). This document
gives the design target, how the sizer works, the chosen point with each constraint's
binding corner and margin, the prediction check, the extracted cell's figures and noise,
and the corner crossings. The cut that came before the sizer is kept in "sgm_ota1: the
first cut". The committed cells are those of "The nulling resistor", near the end; the
sections before it give the runs of earlier cells, each naming its commit.

Since the commit that adds sgm_ota2 and sgm_vcmi, VCMI comes from the on-chip replica
sgm_vcmi, and the sizer no longer takes a forward bias per corner from the design: it
takes each corner's VCMI from the replica, which gives the pair 0.139 to 0.149 V. With
that bias `make size` resized sgm_ota1 (XMN3 8 fingers, XMP3 18, Cc 15.5 um; the pair,
tail and mirror are unchanged), and the per-corner VCMI table, design/ota1_vcmi.tcl and
benches/ota1_vcmi.inc, is gone. The cell's figures now are in "sgm_ota2 and sgm_vcmi".
The rest of this document describes the sizing as it was run on commit 921b87a, with
the table, and its figures are that commit's.

A later commit made the sizer's margins a layout share plus three mismatch sigmas and
resized both OTAs with a bias diode of 4 fingers (XMT 28, pair 56 a side, XMN3 6, XMP3 28,
Cc 16.35 um; the mirror is unchanged). "Margins under mismatch", near the end, gives that
sizing, the runs that measured each sigma, and the resized cell's figures.

The runs named below were made on commit 921b87a on 2026-12-23. The sign-off and
prediction figures come from its CI run: a clean clone, `env HOME= taskset -c 0,1 bash
.ci/run`, which took 213 s on 2 cores. The others were run in a checkout of the same
commit, with the commands given.

## Design target and full scale

design/dsm.tcl sets the goal per corner: SNDR 72 dB at -6 dBFS at tt and 70 dB at every
other corner (`sndr_goal`), which is the specification's stretch row with 2 dB more at tt.
The OTA may draw 8 uA (the project's row ota1_idd).

The full scale is 0.45 V, not the plan's 0.3 V. At 0.3 V the 72 dB goal leaves 24 uV of
noise room, and the trade-off table below shows no OTA within 8 uA near it. At 0.45 V the
room is 36.5 uV at tt and 47.7 uV at the 70 dB corners. What it asks of the rest:

- **References.** VREFP and VREFN are VCM +- FS, 1.05 and 0.15 V. VREFP still passes a
  pfet_01v8 switch with its gate at VSS (1.05 V of VSG) and VREFN an nfet_01v8_lvt with its
  gate at VDD (at least 0.99 V of VGS at 1.14 V).
- **Integrator gain.** k1 = Cs1/Cf1 = 0.5/1.1 = 0.4545 keeps x1's peak at -6 dBFS, 1.464
  full scales, at 0.3 V about VCM, the design's `out_range`. Cf1 is 1.1 pF.
- **OTA output range.** OUT swings 0.3 to 0.9 V. design/ota1_swing.sp holds OUT at 0.3,
  0.6 and 0.9 V and prints the DC gain. On the extracted cell
  (`tclsh design/corners.tcl -cell build/extracted/sgm_ota1.spice design/ota1_swing.sp`)
  the least is 62.03 dB, at 0.3 V at ss_hot, against 63.60 dB at VCM.
- **DAC kick.** The largest downward step is FS (1 + 10^(-6/20)) = 0.675 V, which kicks the
  input well harder (see "Input well forward bias").

## How the sizer works

`bin/secgm size ota1 [-lut build/lut] [-design design/dsm.tcl] [-out cells/sgm_ota1.spice]
[-vcmi cells/sgm_vcmi.spice] [-run build/size] [-corners ...]` sizes the two-stage Miller
OTA with the bulk-driven pfet_01v8 pair, gates at VSS, at every corner of the
specification. The design's `ota1` choices set what a designer sets: gate lengths (pair
1 um, current sources 2 um, mirror 4 um, second stage 0.58 um, the layout's floor), the
pair's current density (8 nA/um), gm/ID of the mirror (19) and second stage (22) at tt,
the forward bias per corner, and the margins. The order is the architecture's:

1. **Pair from noise and gmb.** The tail grows in steps of 4 fingers (design review R10).
   At each step the pair takes the tail current at its density, in a multiple of 4
   fingers (each of the layout's four common-centroid segments even, so both its end
   dummies sit on TAIL), and the mirror takes half the tail at its gm/ID.
2. **Forward bias per corner.** VCMI at each corner was the level that gave the pair its
   chosen forward bias, found from the tables (0.16 V at tt and cold, 0.12 V hot, R14).
   Now VCMI is what sgm_vcmi gives, solved from the tables.
3. **Parasitics.** One `.noise` and operating-point run per corner, with a first second
   stage, gives what the tables lack: the pair's bulk capacitance on INN (cbb, capbs and
   capbd, 0.49 to 0.52 pF), the drain capacitances on N0 and N1, and the feed-forward
   through the pair's drain junction.
4. **Second stage and Cc.** XMP3 grows by the bias diode's count. At each count Cc is the
   largest MIM that keeps the least UGF into 1 pF at the specification's 2 MHz times 1.1,
   and XMN3 takes XMP3's current at its gm/ID. The count stops where the lesser phase
   margin of both phases reaches 64 deg and the phi2 loop UGF settles the largest step
   with a margin of 1.3.
5. **Measured candidate.** The candidate's `.noise` gives S_w and flicker at each corner,
   and design/ota1_kick.sp gives the peak forward bias for the design's step in its
   100 ns DAC edge. Every constraint is then judged at every corner.

A candidate over 8 uA stops the search, and the sizer fails with the constraint that bound
the candidate before it. It writes the cell (at commit 921b87a also design/ota1_vcmi.tcl,
VCMI per corner) only when every constraint holds, through a temporary name. The pair carries as, ad, ps and pd from the layout's finger geometry (the drawn
strips counted: 0.6214 um2, 0.58 um2, 4.596 um, 4.29 um a finger for m = 56), so the
schematic benches see the junction current.
`make size` then writes the benches' includes.

The cell, the VCMI table and the includes are committed, and CI never rewrites them. CI
runs the same sizer and includes from its fresh tables into build/rebuilt/ (`make
rebuilt`), and the sign-off's rebuilt check fails unless each committed file equals its
rebuild byte for byte. The first line of the cell and of the VCMI table names the command
with only the options that shape them (`-lut`, `-design`, `-corners`), so a rebuild into
another folder writes the same text. You must therefore change the sizing through
design/dsm.tcl and `make size`, never by editing a generated file.

The constraints, with their limits:

| constraint | limit | from |
|---|---|---|
| tail VDS | at least 0.1 V | design (`headroom`) |
| pair VDS | at least 0.1 V | design (`pair_vds`) |
| UGF into 1 pF | at least 2.2 MHz (now 2.279 MHz) | specification's 2 MHz times `ugf_margin` 1.1; now the layout share over 1 less three mismatch sigmas ("Margins under mismatch") |
| DC gain | at least 40 dB | specification, and the loop's leak need (38.7 dB) |
| PM, lesser phase | at least 64 deg (now 63.7 deg) | design (`pm_goal`); the model reads 2.2 to 4.1 deg high; now 60 deg plus the layout share and three mismatch sigmas |
| phi2 loop UGF for settling | at least 0.980 MHz | the step's settling in T/2 less the non-overlap, times `settle_margin` 1.3 |
| peak forward bias | at most 0.3 V | design review R3, simulated on the kick deck |
| current | at most 8 uA (now 7.68 uA) | the project's row ota1_idd; now over 1 plus three mismatch sigmas |
| SNDR allowed by noise | the corner's goal | design (`sndr_goal`) |
| junction offset | at most 10 mV | design (`offset_budget`), I/(fs Cs1) |

Tests in tests/size.test: the density lookup and finger count on a cut-down table give a
hand-sized pair (32 fingers for 2 uA at 16.19 nA/um, read off the table's row by hand); a
95 dB goal within 2.5 uA fails and names the noise at tt; a tail headroom of 0.9 V fails
and names the tail VDS; a forward bias outside 0.1 to 0.3 V is refused before any run; the
junction geometry and the kick deck's step against hand figures, and a missing or garbled
kick figure fails.

## Benches

- **ota1_ac.** Open loop into 1 pF, with OUT held at VCM 0.6 V by a bench servo into INN.
  The servo's low-pass corner is 1.6e-10 Hz, so the AC sweep sees the open loop, and it is
  clamped to +-0.2 V about VCMI, because without the clamp the extracted netlist's operating
  point at ss_cold lands with INN tens of volts below ground. It prints dc_gain_db,
  ugf_mhz, pm_ol_deg and crossings (through benches/bode.tcl), vbs_fwd_v and vbs_fwd_min_v
  (the greater and lesser forward bias of the two inputs), iin_na, idd_ua and vout_v.
- **ota1_int.** The OTA in first-integrator feedback, its loop broken at OUT by a Tian
  probe, in both phases (design review R2). In phi1 OUT carries 0.35 pF (Cs2 0.25 pF, plus
  the adder's Ca1 0.154 pF in series with about 0.2 pF) and INN carries Cf1 and 0.05 pF of
  switch and wire parasitic; in phi2 INN carries Cs1 and Cf1 and OUT 0.05 pF. The pair's
  own capacitance on INN (about 0.5 pF) adds to both. It prints pm_deg (the lesser of the
  two phases), pm_phi1_deg, pm_phi2_deg, the loop UGFs and the crossings.
- **Measures (R9).** benches/bode.tcl unwraps the phase, takes the last 0 dB crossing for
  ugf and the least margin over all crossings for pm, and prints ugf 0 and pm -180 for a
  curve that never crosses; a bench whose servo cannot hold OUT writes a .fail marker,
  which gives the same failing figures. tests/bode.test and tests/benches.test run these
  measures on stable, unstable, dead and disconnected stand-ins.
- VCMI per corner came from design/ota1_vcmi.tcl, which the sizer wrote, through
  benches/ota1_vcmi.inc (`make bench-inc`). Now every bench takes it from an sgm_vcmi
  instance.

## The chosen point

`make size` on commit 921b87a took 83 s. It tried three tails:

- 4 fingers (1 uA): SNDR allowed by noise 67.78 dB at tt against 72;
- 8 fingers (2 uA): 70.54 dB at tt;
- 12 fingers (3 uA): every constraint met.

A 16-finger tail with the same second stage would draw 0.5 + 4 + 4 = 8.5 uA. The cell:

| device | role | fingers | W/L (um) |
|---|---|---|---|
| XMB | bias diode | 2 | 4/2 |
| XMT | tail, 3 uA | 12 | 4/2 |
| XMP1, XMP2 | input pair, wells INN and INP, gates at VSS | 48 each | 4/1 |
| XMN1, XMN2 | mirror | 6 each | 2/4 |
| XMN3 | second stage | 7 | 2/0.58 |
| XMP3 | second-stage load, 4 uA | 16 | 4/2 |
| XCC | Miller capacitor, cap_mim_m3_1 | 1 | 15.3 x 15.3 |

Each constraint's binding corner and margin:

| constraint | binding corner | value | margin |
|---|---|---|---|
| tail VDS | ss_cold | 0.229 V | +0.129 V |
| pair VDS | ss_hot | 0.232 V | +0.132 V |
| UGF into 1 pF | ss_hot | 2.207 MHz | +0.007 MHz |
| DC gain | ss_hot | 63.26 dB | +23.3 dB |
| PM, lesser phase | ff_hot | 65.69 deg | +1.69 deg |
| phi2 loop UGF for settling | ss_hot | 1.145 MHz | +0.165 MHz |
| peak forward bias | tt | 0.289 V | +0.011 V |
| current | ff_hot | 7.455 uA | +0.545 uA |
| SNDR allowed by noise | tt | 72.05 dB | +0.05 dB |
| junction offset | ss_hot | 4.02 mV | +5.98 mV |

The least margin relative to its limit is the noise at tt: the 72 dB goal at tt binds the
current. Per corner, from the same run:

| corner | VCMI (V) | forward bias (V) | cin (fF) | UGF 1 pF (MHz) | DC gain (dB) | PM phi1 (deg) | PM phi2 (deg) | loop UGF phi2 (MHz) | S_w (nV/rtHz) | flicker (uV) | white folded (uV) | kT/C (uV) | total (uV) | SNDR allowed (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.636 | 0.160 | 514.6 | 2.636 | 64.90 | 68.9 | 74.9 | 1.379 | 167.0 | 26.7 | 21.7 | 11.4 | 36.3 | 72.05 |
| ss_cold | 0.751 | 0.160 | 510.7 | 2.498 | 65.08 | 71.3 | 76.5 | 1.298 | 145.9 | 26.5 | 18.4 | 10.5 | 33.9 | 72.53 |
| ss_hot | 0.585 | 0.120 | 524.3 | 2.207 | 63.26 | 69.5 | 75.3 | 1.145 | 191.2 | 27.0 | 22.7 | 12.4 | 37.4 | 71.83 |
| ff_cold | 0.725 | 0.160 | 492.4 | 3.177 | 65.21 | 67.8 | 74.0 | 1.692 | 145.4 | 26.1 | 21.0 | 10.5 | 35.1 | 72.29 |
| ff_hot | 0.558 | 0.120 | 504.6 | 2.805 | 63.77 | 65.7 | 72.5 | 1.497 | 190.0 | 26.4 | 25.8 | 12.4 | 38.9 | 71.54 |

By the equation layer, the resized OTA1 allows 72.05 dB at tt and 71.54 dB at ff_hot, the
worst corner. The mirror carries 72 % of the band's noise power at tt and 73 % at ff_hot,
and the pair the rest (`make analyse` on commit 921b87a). The first cut allowed 62.1 dB at tt at 0.3 V of
full scale.

Two variants were tried in the same session and failed: a mirror of L 6 um (the mirror's
pole takes the phase margin to 60.7 deg at ff_hot with a 1 uA tail, and a 2 uA tail needs
8.45 uA), and a mirror gm/ID of 16, where the kick deck did not converge at ss_hot at a
tail of 20 fingers and the sizer stopped with ngspice's error. With a pm_goal of 68 deg
no second stage within 8 uA met the margin.

## The analysis

`bin/secgm analyse ota1` (`make analyse`) reads cells/sgm_ota1.spice and the design
inputs, and at every corner:

1. checks the cell against the two-stage topology: every device on its nodes, with w, l
   and m only (the pair may also carry as, ad, ps and pd);
2. solves each device's operating point from the tables alone: the bias diode's VSG from
   IBIAS, XMP3's current from it, V(N1) from XMN3 with OUT at VCM, and V(TAIL) where XMP2,
   gate at VSS and well at VCMI, carries what the mirror takes;
3. looks each device up for gm, gmb, gds and cgg, and builds a two-node small-signal model
   with the Miller capacitor from the kit's MIM model at the corner's capacitor corner,
   the mirror's pole-zero pair, and the parasitics that ngspice's operating point gives
   (the pair's bulk capacitance on INN, the drain capacitances, the feed-forward through
   the pair's drain junction). From it come the GBW, the DC gain, the UGF and margin into
   1 pF, and the loop UGF and margin in both integrator phases;
4. runs `.noise` on the whole OTA in the ota1_ac configuration. The white floor S_w is the
   least input-referred density from 10 kHz to 1 MHz, and flicker is the 1 Hz to 1 kHz
   integral less the white floor's part. Each device's share is printed;
5. applies the equation layer: kT/C at the corner's temperature, S_w folded over pi/2
   times the predicted phi2 loop UGF and divided by OSR, the room, the GBW that settling
   needs, the least DC gain from the integrator leak, and the peak forward bias.

The white band ends at 1 MHz, under the phi2 loop UGF at every corner. It ended at 10 MHz
before the resizing; with the large pair, the input-referred density falls above the
open-loop UGF (125.8 nV/rtHz at 10 MHz against 164.4 at 1 MHz at tt, on the cell with
0.18 V of forward bias), because the pair's drain junction feeds INP forward to N1 and the
referred gain falls slower than the output noise. A band to 10 MHz took that fall as the
floor and read the white noise 2.4 dB low.

The room is the signal power at -6 dBFS less the corner's goal, less the ideal loop's
79.7 dB of quantization and distortion. The least DC gain comes from the linear model:
a first integrator that leaks as an OTA of 38.7 dB costs 0.5 dB of in-band quantization
noise (test `ntf-against-loop` holds the model against the loop where the leak costs much
more than the loop's scatter).

## The prediction check

`make check-prediction` (`bin/secgm check ota1`) holds the analysis against ngspice at
every corner, on the schematic: each transistor's gm and gmb against ngspice's operating
point; the UGF into 1 pF and the DC gain against ota1_ac and the loop UGF of each phase
against ota1_int (`signoff sim ... --schematic`); and the in-band noise against the same
`.noise` folded over the ota1_int bench's phi2 loop UGF. Both sides of the noise row share
S_w and flicker from `.noise` of the whole OTA, so the row checks the folding and the noise
bandwidth. Every row must lie within 20 %.

In the CI run of commit 921b87a it passed with 105 rows, a median absolute error of
0.13 % and a worst of -3.86 % (DC gain at ss_hot):

| figure | rows | median abs error | worst abs error | worst at |
|---|---|---|---|---|
| gm | 40 | 0.12 % | 0.38 % | XMT at ss_cold |
| gmb | 40 | 0.12 % | 0.37 % | XMT at ss_cold |
| UGF into 1 pF | 5 | 2.08 % | 2.36 % | ff_cold |
| loop UGF, phi1 | 5 | 2.45 % | 3.33 % | ff_hot |
| loop UGF, phi2 | 5 | 1.88 % | 2.51 % | ff_hot |
| DC gain | 5 | 0.27 % | 3.86 % | ss_hot |
| in-band noise | 5 | 0.34 % | 0.54 % | ff_hot |

| corner | noise predicted (uV) | noise, ngspice (uV) | error |
|---|---|---|---|
| tt | 36.26 | 36.14 | +0.33 % |
| ss_cold | 33.92 | 33.86 | +0.20 % |
| ss_hot | 37.39 | 37.27 | +0.34 % |
| ff_cold | 35.06 | 34.94 | +0.35 % |
| ff_hot | 38.89 | 38.68 | +0.54 % |

The margins are printed beside the benches and not judged. With the parasitics in the
model, the loop UGF errors fell from 10 to 14.5 % (first cut) to 3.3 % or less, and the
margins read 2.8 to 4.1 deg high in phi1 and 2.2 to 3.3 deg high in phi2:

| corner | PM phi1 predicted (deg) | ota1_int phi1 (deg) | PM phi2 predicted (deg) | ota1_int phi2 (deg) |
|---|---|---|---|---|
| tt | 69.0 | 65.63 | 74.9 | 72.14 |
| ss_cold | 71.3 | 68.00 | 76.5 | 73.90 |
| ss_hot | 69.6 | 66.85 | 75.3 | 73.07 |
| ff_cold | 67.8 | 63.68 | 74.0 | 70.73 |
| ff_hot | 65.7 | 62.23 | 72.5 | 69.65 |

The rest is the bulk-driven pair's excess phase, which the model leaves out
(`secgm:ota-model`); the sizer's 64 deg goal counts it. The same report puts the extracted
netlist's figures at tt beside the schematic's:

| figure | predicted | schematic | extracted |
|---|---|---|---|
| UGF into 1 pF (MHz) | 2.636 | 2.692 | 2.528 |
| DC gain (dB) | 64.9 | 64.89 | 64.89 |
| loop UGF phi2 (MHz) | 1.379 | 1.353 | 1.131 |
| PM, lesser phase (deg) | 68.95 | 65.63 | 66.87 |
| in-band noise (uV) | 36.26 | 36.14 | 35.07 |

Layout costs the UGF 6 % and the phi2 loop UGF 16 %, as in the first cut.

signoff's fault gm_gmb_swapped plants a swap of gm/ID and gmb/ID in secgm/lut.tcl's
lookup; in the same CI run the faults check caught it (`check-prediction: FAIL`).

## Sign-off on the extracted cell

In the CI run of commit 921b87a, DRC, LVS and extraction passed, and every row of
sgm_ota1 was met on Magic's extracted netlist at every corner and mismatch sample
(30 samples at tt):

| row | limit | worst | where |
|---|---|---|---|
| ota1_gain | at least 40 dB | 63.60 dB | ss_hot |
| ota1_ugf | at least 2 MHz | 2.116 MHz | ss_hot |
| ota1_pm | at least 60 deg | 63.59 deg | ff_hot |
| ota1_gain_mc | at least 40 dB | 64.79 dB | tt sample 8 |
| ota1_ugf_mc | at least 2 MHz | 2.400 MHz | tt sample 8 |
| ota1_pm_mc | at least 60 deg | 66.14 deg | tt sample 18 |
| ota1_vbs_fwd_max | at most 0.3 V | 0.160 V | ss_cold |
| ota1_vbs_fwd_min | at least 0.1 V | 0.119 V | ss_hot |
| ota1_idd | at most 8 uA | 7.455 uA | ff_hot |

Per corner (`tclsh design/figures.tcl build/signoff/dsm ota1_ac ota1_int` in that clone):

| ota1_ac | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vbs_fwd_v | 0.1598 | 0.1604 | 0.1197 | 0.1599 | 0.1201 |
| vbs_fwd_min_v | 0.1595 | 0.1597 | 0.1194 | 0.1596 | 0.1201 |
| iin_na | 0.03363 | 0.007821 | 2.546 | 0.006404 | 2.597 |
| idd_ua | 7.416 | 7.368 | 7.427 | 7.406 | 7.455 |
| dc_gain_db | 64.89 | 65.1 | 63.6 | 65.18 | 64.1 |
| ugf_mhz | 2.528 | 2.421 | 2.116 | 3.041 | 2.652 |
| pm_ol_deg | 45.2 | 49.49 | 47.27 | 42 | 39.63 |

| ota1_int | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pm_phi1_deg | 66.87 | 69.31 | 68.1 | 65.15 | 63.59 |
| pm_phi2_deg | 72.51 | 74.35 | 73.5 | 71.19 | 70.06 |
| loop_ugf_phi1_mhz | 1.397 | 1.326 | 1.171 | 1.693 | 1.495 |
| loop_ugf_phi2_mhz | 1.131 | 1.07 | 0.9469 | 1.372 | 1.216 |

Each curve crossed 0 dB once. The margin into 1 pF open loop (pm_ol_deg, 39.6 to 49.5 deg)
is not a row: the OTA never works into 1 pF without feedback.

The faults tail_quarter (tail cut from 12 fingers to 3 in the schematic, which the layout
follows) and bulks_to_nwell_rail_gbw (input wells tied to VDD in the layout) were both
caught by spec:ota1_ugf, and metal_spacing by drc, in the same run.

The input current at the hot corners, 2.5 to 2.6 nA, is five times the schematic's
0.51 nA, about 20 mV of input offset by I/(fs Cs1). Magic gives the TAIL net's diffusion
107.9 um2 on INN's devices and 31.3 um2 on INP's, against 41.8 um2 each in the schematic,
so the split between the two inputs is not the real one. The sizer's junction offset
(4 mV) reads the schematic's junctions. This stays open in `secgm:ota1-input-current`.
The cause was found later (design review R31, doc/sgm_ota1_layout.md, "The input wells'
diffusion"): the pair's end dummies had drain and source on TAIL (they are poly now), and
Magic's ext2spice gave one of them the whole TAIL node's diffusion a second time. With poly
dummies the extracted cell of 3945b74 drew 0.31 nA at ss_hot, and its junction charge
spanned 0.585 fC there, against 2.27 fC for the sized netlist's old as and ps and 9.69 fC
for the extraction with the dummies; the mend came with a nulling resistor, because the
true input capacitance left the extracted phase margin at ff_hot under 60 deg ("The
nulling resistor").

## Noise of the extracted cell

design/ota1_noise.sp runs `.noise` on the OTA open loop for S(f) and the integrator in phi2
for the transfer H(f) from the input noise to OUT. It folds the 1 MHz density over the
noise bandwidth, the integral of |H|^2 over its in-band value, divided by OSR. It prints
the bandwidth to 10 MHz and to 1 GHz. `make noise-extracted` runs it on the extracted
netlist (`signoff extract`) at every corner; on commit 921b87a:

| corner | S at 1 MHz (nV/rtHz) | flicker (uV) | NBW to 10 MHz (MHz) | white folded (uV) | kT/C (uV) | total (uV) | SNDR allowed (dB) | prediction (uV, dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 166.6 | 26.7 | 2.36 | 22.6 | 11.4 | 36.8 | 71.94 | 36.3, 72.05 |
| ss_hot | 190.7 | 27.0 | 2.25 | 25.3 | 12.4 | 39.0 | 71.51 | 37.4, 71.83 |
| ff_hot | 189.7 | 26.4 | 2.27 | 25.3 | 12.4 | 38.6 | 71.59 | 38.9, 71.54 |

Flicker is the deck's 1 Hz to 1 kHz integral less S(1 MHz) x 1 kHz; kT/C is the equation
layer's; the SNDR takes the same room and quantization share as the sizer. Measured so,
the extracted cell allows 71.94 dB at tt, 0.06 dB under the design's 72 dB goal, and
71.51 dB at its worst corner, ss_hot; every corner holds the 70 dB stretch row.

Integrated to 1 GHz, the same deck's noise bandwidth is 5.4 to 5.8 MHz, and the SNDR
allowed falls to 70.37 dB at tt and 69.61 dB at ss_hot. From 100 MHz to 1 GHz |H|^2 stays
at 0.28 to 0.31 % of its in-band value (read off the schematic run at tt with 0.18 V of
forward bias): a capacitive path from INP through the pair's junction and Cc to OUT. There
the 1 MHz density no longer stands for the OTA's noise. Which of the two
the sampled loop sees is for the ota_noise bench's sampled transient (`secgm:ota1-noise`,
`secgm:bench:ota_noise`).

The review of the equation layer proposed a noise gain of (1 + Cp/Cs1) at INN, with Cp
the pair's bulk capacitance; with the resized pair's 0.52 pF that would be +6 dB. A charge
balance at INN says otherwise for the band. Let v(k) be the OTA's input noise at the end
of phi2 in cycle k, which INN follows. Cs1's top plate sits at VCMI in phi1 and at
VCMI + v(k) in phi2, so Cs1 moves Cs1 v(k) into Cf1 each cycle, while Cp and Cf1, always
on INN, move (Cp + Cf1)(v(k) - v(k-1)). The first term is the noise referred to the input
at a gain of 1; the second is a first difference, shaped by |1 - z^-1|^2, about
(2 pi f/fs)^2, at most 6.0e-4 in the band. The equation layer follows this and adds no noise
gain; the ota_noise bench must settle it.

## Input well forward bias

The forward bias is 0.16 V at tt and the cold corners and 0.12 V at the hot ones. A
0.675 V DAC step kicks the well through Cs1. design/ota1_kick.sp simulates the kick; the
sizer runs it with the design's 100 ns DAC edge and takes its peak (0.289 V at tt, 0.288 V
at ss_cold, 0.255 V at ss_hot, `make size`). With the deck's own 2 ns edge
(`tclsh design/corners.tcl design/ota1_kick.sp`) the schematic peaks at 0.370 V at tt,
0.372 V at ss_cold and 0.378 V at ff_cold, over the 0.3 V rule, and the extracted cell,
with its well and wiring capacitance on INN, at 0.307, 0.306 and 0.311 V. The DAC switches
(plan step 4) must therefore not make the edge faster than 100 ns, and the sgm_vcmi and
mod benches must bound the peak. The deck does not converge on the extracted cell at
ss_hot (timestep too small about 20 ps into the run), which stands in `secgm:eqn-peak-bias`.

The equation layer's peak reads low against the simulation (`secgm:eqn-peak-bias`), which
is why the sizer takes the simulated one.

## Corner crossings

design/crossings.toml adds five corners to signoff/dsm.toml: ss at 1.26 V (-20 and 85 C),
ff at 1.14 V and 85 C, and ss at 1.14 V with the resistor and capacitor corners low (-20
and 85 C). It was run once, outside CI, on the extracted cell of commit 921b87a:
`signoff sim design/crossings.toml ota1_ac --corner NAME --samples 0`, and the same for
ota1_int.

| crossing | dc_gain_db | ugf_mhz | pm_deg | vbs_fwd_v, vbs_fwd_min_v | idd_ua | rows |
|---|---|---|---|---|---|---|
| ss_1v26_cold | 65.32 | 2.477 | 69.08 | 0.1804, 0.1798 | 7.403 | all met |
| ss_1v26_hot | 63.71 | 2.154 | 68.04 | 0.1405, 0.1401 | 7.452 | all met |
| ff_1v14_hot | 63.94 | 2.607 | 63.77 | 0.0993, 0.0993 | 7.430 | ota1_vbs_fwd_min missed (0.0993 V against at least 0.1 V) |
| ss_rc_low_cold | 65.10 | 3.037 | 64.76 | 0.1604, 0.1597 | 7.368 | all met |
| ss_rc_low_hot | 63.60 | 2.636 | 63.29 | 0.1197, 0.1194 | 7.427 | all met |

The input current at ss with 1.26 V and 85 C is 4.28 nA (iin_na), at 0.14 V of forward
bias.

The benches' VCMI table is keyed by supply and temperature, so each crossing takes the
VCMI of the specification's corner at its supply and temperature. At ff with 1.14 V and
85 C that is ss_hot's 0.585 V, where ff needs 0.558 V, and the least forward bias falls
under 0.1 V. The cell is not at fault; sgm_vcmi, which tracks the process, must hold the
window there, and the case stays open in `secgm:ota1-crossing-ff-1v14`.

## Noise against current, mirror length and full scale

This table chose the full scale and the mirror length before the sizer existed.
design/ota1_tradeoff.tcl analyses scaled copies of the first cut: every transistor's
finger count and the Miller capacitor's area grow with the current, so each device keeps
its current density and gm/ID. Three rows give the mirror a longer gate at the same
fingers. A 0.45 V full scale needs k1 = 0.3 V / (1.464 x 0.45 V) = 0.455. The table was
made by `tclsh design/ota1_tradeoff.tcl` on commit 9770cc0, 2026-12-23, with the white
floor then sought up to 10 MHz and the room of the 60 dB row with its 6 dB margin:

| OTA1 current (uA) | mirror L (um) | full scale (V) | corner | k1 | flicker (uV) | white folded (uV) | kT/C (uV) | total (uV) | room (uV) | SNDR allowed (dB) | largest term |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 0.3 | tt | 0.500 | 123.2 | 54.5 | 11.4 | 135.2 | 52.1 | 57.9 | flicker |
| 2 | 1 | 0.45 | tt | 0.455 | 123.2 | 55.3 | 11.4 | 135.5 | 78.2 | 61.3 | flicker |
| 5.5 (first cut) | 1 | 0.3 | tt | 0.500 | 74.3 | 33.9 | 11.4 | 82.5 | 52.1 | 62.1 | flicker |
| 5.5 (first cut) | 1 | 0.3 | ff_hot | 0.500 | 75.5 | 39.6 | 12.4 | 86.2 | 52.1 | 61.8 | flicker |
| 5.5 | 1 | 0.45 | tt | 0.455 | 74.3 | 34.4 | 11.4 | 82.7 | 78.2 | 65.5 | flicker |
| 8 | 1 | 0.3 | tt | 0.500 | 61.6 | 28.2 | 11.4 | 68.7 | 52.1 | 63.7 | flicker |
| 8 | 1 | 0.45 | tt | 0.455 | 61.6 | 28.7 | 11.4 | 68.9 | 78.2 | 67.0 | flicker |
| 5.5 | 4 | 0.3 | tt | 0.500 | 47.8 | 33.3 | 11.4 | 59.4 | 52.1 | 64.9 | flicker |
| 5.5 | 4 | 0.45 | tt | 0.455 | 47.8 | 33.9 | 11.4 | 59.7 | 78.2 | 68.2 | flicker |
| 8 | 4 | 0.3 | tt | 0.500 | 39.6 | 27.8 | 11.4 | 49.7 | 52.1 | 66.4 | flicker |
| 8 | 4 | 0.45 | tt | 0.455 | 39.6 | 28.2 | 11.4 | 50.0 | 78.2 | 69.6 | flicker |
| 8 | 4 | 0.45 | ff_hot | 0.455 | 39.6 | 33.3 | 12.4 | 53.2 | 78.2 | 69.1 | flicker |

(A selection of the table's 32 rows. The script scales cells/sgm_ota1.spice with the
design's VCMI and goals, so run today it scales the resized cell and gives other figures.)
Flicker binds in every row, and the first cut's mirror carried 87 % of the band's power.
A mirror of L 4 um is the cheapest lever, and 0.45 V of full scale adds 3.5 dB of room.
Scaling the first cut could not reach 72 dB within 8 uA; the sizer reached it by a larger
pair at a lower current density (8 nA/um, 48 fingers a side) and a mirror at gm/ID 19.

## Margins under mismatch

The specification's mismatch rows sample 30 fixed seeds at tt only, and OTA1's current had
no mismatch row. Runs with other seeds found OTA1's current over its 8 uA budget in some
samples and its least UGF at ss_hot near 2 MHz, so the sizer's margins now carry mismatch
at the corner where each figure is weakest, and both OTAs were resized with them. The
cells, shares and sign-off figures of this section are those of commits e12d1db and
efb5bc6; both OTAs were sized again since, with the wells' mend and a nulling resistor
("The nulling resistor"), whose sign-off figures replace them.

### What the margins are

The UGF into 1 pF, the integrator's lesser phase margin and the current each keep a layout
share plus `sigmas` (3) mismatch sigmas (`secgm::size::limits`):

| figure | limit in the sizer | layout share (design/dsm.tcl) |
|---|---|---|
| UGF into 1 pF | 2 MHz x `ugf_layout` / (1 - 3 sigma/nominal) | OTA1 1.07, OTA2 1.08 (1.08 and 1.07 before the nulling resistor): predicted over extracted UGF at ss_hot, rounded up to the hundredth |
| PM, lesser phase | 60 deg + `pm_layout` + 3 sigma | OTA1 7.0 deg, OTA2 7.5 deg (2.5 and 1.5 deg before the nulling resistor and the wells' mend, "The nulling resistor"): the greatest gap of prediction over extraction at any corner, rounded up to the half degree |
| current | budget / (1 + 3 sigma/nominal) | none: the extracted cells draw what the tables predict, within 0.1 % |

UGF and current sigmas scale with the figure, so a prediction at its limit keeps, less the
layout share, three of its own sigmas to the specification's limit. Each sigma comes from
design/mismatch.csv, which `make mismatch` (design/mismatch.tcl) writes: signoff sim runs
the four OTA benches on the drawn cells at every corner, takes the corner where each
figure is weakest (least UGF and phase margin, greatest current), runs 30 samples there
with signoff's fixed seeds, and keeps each figure's nominal, mean, sigma (n - 1), least and
greatest. The UGF is weakest at ss_hot and the phase margin and the current at ff_hot, for
both OTAs. The sizer reads the file through `-mismatch` (checked for its columns, cells,
figures, corners, 30 samples and bounds), and its report gives, for each of the three
figures, the sigma's corner, the limit, the prediction there less the layout share, and
the margin in sigmas, then the current at its worst corner with its spread. The current's
row ota1_idd_mc and ota2_idd_mc in signoff/dsm.toml judge every one of the specification's
30 samples against the budget.

### The cells before

`tclsh design/mismatch.tcl -out build/try25/gen.csv -j 2` on the cells of commit 396fa6e
(2026-12-24, 18 min on 2 cores), and `signoff sim signoff/dsm.toml ota1_ac --corner tt`
with the new row:

| cell, figure | corner | nominal | sigma | least or greatest of 30 | margin |
|---|---|---|---|---|---|
| sgm_ota1 UGF | ss_hot | 2.089 MHz | 0.0436 MHz (2.09 %) | 2.017 MHz | 2.05 sigmas |
| sgm_ota1 PM | ff_hot | 65.65 deg | 0.324 deg | 64.55 deg | 17.4 sigmas |
| sgm_ota1 current | ff_hot | 7.953 uA | 0.152 uA (1.91 %) | 8.281 uA | 0.31 sigmas |
| sgm_ota1 current | tt | 7.911 uA | 0.174 uA | 8.286 uA, 9 of 30 over 8 uA | ota1_idd_mc missed |
| sgm_ota2 UGF | ss_hot | 2.101 MHz | 0.0538 MHz (2.56 %) | 1.982 MHz | 1.87 sigmas |
| sgm_ota2 PM | ff_hot | 65.96 deg | 0.429 deg | 65.10 deg | 13.9 sigmas |
| sgm_ota2 current | ff_hot | 3.482 uA | 0.070 uA (2.01 %) | 3.659 uA | 7.4 sigmas |

OTA1's UGF at ss_hot kept 2.05 sigmas, not three, so OTA1 was resized; OTA2's least UGF
sample at ss_hot is under 2 MHz. The bias diode XMB (2 fingers of 4/2) sets the tail and
XMP3 by ratio, so its mismatch moves both, and with them the current and the pair's gm and
so the UGF. It carried most of both spreads.

### Attempts

Each is a `bin/secgm size` run in build/try25 on 2026-12-24, with the margins' form above
but the first layout shares (ugf_layout 1.06 for both; pm_layout 4 or 3 deg for OTA1 and
1.5 deg for OTA2) and the sigmas of the cells before:

1. Bias diode of 2 fingers, pm_layout 4 deg: OTA1 failed. At a 3 uA tail the higher UGF
   target leaves 71.97 dB of SNDR allowed by noise at tt against 72, and a 4 uA tail gives
   11.06 mV of junction offset at ss_hot against 10 and more current than the 7.57 uA that
   the current's margin allows. OTA2 failed too: its phase margin needed XMP3 10 fingers,
   3.98 uA against 3.77.
2. Bias diode of 4 fingers, tail steps of 1 uA: OTA2 met every row with pm_layout 1.5 deg.
   OTA1 read 71.97 dB at 3 uA (71.99 dB with the sigmas scaled by 1/sqrt(2), as a bias
   diode twice as large should give) and 11.07 mV at 4 uA. A mirror of L 5 um instead took
   the phase margin to 58.5 deg at ff_hot at 3 uA.
3. Bias diode of 4 fingers, tail steps of 0.5 uA, the scaled sigmas and pm_layout 3 deg:
   OTA1 met every row at a 3.5 uA tail, with Cc 16.65 um.

The third candidate was drawn and measured with `make mismatch`. Its extracted UGF at
ss_hot read 7.3 % under the prediction for OTA1 and 6.7 % for OTA2, more than the 6 % that
ugf_layout 1.06 assumed, and its phase margin's greatest gaps were 2.37 and 1.36 deg, which
give the layout shares above. Sized with its sigmas and those shares, OTA1 kept its
devices with Cc 16.35 um, and OTA2 came out with Cc 8.25 um. That pair was measured too:
the shares held (7.35 % and 6.8 %; gaps up to 2.49 and 1.31 deg). Sized with its sigmas,
OTA1 came out the same and OTA2's Cc moved to 8.3 um; that cell was measured again (the
committed design/mismatch.csv, commit e12d1db) and sized again with no change, so the
committed sigmas are the committed cells'.

### The resized cells

| device | sgm_ota1 | sgm_ota2 |
|---|---|---|
| XMB, bias diode 4/2 | 4 | 4 |
| XMT, tail 4/2 | 28 (3.5 uA) | 8 (1 uA) |
| XMP1, XMP2, pair 4/1 | 56 each | 16 each |
| XMN1, XMN2, mirror 2/4 | 6 each | 2 each |
| XMN3, second stage 2/0.58 | 6 | 4 |
| XMP3, second-stage load 4/2 | 28 (3.5 uA) | 16 (2 uA) |
| XCC, cap_mim_m3_1 | 16.35 x 16.35 um | 8.3 x 8.3 um |

`make size` on commit e12d1db took 266 s (OTA1 212 s: seven tails, 0.5 to 3.5 uA). Its
report, with the committed sigmas:

| cell, figure | sigma's corner | limit | predicted there | less the layout share | margin |
|---|---|---|---|---|---|
| sgm_ota1 UGF | ss_hot | 2.279 MHz | 2.294 MHz | 2.124 MHz | 3.35 sigmas |
| sgm_ota1 PM | ff_hot | 63.70 deg | 63.87 deg | 61.37 deg | 3.43 sigmas |
| sgm_ota1 current | ff_hot | 7.678 uA | 7.460 uA | 7.460 uA | 5.18 sigmas |
| sgm_ota2 UGF | ss_hot | 2.278 MHz | 2.282 MHz | 2.133 MHz | 3.09 sigmas |
| sgm_ota2 PM | ff_hot | 62.76 deg | 65.42 deg | 63.92 deg | 9.34 sigmas |
| sgm_ota2 current | ff_hot | 3.816 uA | 3.484 uA | 3.484 uA | 9.24 sigmas |

OTA1's current at ff_hot is 7.46 uA with a sigma of 0.104 uA, so 7.77 uA at three sigmas
against 8. Its noise allows 72.28 dB at tt, and its junction offset is 9.68 mV at ss_hot,
0.32 mV inside the 10 mV budget.

Measured on the drawn cells (design/mismatch.csv, `make mismatch` on commit e12d1db):

| cell, figure | corner | nominal | sigma | least or greatest of 30 | margin |
|---|---|---|---|---|---|
| sgm_ota1 UGF | ss_hot | 2.137 MHz | 0.0373 MHz (1.74 %) | 2.050 MHz | 3.68 sigmas |
| sgm_ota1 PM | ff_hot | 62.50 deg | 0.400 deg | 61.62 deg | 6.25 sigmas |
| sgm_ota1 current | ff_hot | 7.460 uA | 0.104 uA (1.40 %) | 7.640 uA | 5.18 sigmas |
| sgm_ota2 UGF | ss_hot | 2.137 MHz | 0.0431 MHz (2.02 %) | 2.075 MHz | 3.18 sigmas |
| sgm_ota2 PM | ff_hot | 64.67 deg | 0.420 deg | 63.47 deg | 11.1 sigmas |
| sgm_ota2 current | ff_hot | 3.484 uA | 0.056 uA (1.60 %) | 3.603 uA | 9.24 sigmas |

The bias diode of 4 fingers took the current's sigma from 1.91 to 1.40 % and the UGF's
from 2.09 to 1.74 % in OTA1, close to the 1/sqrt(2) that its area predicts. OTA1's phase
margin at ff_hot is 3.1 deg lower than before (62.50 against 65.65 deg), because the
second stage now draws 3.5 uA, not 4.5, beside a larger pair; it keeps 6.25 sigmas. At ff_cold the prediction reads 2.49 deg over the extracted phase
margin, 0.01 deg inside OTA1's pm_layout of 2.5; ff_cold does not bind (64.41 deg).

### Sign-off of the resized cells

In the CI run of a clean clone of commit efb5bc6 (`env HOME= taskset -c 0,1 bash .ci/run`,
1521 s on 2 cores, 2026-12-24), `signoff run signoff/dsm.toml` met every row of sgm_ota1,
sgm_ota2 and sgm_vcmi but vcmi_settle; rebuilt, lock, DRC, LVS and PEX passed for the three
cells, and the five faults were caught. `make check-prediction` in the same run held
sgm_ota1 within 4.41 % and sgm_ota2 within 5.63 % (the phi1 loop UGF at ff_hot). On the
extracted cells:

| corner | ota1 ugf (MHz) | ota1 pm (deg) | ota1 DC gain (dB) | ota1 idd (uA) | ota2 ugf (MHz) | ota2 pm (deg) | ota2 idd (uA) |
|---|---|---|---|---|---|---|---|
| tt | 2.465 | 66.07 | 65.04 | 7.414 | 2.484 | 68.31 | 3.466 |
| ss_cold | 2.370 | 68.58 | 65.25 | 7.358 | 2.423 | 70.99 | 3.446 |
| ss_hot | 2.137 | 67.18 | 63.70 | 7.430 | 2.137 | 69.37 | 3.472 |
| ff_cold | 2.940 | 64.41 | 65.32 | 7.399 | 2.964 | 66.81 | 3.462 |
| ff_hot | 2.640 | 62.50 | 64.27 | 7.460 | 2.590 | 64.67 | 3.484 |

Over the specification's 30 samples at tt, sgm_ota1's UGF is 2.350 to 2.544 MHz, its
phase margin 65.29 to 66.64 deg and its current 7.146 to 7.619 uA (ota1_idd_mc; 9 of the
30 were over 8 uA before); sgm_ota2's UGF is 2.400 to 2.627 MHz, its phase margin 67.27 to
68.73 deg and its current 3.365 to 3.603 uA. sgm_ota1 is 3742 um2 (3270 before) and
sgm_ota2 1808 um2 (1527). The larger pair takes more junction current when hot: 6.26 nA
into an input at ss_hot on the extracted cell, against 5.05 nA before
(`secgm:ota1-input-current`), and the junction charge per cycle grows with it
(`secgm:junction-charge`).

The extracted cell's noise (`make noise-extracted` on commit e12d1db, as in "Noise of the
extracted cell"): folded over the noise bandwidth to 10 MHz it allows 72.37 dB at tt and
72.16 dB at ss_hot, its worst corner; integrated to 1 GHz, 71.05 dB at tt and 70.51 dB at
ss_hot (`secgm:ota1-noise`).

## The nulling resistor

Design review R31 found the extracted input wells carrying far more junction area than the
sized netlist (doc/sgm_ota1_layout.md, "The input wells' diffusion"). Mended, the wells
hold their fingers' own diffusion, and the sizer's junction geometry counts the drawn
strips (as 0.6214 um2 and ps 4.596 um a finger for m = 56, where it took 0.87 and 6.435).
The double-counted area had been junction capacitance on INN, which lowered the loop's
feedback factor and propped up the phase margin: without it the extracted cells of
3945b74 gave 59.24 deg (OTA1) and 59.67 deg (OTA2) at ff_hot, and no resize of the
two-stage topology within 8 uA met noise, phase margin and the current's three sigmas.

Both OTAs now carry a nulling resistor XRZ, a res_xhigh_po_0p35 between N1 and the Miller
capacitor's top plate NZ (`nulling_l` in design/dsm.tcl: l 5.16 um for OTA1, 10.16 um for
OTA2, the model's length, the drawn body plus 0.16 um). In the model, Cc becomes
s Cc / (1 + s Cc Rz) between N1 and OUT; Rz is measured at each corner by ngspice on a copy
of the resistor with 1 mV across it in the sizer's operating-point run, at the corner's
temperature and resistor model. tests/ota.test holds the model against the hand case of a
right half-plane zero at 2 MHz (1.15 MHz and 60.0 deg; with Rz = 1/gm2, 1.000 MHz and 90
deg). An nfet_01v8_lvt in triode in its place turns off at ss_cold (the runs are in
doc/sgm_ota1_layout.md).

The layout shares were measured again on the mended, resized cells (the prediction of
`make size` against `signoff run` on the tree of commit 2d1cbc2, 2026-12-24), so that
`ugf_layout` and `pm_layout` are 1.07 and 7.0 deg for OTA1 and 1.08 and 7.5 deg for OTA2
(2.5 deg and 1.5 deg before, when the extraction's extra capacitance hid part of the
model's excess):

| corner | OTA1 PM predicted | extracted | gap | OTA2 PM predicted | extracted | gap |
|---|---|---|---|---|---|---|
| tt | 75.8 | 69.79 | 6.01 | 77.2 | 70.85 | 6.35 |
| ss_cold | 81.4 | 75.37 | 6.03 | 81.5 | 75.28 | 6.22 |
| ss_hot | 76.7 | 71.31 | 5.39 | 78.3 | 72.48 | 5.82 |
| ff_cold | 73.6 | 66.78 | 6.82 | 75.2 | 67.88 | 7.32 |
| ff_hot | 68.8 | 62.69 | 6.11 | 71.8 | 64.91 | 6.89 |

The UGF into 1 pF at ss_hot is predicted 2.261 MHz (OTA1) and 2.326 MHz (OTA2) against
2.123 and 2.154 MHz extracted, ratios 1.065 and 1.080. The gaps grew with the resistor
(about 3.3 deg of model and 1.1 to 1.7 deg of layout before it): the model leaves out the
pair's excess phase and the resistor's own capacitance (`secgm:ota-model`).

The sigmas (design/mismatch.csv, `make mismatch`) were measured on the resized cells:
OTA1's rows on the committed sgm_ota1 (Cc 16.4 um), OTA2's on an sgm_ota2 with Cc 8.35 um
where the committed one has 8.3 um. At the sizer's 0.05 um step OTA2 alternates: its
sigmas measured on Cc 8.3 um (UGF 2.02 %) size Cc 8.35 um, and those measured on 8.35 um
(2.10 %) size 8.3 um. The committed pair is the second, whose larger UGF sigma takes the
smaller Cc, which also meets the limit of the first (the phase margin, predicted 71.76 deg
at ff_hot, has 2.35 deg over its limit of 69.41).

The resized cells (`make size`, commit 2d1cbc2):

| device | sgm_ota1 | sgm_ota2 |
|---|---|---|
| XMB, bias diode | 4 | 4 |
| XMT, tail | 28 (3.5 uA) | 8 (1.0 uA) |
| XMP1, XMP2, pair | 56 a side | 16 a side |
| XMN1, XMN2, mirror | 6 | 2 |
| XMN3, second stage | 4 (6 before) | 4 |
| XMP3, second-stage load | 20 (28 before, 2.5 uA) | 16 |
| XRZ, nulling resistor | l 5.16 um | l 10.16 um |
| XCC, Miller MIM | 16.4 x 16.4 um | 8.3 x 8.3 um |

OTA1's second stage takes 1 uA less, 6.46 uA in all at ff_hot against 7.46 uA before.
Its least margin in the sizer is now the peak forward bias on the DAC kick, 0.2994 V at
ff_hot against 0.3 V, where the smaller second stage lets OUT move more during the edge;
the tail of 24 fingers missed it (0.3052 V) and the noise (71.94 dB at tt).

### Sign-off with the nulling resistor

`signoff run signoff/dsm.toml` on the tree of commit 2d1cbc2 (2026-12-24, with `make
rebuilt` and `make check-prediction` before it) met every row of sgm_ota1, sgm_ota2 and
sgm_vcmi but vcmi_settle; rebuilt, lock, DRC, LVS and PEX passed for the three cells, the
five faults were caught, and `make check-wells` passed on both OTAs. `make
check-prediction` held sgm_ota1 within 4.13 % and sgm_ota2 within 5.48 % (the phi1 loop
UGF at ff_hot). On the extracted cells:

| corner | ota1 ugf (MHz) | ota1 pm (deg) | ota1 DC gain (dB) | ota1 idd (uA) | ota1 iin (nA) | ota2 ugf (MHz) | ota2 pm (deg) | ota2 idd (uA) | ota2 iin (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.432 | 69.79 | 65.05 | 6.423 | 0.00094 | 2.476 | 70.85 | 3.466 | 0.000035 |
| ss_cold | 2.404 | 75.37 | 65.27 | 6.371 | 0.0059 | 2.432 | 75.28 | 3.446 | 0.0018 |
| ss_hot | 2.123 | 71.31 | 63.64 | 6.439 | 0.307 | 2.154 | 72.48 | 3.472 | 0.197 |
| ff_cold | 2.872 | 66.78 | 65.34 | 6.408 | 0.0069 | 2.920 | 67.88 | 3.462 | 0.0021 |
| ff_hot | 2.545 | 62.69 | 64.25 | 6.464 | 0.300 | 2.572 | 64.91 | 3.484 | 0.194 |

Over the specification's 30 samples at tt, sgm_ota1's UGF is 2.339 to 2.507 MHz, its phase
margin 68.88 to 70.30 deg and its current 6.226 to 6.625 uA; sgm_ota2's UGF is 2.352 to
2.582 MHz, its phase margin 70.02 to 72.13 deg and its current 3.375 to 3.553 uA.
sgm_ota1 is 87.45 x 47.68 um, 4170 um2 (3742 before: the resistor takes a row of its own),
and sgm_ota2 35.85 x 54.89 um, 1968 um2 (1808), with 690 fF and 305 fF of wiring.

The input current at the hot corners is now 0.31 nA into OTA1's input (6.26 nA before,
of which most was the extraction's double count), 2.4 mV of input offset by I/(fs Cs1);
the junction deck gives 302.8 pA extracted against 302.6 pA on the schematic at ss_hot,
and a signal-dependent span of 0.767 fC extracted, 0.875 fC on the schematic
(`secgm:ota1-input-current`, `secgm:junction-charge`).

The extracted cell's noise (design/ota1_noise.sp on the extracted sgm_ota1 of this
change through `tclsh design/corners.tcl -cell`, 2026-12-24, the SNDR with the sizer's
room and quantization share): folded over the noise bandwidth to 10 MHz (1.93 to 2.05 MHz)
it allows 72.37 dB at tt and 72.15 dB at ss_hot, its worst corner; integrated to 1 GHz
the noise bandwidth is now 2.47 to 2.71 MHz (5.4 to 5.8 MHz before) and it allows 72.05 dB
at tt and 71.79 dB at ss_hot. The resistor took away most of the capacitive path from INP
to OUT that kept |H|^2 flat above 100 MHz, so the two foldings now differ by 0.3 to 0.4 dB
(`secgm:ota1-noise`).

## Limits

- The topology is fixed: a two-stage Miller OTA with a bulk-driven pfet_01v8 pair, an
  nfet mirror and a res_xhigh_po_0p35 nulling resistor in series with Cc (a cell without
  it is still read, with NZ joined to N1), devices named as in cells/sgm_ota1.spice. The
  resistor's length is a design choice; the sizer models it, it does not size it.
- Fingers are the tables' widths (pfet_01v8 4 um, nfet_01v8_lvt 2 um), so the resized
  cell has 180 transistor fingers (145 in the cell of commit 921b87a). Wider fingers in
  the models' 7 um bin need tables at that width (`secgm:ota-sizing`, R16).
- The model leaves out the pair's excess phase (`secgm:ota-model`).
- The sizer's noise and junction figures are the schematic's; the extracted cell's
  input current agrees with them since the wells' mend (design review R31).
- A ngspice failure in the sizer's runs stops it with ngspice's message; the kick deck
  failed so once, in the variant with a mirror gm/ID of 16.
