# sgm_ota2 and sgm_vcmi

sgm_ota2 is the second integrator's bulk-driven OTA, and sgm_vcmi is the replica that
makes the input common mode VCMI of both OTAs on chip from IBIAS. Both are sized by secgm
from the characterisation tables (`make size`), drawn by the layout generators (`make
layout`) and signed off with sgm_ota1. This document gives the design of each cell, the
corner that binds each of the sizer's constraints, the figures at every corner, the
prediction check, the forward bias of the input wells on a DAC step with the junction
charge it moves, and the corner crossings.

Every figure below comes from commit b976634 (2026-12-24). The sizing tables come from
`make rebuilt` and the sign-off figures from `signoff run signoff/dsm.toml`, both in the
CI run of a clean clone of that commit (`env HOME= taskset -c 0,1 bash .ci/run`). The
prediction check (`make check-prediction`), the design sweeps (`make gmid`) and the
corner crossings (`signoff sim design/crossings.toml BENCH --corner NAME --samples 0`)
were run in a checkout of the same commit.

Since commit e12d1db both OTAs are sized with margins of a layout share plus three
mismatch sigmas, and both were resized with a bias diode of 4 fingers: sgm_ota2 now has
XMT 8, XMP3 16 and Cc 8.3 um (the same currents, 1 and 2 uA), and sgm_ota1 a 3.5 uA tail.
The OTA figures below are those of commit b976634; the sgm_ota1 document ("Margins under
mismatch") gives the resized cells, their sizing and their figures. sgm_vcmi is unchanged.
Since commit 2d1cbc2 both OTAs carry a nulling resistor in series with Cc (sgm_ota2's of
l 10.16 um) and the input pair's poly dummies; sgm_ota1's document ("The nulling
resistor") gives their sizing and figures.

## sgm_vcmi

### Circuit

| port | what |
|---|---|
| VCMI | the OTAs' input common mode, for their INP pins and the sampling plates |
| IBIAS | the reference current, 0.5 uA pulled out of the pin. In every cell this pin is the gate and drain of the pfet_01v8 bias diode XMB, one VSG below VDD, so at ss_cold the sink has little room above VSS: pull it with a wide nfet_01v8 mirror in weak inversion (16 fingers of 4/4 um a side, or wider). A single 4/4 um nfet_01v8 finger fails there and leaves sgm_ota1 under its 2 MHz UGF at ss_cold. |
| VDD, VSS | supply |

| device | fingers, W/L (um) | role |
|---|---|---|
| XMB | 5 x 4/2 | bias diode on IBIAS |
| XMT | 2 x 4/2 | replica tail, 0.2 uA into SR |
| XMR | 6 x 4/1 | copy of the input device: source SR, gate and drain VSS, well VCMI |
| XMS | 1 x 4/2 | level source, 0.1 uA into VCMI |
| XMF | 464 x 4/1 | level device: source VCMI, gate and drain VSS, well SR |
| XCD | MIM 30 x 30 | decoupling on VCMI, top plate VCMI |

The input pairs have their gates at VSS, so their source sits one VSG above ground at the
pair's current density, and that VSG moves by about 0.2 V over the corners (design
review R3). XMF is the same device with its gate at VSS, so its source tracks the pairs'
source over process, supply and temperature. It runs at 0.054 nA/um against the pairs'
8 nA/um, so its source, VCMI, sits below theirs. That difference is the pairs' forward
bias. XMF's well sits on SR, the source of XMR, a copy of the input device at the pairs'
density with its well at VCMI, so XMF's well is held the forward bias above its source.
The cell draws 0.8 uA, the 0.5 uA of its bias diode included, inside the plan's budget of
1 uA.

### Sizing

`bin/secgm size vcmi` solves VCMI and SR at every corner from the tables: at a trial VCMI,
SR is where XMR carries the tail's current with its well at VCMI, and VCMI is where XMF,
with its well on SR, carries XMS's current. XMF's finger count is bisected in steps of 16
for the fewest fingers whose forward bias reaches `fwd_min` at every corner, and the bias
must stay under `fwd_max` (design/dsm.tcl, `vcmi`).

`fwd_min` is 0.14 V. The OTAs' input offsets move INN by up to 37 mV across 30 mismatch
samples, so a replica centred at 0.12 V left INN's well at 0.083 V in one sample, under
the window's 0.1 V (a trial at 192 fingers, before the commit). At 0.14 V the least
sample is 0.128 V. The plan took a lower bias when hot (about 0.1 V, design review R14).
This replica's bias is nearly flat instead, from 0.140 V at ff_cold to 0.151 V at
ss_hot, so the hot junction current is about twice what 0.12 V would draw (the model's junction
emission coefficient is 1.36, so its current grows e-fold every 42 mV at 85 C).

| corner | VCMI (V) | V(SR) (V) | forward bias (V) | replica current (nA) | level current (nA) | output resistance (kOhm) |
|---|---|---|---|---|---|---|
| tt | 0.6600 | 0.8032 | 0.1432 | 196.9 | 98.9 | 286 |
| ss_cold | 0.7779 | 0.9191 | 0.1412 | 194.4 | 98.0 | 273 |
| ss_hot | 0.5468 | 0.6973 | 0.1505 | 197.7 | 99.3 | 319 |
| ff_cold | 0.7529 | 0.8931 | 0.1402 | 196.1 | 98.6 | 269 |
| ff_hot | 0.5215 | 0.6713 | 0.1498 | 198.7 | 99.7 | 318 |

### Benches

benches/vcmi.sp feeds sgm_ota1 and sgm_ota2 from sgm_vcmi, each OTA with its INP on VCMI
and its output held at VCM by the servo of the open-loop bench, referred to a buffered
copy of VCMI so that INN's well does not load it. It prints VCMI, the replica's own
forward bias, the greatest and least forward bias over the four input wells, and the
cell's current. The project's rows vcmi_fwd_min and vcmi_fwd_max hold the wells inside
0.1 to 0.3 V at every corner's temperature at both 1.14 and 1.26 V, and their _mc rows
over 30 mismatch samples at both supplies. vcmi_idd holds the cell's current to 1 uA.

benches/vcmi_load.sp adds the phi1 loads of VCMI: Cs1 (0.5 pF) and Cs2 (0.25 pF) with their
far plates stepping by -0.675 V and -0.3 V, as the DAC level and x1 move to the new sample.
It prints the output impedance at 1 kHz and 256 kHz, VCMI's in-band noise at the
integrator input, the dip, its residue at the end of phi1 (1.85 us after the step) and
the peak forward bias of the wells during the step. Because the plates and INP are one
node, VCMI's flicker noise enters only as a difference of two samples half a cycle apart,
so only the white noise counts: sigma_w from 10 kHz to 10 GHz, folded as 2 sigma_w^2 / OSR.
The output impedance at 1 kHz is 1/(gm + (1 - a) gmb) of XMF, where a = gmb/(gm + gmb) of
XMR is the share of a change of VCMI that SR, and so XMF's well, follows. With ngspice's
operating point at tt (XMF gm 2.776 uS and gmb 0.726 uS, XMR gm 3.493 uS and gmb 1.096 uS,
so a = 0.239) that is 300.4 kOhm by hand, against the bench's 299.6 kOhm on the schematic
at tt (`signoff sim signoff/dsm.toml vcmi_load --corner tt --schematic --samples 0`).

### Open: the dip

VCMI dips by 72 to 80 mV on the charge step and is still 43 to 47 mV off at the end of
phi1, against the row vcmi_settle's 69 uV (2^-(bits+1) of the full scale for the 72 dB
goal). Only XMS's 0.1 uA pulls VCMI back up. A larger XCD lowers the dip but not the
residue enough (the residue tends to Q/C, about 4 nF for 0.1 mV), and more XMS current
breaks the 1 uA budget or the forward-bias window. The row stands in signoff/pending
(dsm:spec:vcmi_settle) until the modulator netlist chooses the plates' driver: a separate
plate output with both outputs' in-band noise counted (architecture, section 2, levels),
or a class-AB output.

