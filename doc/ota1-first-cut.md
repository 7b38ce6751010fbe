# sgm_ota1: the first cut

sgm_ota1 is the first integrator's bulk-driven OTA. This cut was sized before the secgm
sizer existed, from a short gm/ID sweep and the closed-form estimates below, to carry the
cell through layout and sign-off. secgm will resize it (pending row `secgm:ota-sizing`).
You find the schematic in cells/sgm_ota1.spice, the layout generator in
layout/sgm_ota1.tcl (described in "sgm_ota1 layout"), and the benches in
benches/ota1_ac.sp and benches/ota1_int.sp.

The cell must give a DC gain of at least 40 dB, a UGF of at least 2 MHz into 1 pF and a
phase margin of at least 60 deg in first-integrator feedback, at every corner and
mismatch sample. The project's own rows add a supply current of at most 8 uA and a static
forward bias of 0.1 to 0.3 V on the input pair.

## Circuit

The cell is a two-stage Miller OTA. It was chosen over partial positive feedback because
two plain stages meet the gain row with room, and no positive-feedback ratio has to hold
over corners and mismatch.

Each device is written with `w` as one finger's width and `m` as the finger count, so the
finger width stays fixed per device type (pfet_01v8 4 um, nfet_01v8_lvt 2 um). The layout
generator reads these sizes from the schematic. The nets TAIL (pair source), N0 (mirror
gate) and N1 (first-stage output) are labelled in the layout's top cell, so the benches
can probe them.

| device | model | finger w / L (um) | fingers | role |
|---|---|---|---|---|
| XMB | pfet_01v8 | 4 / 2 | 2 | bias diode; IBIAS draws 0.5 uA out of it |
| XMT | pfet_01v8 | 4 / 2 | 8 | tail, 2 uA (a multiple of 4 fingers: design review R10) |
| XMP1, XMP2 | pfet_01v8 | 4 / 1 | 12 each | input pair, driven on the bulks: XMP1's well is INN, XMP2's INP; gates at VSS |
| XMN1, XMN2 | nfet_01v8_lvt | 2 / 1 | 2 each | mirror load |
| XMN3 | nfet_01v8_lvt | 2 / 1 | 6 | second stage, 3 uA |
| XMP3 | pfet_01v8 | 4 / 2 | 12 | second-stage load, 3 uA |
| XCC | cap_mim_m3_1 | 11 x 11 | 1 | Miller capacitor, top plate on N1 |

Current from VDD: 0.5 + 2 + 3 = 5.5 uA (idd_ua below, 5.40 to 5.47 uA).

## The sweep and the reasoning

`make gmid` runs design/ota1_gmid.sp at every corner of the specification
(design/corners.tcl puts the model library, temperature and vdd in front). Its pair rows
force 1 uA into the source of a pfet_01v8 whose gate is at 0 V, drain at 0.45 V and bulk
0.20 V below the source.

- **Where the pair works.** With the gate at VSS, the lowest level there is, the pair
  runs in weak inversion: at 1 uA and 4 um fingers, gm/ID is 15 to 20 and gmb/ID 4.6 to
  6.2 over the corners. gmb/ID stays near 0.3 gm/ID. The gate at VSS gives the largest
  VSG, so the pair's source, and with it the tail's drain, sits as low as it can.