## sgm_ota2

### Circuit

sgm_ota2 has sgm_ota1's topology, device names and nets: the bulk-driven pfet_01v8 pair
(gates at VSS, wells INN and INP), an nfet_01v8_lvt mirror, an nfet_01v8_lvt second stage
with a pfet_01v8 current-source load, and a Miller MIM. The same layout generator draws
both ("sgm_ota1 layout").

| device | fingers, W/L (um) | role |
|---|---|---|
| XMB | 2 x 4/2 | bias diode |
| XMT | 4 x 4/2 | tail, 1 uA |
| XMP1, XMP2 | 16 x 4/1 each | input pair, 0.5 uA a side |
| XMN1, XMN2 | 2 x 2/4 each | mirror |
| XMN3 | 4 x 2/0.58 | second stage |
| XMP3 | 8 x 4/2 | second-stage load, 2 uA |
| XCC | MIM 8.45 x 8.45 | Miller capacitor |

### Why two stages

A single stage is allowed where its output range holds x2. Its output would be the pair's
drain, whose ceiling is V(TAIL) less the pair's least VDS. x2 peaks at 0.240 V about VCM
in the ideal loop at -6 dBFS, and at 0.246 V with OTA1's junction offset budget (10 mV) at
the input, the static part of the junction charge of design review R14. The loop's linear
model also asks 36.8 dB of DC gain from the second integrator for at most 0.5 dB of
in-band quantization noise, more than a bulk-driven single stage gives.