- **Fingers and L.** More fingers lower the source, about 35 mV for each doubling, which
  gives the tail more room. At L 1 um and 10 fingers the source is at 0.960 V at ss_cold,
  leaving the tail 0.18 V of its 1.14 V. gds/ID is 0.05 to 0.09 at L 1, against 0.15 to
  0.30 at L 0.5. L 2 gives no more gmb/ID and costs well area, which is input capacitance.
  So L = 1 um, with 12 fingers a device. 12 rather than 10 so that each of the
  common-centroid pair's four segments has an even finger count, and both of a segment's
  end dummies sit on TAIL rather than on a drain ("sgm_ota1 layout", section "Dummies
  and LVS").
- **UGF.** UGF = gmb/(2 pi Cc). The weakest gmb is at the hot corners: about 5.2 uS at
  1 uA, gmb/ID 5.16 at 10 fingers, ss_hot. 2 MHz with room then needs Cc near 0.28 pF:
  a MIM of 11 x 11 um. The extracted ugf_mhz is at least 2.41 MHz (ss_hot).
- **Second stage and phase margin.** The mirror's nfet_01v8_lvt needs VGS 0.42 to 0.54 V
  at 1 uA (ff_hot to ss_cold). That leaves the pair at least 0.4 V of VSD. XMN3 has 3 times
  the mirror's fingers at 3 times its current, so its VGS matches N0 and there is no
  systematic offset. Its gm2 is near 60 uS (gm/ID about 20), which puts the second pole
  near 24 MHz with phi1's 0.4 pF. That is about 10 times the loop's UGF, and no nulling
  device is needed for 60 deg.
- **Gain.** This comes out with room: 59.3 to 59.6 dB.
- **Forward bias.** 0.20 V, the middle of the 0.1 to 0.3 V window. The bench's VCMI for
  each corner comes from design/ota1_vcmi.sp: the same OTA with its output held at VCM
  and an ideal servo holding VCMI at V(TAIL) - 0.20 V. The values, rounded to 1 mV, are
  the design input vcmi in design/dsm.tcl, which `make bench-inc` writes into
  benches/ota1_vcmi.inc: tt 0.639, ss_cold 0.749, ss_hot 0.538, ff_cold 0.723 and ff_hot
  0.511 V. The on-chip replica sgm_vcmi that will make VCMI is not built
  (`secgm:sgm_vcmi`).
- **Tail headroom.** VDD - V(TAIL) is 0.19 V at ss_cold (design/ota1_vcmi.sp).

## Benches

- **ota1_ac.** Open loop into 1 pF, with OUT held at VCM 0.6 V by a bench servo into INN.
  The servo's low-pass corner is 1.6e-10 Hz, so the AC sweep sees the open loop. The servo
  is clamped to +-0.2 V about VCMI, because without the clamp the operating point of the
  extracted netlist at ss_cold lands with INN tens of volts below ground. It prints:
  - dc_gain_db, ugf_mhz, pm_ol_deg and crossings, through benches/bode.tcl;
  - vbs_fwd_v and vbs_fwd_min_v, the greater and lesser forward bias of the two inputs;
  - iin_na, idd_ua and vout_v.
- **ota1_int.** The OTA in first-integrator feedback, its loop broken at OUT by a Tian
  probe, in both phase configurations (design review R2). Capacitors and why:
  - **Cs1 0.5 pF.** 2kT/(Cs1 OSR) is 11 uV rms at 27 C. The noise room for a 0.15 V sine
    is 106 uV at 60 dB, and 53 uV once the 6 dB margin is kept (design review R12).
  - **Cf1 1 pF.** This makes k1 0.5, so x1's peak of about 1.4 full scales is 0.21 V about
    VCM at -6 dBFS.
  - **phi1.** OUT carries 0.35 pF: Cs2 0.25 pF, plus the adder's Ca1 0.154 pF in series
    with about 0.2 pF. INN carries only Cf1 and 0.05 pF of switch and wire parasitic, so
    the feedback factor is 0.95.
  - **phi2.** Cs1 and Cf1 on INN, feedback factor 0.65, and OUT is unloaded but for
    0.05 pF.
  - **Output.** It prints pm_deg (the lesser of the two phases), pm_phi1_deg, pm_phi2_deg,
    loop_ugf_mhz and the crossings.
- **Measures (R9).** benches/bode.tcl:
  - the phase is unwrapped;
  - ugf is the last 0 dB crossing;
  - pm is the least margin over all crossings;
  - a curve that never crosses gives ugf 0 and pm -180;
  - a bench whose servo cannot hold OUT writes a .fail marker, which gives the same
    failing figures.

  tests/bode.test and tests/benches.test run these measures on stable, unstable, dead and
  disconnected stand-ins from tests/cases, against figures computed from the stand-ins'
  poles.

## Results, extracted, at every corner

Made by the CI run of commit 743a4ce on 2026-12-23: a clean clone, `bash .ci/run` with
HOME empty, whose `signoff run signoff/dsm.toml` ran the benches on Magic's extracted
netlist of sgm_ota1. The tables were printed by `tclsh design/figures.tcl
build/signoff/dsm ota1_ac ota1_int` in that clone.

| ota1_ac | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vbs_fwd_v | 0.1999 | 0.1999 | 0.2001 | 0.1998 | 0.2003 |
| vbs_fwd_min_v | 0.1998 | 0.1999 | 0.2 | 0.1997 | 0.2002 |
| iin_na | 0.05082 | 0.03465 | 7.8 | 0.03411 | 7.832 |
| idd_ua | 5.438 | 5.4 | 5.446 | 5.431 | 5.466 |
| vout_v | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| dc_gain_db | 59.52 | 59.63 | 59.4 | 59.37 | 59.33 |
| ugf_mhz | 2.878 | 2.863 | 2.41 | 3.527 | 2.965 |
| pm_ol_deg | 53.97 | 56.62 | 55.64 | 50.59 | 49.54 |
| crossings | 1 | 1 | 1 | 1 | 1 |

| ota1_int | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vout_v | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| pm_phi1_deg | 67.43 | 69.46 | 69.12 | 65.21 | 64.63 |
| pm_phi2_deg | 74.6 | 76 | 75.95 | 73.01 | 72.75 |
| pm_deg | 67.43 | 69.46 | 69.12 | 65.21 | 64.63 |
| loop_ugf_phi1_mhz | 2.255 | 2.188 | 1.876 | 2.785 | 2.384 |
| loop_ugf_phi2_mhz | 1.683 | 1.632 | 1.397 | 2.091 | 1.789 |
| loop_ugf_mhz | 1.683 | 1.632 | 1.397 | 2.091 | 1.789 |
| crossings_phi1 | 1 | 1 | 2 | 1 | 2 |
| crossings_phi2 | 1 | 1 | 2 | 1 | 2 |
| crossings | 1 | 1 | 2 | 1 | 2 |

Mismatch, 30 fixed-seed samples at tt, from the same run:

| row | least | greatest |
|---|---|---|
| ota1_gain_mc | 59.37 dB | 59.73 dB |
| ota1_ugf_mc | 2.64 MHz | 3.17 MHz |
| ota1_pm_mc | 65.6 deg | 68.8 deg |

The rows ota1_gain, ota1_ugf and ota1_pm and their _mc rows are met at every corner and
sample. The same run found sgm_ota1 clean in DRC (Magic and the KLayout deck) and LVS,
with an area of 1436 um2.

The project's own rows in signoff/dsm.toml were added after that run. They are
ota1_vbs_fwd_max (vbs_fwd_v at most 0.3 V), ota1_vbs_fwd_min (vbs_fwd_min_v at least
0.1 V) and ota1_idd (idd_ua at most 8 uA). `signoff run signoff/dsm.toml` at commit
e1025b3 on 2026-12-23, in a clean clone, met them at every corner and sample, with a
greatest forward bias of 0.2003 V, a least of 0.1997 V and a greatest idd of 5.47 uA.

## What the numbers say beyond the rows

- **Two crossings at the hot corners.** At ss_hot and ff_hot the loop gain crosses 0 dB
  twice: once upward near 10 Hz and once at the loop UGF. The low crossing comes from
  the forward-biased input junction. Its conductance shunts INN, so at the lowest
  frequencies the loop gain falls below 0 dB, with a phase near +90 deg and a margin near
  270 deg. The least margin is the one at the loop UGF, as the table shows.
- **Input current at the hot corners.** At ss_hot and ff_hot the extracted netlist draws
  7.8 nA into the inputs, against 0.01 to 0.05 nA on the schematic.
  - The source diffusions of the pair, about 32 um2 of p+ in the input wells, are forward
    biased by 0.2 V. The schematic gives its devices no diffusion area, so it shows none
    of this current.
  - Magic gives the whole TAIL diffusion area to one device, whose well is INN. The split
    between INP and INN in the extracted netlist is therefore not the real one; the total
    is.
  - This current grows about 230 times from -20 C to 85 C.
  - Into the first integrator, a steady 7.8 nA acts like an input offset:
    I / (fs Cs1) = 7.8 nA / (256 kHz x 0.5 pF) = 61 mV. That is a hand calculation, not a
    simulated figure.
  - Where the datasheet bounds the hot input current, this is the figure to start from.
- **Noise.** This cut was not sized for noise. design/ota1_noise.sp (`make gmid`, schematic,
  tt) gives these figures referred to OTA1's input:
  - the density is 686 nV/rtHz at 1 kHz and 207 nV/rtHz at 1 MHz;
  - from 1 Hz to 1 kHz the noise is 75 uV, mostly flicker;
  - the white noise that sampling folds into the band is 37 uV;
  - together they give 84 uV, which is more than the 53 uV of room at 60 dB with its 6 dB
    margin (design review R12), and far more than the room at the 70 dB stretch row.
  - The phi2 noise bandwidth it finds, 4.1 MHz, compares with a hand calculation of
    pi/2 x 2.0 MHz = 3.1 MHz, taking the schematic's phi2 loop UGF at tt (1.99 MHz) as
    the closed-loop bandwidth of a first-order loop. The difference is about 1.3 times:
    close enough to rule out a factor of 2.
  - Open row `secgm:ota1-noise`. See also row S2 of the design review table.
- **DAC step.** design/ota1_kick.sp finds that a -0.45 V DAC step in 2 ns drives the input
  well's forward bias from 0.20 V to 0.44 V at every corner (0.25 V when the step takes 200 ns).
  - Hand bounds on the well's step: 0.45 x 0.5/1.55 = 0.15 V with OUT held, and about
    0.35 V with OUT following INN through Cf1. The simulated 0.24 V lies between them.
  - Open rows `secgm:sgm_vcmi` and `secgm:bench:mod`. See also row S1 of the design
    review table.
- **Gate length.** The layout generator refuses gate lengths under 0.58 um, which leaves
  room for a via on every gate pad. secgm's sizing must keep to this, or the generator must
  learn shorter gates.

## gm and gmb from the tables

`make check-prediction` solves the first cut's operating point from the characterisation
tables alone, at every corner, and holds each device's gm and gmb, the UGF, the DC gain and
the in-band noise against ngspice and the benches. Its results are in "sgm_ota1: analysis
and sizing trade-off".

## Open items

These parts are not built yet and stand in `signoff/pending`:

- noise, settling and the full modulator (`secgm:bench:*`)
- the replica sgm_vcmi (`secgm:sgm_vcmi`)