| corner | x2 peak, high (V) | single stage ceiling (V) | single stage holds x2 | two-stage XMP3 VDS at the peak (V) | two-stage XMN3 VDS at the trough (V) |
|---|---|---|---|---|---|
| tt | 0.8456 | 0.7015 | no | 0.3544 | 0.3544 |
| ss_cold | 0.8456 | 0.8176 | no | 0.2944 | 0.3544 |
| ss_hot | 0.8456 | 0.5957 | no | 0.2944 | 0.3544 |
| ff_cold | 0.8456 | 0.7915 | no | 0.4144 | 0.3544 |
| ff_hot | 0.8456 | 0.5695 | no | 0.4144 | 0.3544 |

### Loads

In phi1, Cs2 samples x1 while OTA2 holds x2 for the adder: INN sees Cf2 (0.5 pF) and its
parasitic, and OUT carries Ca2 (0.088 pF) in series with the rest of node s, 0.066 pF in
all. In phi2, Cs2 (0.25 pF) dumps into Cf2, so INN sees both, and OUT only its parasitic.
benches/ota2_int.sp breaks the loop at OUT with a Tian probe in both configurations and
prints the lesser phase margin as pm_deg.

### Sizing

`bin/secgm size ota2` runs the sizer of sgm_ota1 with the second integrator's loads, its
largest settling step (k2 times x1's peak, 0.150 V), the specification's ota2 rows and
the project's 4 uA budget (ota2_idd). VCMI at each corner comes from sgm_vcmi. Noise of the
second integrator adds to x1, so the first integrator shapes it by |1 - z^-1| / k1 before
it reaches the input, 0.0312 in rms over a white band. The sizer holds that share under
20 % of the noise room (`noise_share`). The first candidate that meets every constraint
has a tail of 4 fingers and draws 3.47 uA.

| constraint | binding corner | margin |
|---|---|---|
| UGF into 1 pF (2.2 MHz, the specification's 2 MHz times 1.1) | ss_hot | +0.018 MHz |
| PM, lesser phase (64 deg) | ff_hot | +2.2 deg |
| phi2 loop UGF for settling | ss_hot | +0.276 MHz |
| DC gain (36.8 dB from the loop) | ss_hot | +26.5 dB |
| static forward bias, least (0.1 V) | ff_cold | +0.039 V |
| peak forward bias on the Cs2 step (0.3 V) | ss_hot | +0.120 V |
| noise at the modulator's input | tt | +5.3 uV |
| junction offset (10 mV) | ss_hot | +4.5 mV |
| current (4 uA) | ff_hot | +0.52 uA |
| tail VDS, pair VDS, output range | ss_cold, ss_hot, ss_cold | +0.12 V, +0.13 V, +0.19 V |

| corner | OTA2 in-band noise (uV) | at the input (uV) | share of the room (%) |
|---|---|---|---|
| tt | 63.4 | 1.98 | 5.4 |
| ss_cold | 59.2 | 1.85 | 3.9 |
| ss_hot | 63.5 | 1.98 | 4.1 |
| ff_cold | 61.6 | 1.92 | 4.0 |
| ff_hot | 66.6 | 2.08 | 4.4 |

## sgm_ota1 with the replica

With VCMI from sgm_vcmi the pair's forward bias is 0.139 to 0.149 V, against 0.16 V at tt
and cold and 0.12 V hot before. `make size` resized sgm_ota1: the pair, tail and mirror
stay (tail 12 fingers, 3 uA), XMP3 grows from 16 to 18 fingers, XMN3 from 7 to 8, and Cc
from 15.3 to 15.5 um. The noise at tt binds: 72.01 dB allowed against the 72 dB goal. The
current is 7.95 uA at ff_hot against 8 uA, and the junction offset 8.3 mV at ss_hot on the
schematic against 10 mV.

On the extracted cell, `make noise-extracted` (run on commit a53f36e, whose cells are those
of b976634) folds the 1 MHz density over the integrator's noise bandwidth to 10 MHz. With
the sizer's room and quantization share it allows 72.09 dB at tt and 71.87 dB at ss_hot,
its worst corner. Integrated to 1 GHz it allows 70.68 dB at tt and 70.09 dB at ss_hot.
Which of the two the sampled loop sees is the ota_noise bench's question
(signoff/pending, secgm:ota1-noise).

## Figures at every corner

`signoff run signoff/dsm.toml` judges every row on the extracted netlists at the five
corners of the specification, and the _mc rows over 30 mismatch samples at tt. In the CI
run of commit b976634 every row of sgm_ota1, sgm_ota2 and sgm_vcmi is met but
vcmi_settle, and the verdict is SIGNOFF OPEN (the modulator's rows and vcmi_settle stand in
signoff/pending).

| corner | ota2 ugf (MHz) | ota2 pm (deg) | ota2 DC gain (dB) | ota2 idd (uA) | ota2 wells (V) | ota1 ugf (MHz) | ota1 pm (deg) | ota1 idd (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.444 | 69.44 | 64.79 | 3.466 | 0.1415 to 0.1416 | 2.414 | 68.88 | 7.911 |
| ss_cold | 2.378 | 71.99 | 64.97 | 3.447 | 0.1393 to 0.1398 | 2.305 | 71.13 | 7.860 |
| ss_hot | 2.101 | 70.41 | 63.63 | 3.470 | 0.1477 to 0.1478 | 2.089 | 69.89 | 7.923 |
| ff_cold | 2.925 | 68.03 | 65.03 | 3.462 | 0.1386 to 0.1387 | 2.894 | 67.32 | 7.900 |
| ff_hot | 2.560 | 65.96 | 64.13 | 3.482 | 0.1469 to 0.1473 | 2.615 | 65.65 | 7.953 |

The specification asks at least 2 MHz and 60 deg of each OTA. The project's rows hold the
wells between 0.1 and 0.3 V and the currents under 8 and 4 uA.

| corner | VCMI (V) | replica's bias (V) | wells at 1.14 V (V) | wells at 1.26 V (V) | idd (uA) | zout 1 kHz (kOhm) | zout 256 kHz (kOhm) | noise in band (uV) | dip (mV) | residue (uV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6599 | 0.1432 | 0.1412 to 0.1416 | 0.1413 to 0.1417 | 0.796 | 299.5 | 103.5 | 3.52 | 76.5 | 45021 |
| ss_cold | 0.7778 | 0.1412 | 0.1392 to 0.1398 | 0.1393 to 0.1400 | 0.792 | 285.6 | 99.2 | 3.16 | 73.5 | 42884 |
| ss_hot | 0.5473 | 0.1497 | 0.1481 to 0.1484 | 0.1481 to 0.1485 | 0.797 | 329.2 | 99.3 | 3.75 | 72.0 | 43124 |
| ff_cold | 0.7528 | 0.1402 | 0.1383 to 0.1386 | 0.1384 to 0.1387 | 0.795 | 281.8 | 107.7 | 3.32 | 81.3 | 46597 |
| ff_hot | 0.5220 | 0.1490 | 0.1474 to 0.1477 | 0.1475 to 0.1478 | 0.798 | 327.9 | 108.1 | 3.94 | 79.4 | 46570 |

The wells' forward bias moves by at most 0.2 mV between the two supplies. Over the 30
mismatch samples at tt, at both supplies, the least well is at 0.1278 V (sample 12, 1.14
V) and the greatest at 0.1533 V (sample 5, 1.26 V); the replica itself spreads by a few
millivolts, and the rest is the OTAs' input offsets, which the servo puts on INN. Over the
same samples sgm_ota2's least UGF is 2.282 MHz and least phase margin 68.7 deg, and
sgm_ota1's 2.317 MHz and 68.0 deg. VCMI's in-band noise at the integrator input is 3.2 to
3.9 uV, against a noise room of 36.5 uV at tt.

## Prediction check

`make check-prediction` holds the analysis against ngspice at every corner within 20 %.

| cell | rows | worst |
|---|---|---|
| sgm_vcmi: gm and gmb of every device, VCMI and forward bias | 60 | 0.37 % (gmb of XMR at ff_cold) |
| sgm_ota1: gm and gmb of every device, UGF, loop UGF in both phases, DC gain, in-band noise | 105 | 4.48 % (phi1 loop UGF at ff_hot) |
| sgm_ota2: the same rows | 105 | 5.30 % (phi1 loop UGF at ff_hot) |

The OTAs' analysis solves each pair with its well at the replica's VCMI from the tables,
and the benches take VCMI from the replica's netlist, so the check covers the replica's
level in the OTAs too.

## Input wells on a DAC step

design/ota1_kick.sp holds sgm_ota1 in its phi2 integrator with VCMI from sgm_vcmi and the
design's capacitors, and steps Cs1's bottom plate from VIN at -6 dBFS (0.826 V) to VREFN
(0.15 V) in the 2 ns edge of an ideal switch. bin/secgm size ota1 runs the same deck
with the design's 100 ns DAC edge for each measured candidate.

| corner | static forward bias (V) | peak, 100 ns edge (V) | peak, 2 ns edge (V) |
|---|---|---|---|
| tt | 0.141 | 0.267 | 0.351 |
| ss_cold | 0.139 | 0.264 | 0.352 |
| ss_hot | 0.148 | 0.278 | 0.350 |
| ff_cold | 0.138 | 0.258 | 0.357 |
| ff_hot | 0.147 | 0.273 | 0.355 |

The peak stays under 0.3 V only with the 100 ns edge, so the DAC switches must keep their
edge that slow (signoff/pending, secgm:eqn-peak-bias).

design/ota1_junction.sp takes the same integrator through one clock period after a step
with the 100 ns edge, for VIN at VCM - 0.225, VCM and VCM + 0.225 V and for both DAC
levels, and integrates the current of XMP1's well junctions (BSIM4's ibs + ibd, which
match the servo's current at the operating point to 0.02 %). The static charge per cycle
is I_j times the period; the signal-dependent part is each case's charge less it. Design
review R14 bounds the span of the signal-dependent part over the six cases at
2^-(bits+1) of Cs1 FS, 0.0346 fC for the 72 dB goal.

| corner | static forward bias (V) | I_j (pA) | static charge per cycle (fC) | signal-dependent span (fC) | span / bound |
|---|---|---|---|---|---|
| tt | 0.1413 | 3.52 | 0.0137 | 0.0085 | 0.25 |
| ss_cold | 0.1392 | 0.0069 | 0.000027 | 0.000025 | 0.0007 |
| ss_hot | 0.1480 | 1036 | 4.05 | 1.76 | 51 |
| ff_cold | 0.1384 | 0.0067 | 0.000026 | 0.000024 | 0.0007 |
| ff_hot | 0.1475 | 1024 | 4.00 | 1.71 | 49 |

By hand at ss_hot, 1035.6 pA times 3.906 us is 4.045 fC, as the deck prints, and the
static current as an input offset is 1.036 nA / (256 kHz x 0.5 pF) = 8.1 mV, close to the
sizer's 8.3 mV. Almost all of the signal-dependent charge comes from the forward-bias bump
during a step down (up to 0.275 V at VIN's crest), so the span follows the static current,
which is about 300 times larger at 85 C than at tt. The bound is missed about 50 times at
both hot corners. Meeting it would need about 0.16 V less forward bias when hot, which the
mismatch window above does not leave. The bound is a settling-style rule, so the mod bench
at ss_hot and ff_hot will judge the SNDR it costs (signoff/pending, secgm:junction-charge).

## Corner crossings

design/crossings.toml crosses the specification's corners: ss at 1.26 V (-20 and 85 C), ff
at 1.14 V and 85 C, and ss with the resistor and capacitor corners low (-20 and 85 C).
Each new cell's benches, and sgm_ota1's, ran once on the extracted netlists at each
crossing (`signoff sim design/crossings.toml BENCH --corner NAME --samples 0`). Every row
of both OTAs and of sgm_vcmi is met at every crossing but vcmi_settle, which misses as at
the specification's corners.

| crossing | ota2 ugf (MHz) | ota2 pm (deg) | ota2 idd (uA) | ota1 ugf (MHz) | ota1 pm (deg) | ota1 idd (uA) | VCMI (V) | wells' forward bias (V) | vcmi settle (uV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v26_cold | 2.395 | 71.96 | 3.461 | 2.323 | 71.09 | 7.897 | 0.7780 | 0.1393 to 0.1400 | 42793 |
| ss_1v26_hot | 2.109 | 70.41 | 3.480 | 2.097 | 69.88 | 7.949 | 0.5475 | 0.1481 to 0.1485 | 43061 |
| ff_1v14_hot | 2.550 | 65.96 | 3.471 | 2.605 | 65.65 | 7.927 | 0.5218 | 0.1474 to 0.1477 | 46642 |
| ss_rc_low_cold | 2.916 | 67.76 | 3.447 | 2.884 | 66.97 | 7.860 | 0.7778 | 0.1392 to 0.1398 | 45707 |
| ss_rc_low_hot | 2.541 | 65.67 | 3.470 | 2.596 | 65.38 | 7.923 | 0.5473 | 0.1481 to 0.1484 | 45740 |

At ff with 1.14 V and 85 C, sgm_ota1's least forward bias is now 0.146 V. With the
per-corner VCMI table of the earlier commit it was 0.0993 V there, because the table was
keyed by supply and temperature and gave ss_hot's level. The replica tracks the process, so
that crossing no longer misses the window.
