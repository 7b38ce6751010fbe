# sgm_ota1: analysis and sizing trade-off

This document describes how secgm analyses sgm_ota1 from the characterisation tables, how
well the analysis agrees with ngspice, and what the noise budget asks of the next sizing.
The cell and its benches are described in "sgm_ota1: the first cut".

## The analysis

`bin/secgm analyse ota1` (or `make analyse`) reads cells/sgm_ota1.spice and the design
inputs in design/dsm.tcl: IBIAS, VCM, VCMI per corner, and the first integrator's
capacitors and loads. At every corner of the specification it does the following:

1. It checks the cell against the two-stage topology: every device on its nodes, with w,
   l and m only. A missing, extra or rewired device stops the command before any run.
2. It solves each device's operating point from the tables alone. The bias diode's VSG
   follows from IBIAS, XMP3's current from that VSG, and V(N1) from XMN3 at that current
   with OUT at VCM. The pair's source V(TAIL) is then found where XMP2, with its gate at
   VSS and its well at VCMI, carries what the mirror takes, while XMN1 carries the rest
   of the tail current. INN is left where XMP1 carries its share, as the benches' servo
   leaves it.
3. It looks every device up at that point for gm, gmb, gds and cgg, and builds a two-node
   small-signal model: the pair's bulk transconductance into N1, XMN3's gm, the Miller
   capacitor from the kit's MIM model at the corner's capacitor corner, and the mirror's
   pole-zero pair. From it come the GBW, the DC gain, the UGF and margin into 1 pF, the
   second pole, and the loop UGF and margin in both integrator phases.
4. It runs `.noise` on the whole OTA in the ota1_ac configuration. The white floor S_w is
   the least input-referred density from 10 kHz to 10 MHz, and flicker is the 1 Hz to
   1 kHz integral less the white floor's part of it. Each device's share is printed.
5. It applies the equation layer (secgm/eqn.tcl): kT/C at the corner's temperature, S_w
   folded over pi/2 times the predicted phi2 loop UGF and divided by OSR, the noise room,
   the GBW that settling needs, the least DC gain from the integrator leak, and the peak
   forward bias of the input well on a DAC step.

On commit 9770cc0, 2026-12-23, `bin/secgm analyse ota1` took 17 s and gave these
figures:

| corner | UGF 1 pF (MHz) | DC gain (dB) | PM, lesser phase (deg) | loop UGF phi2 (MHz) | in-band noise (uV) | room (uV) | SNDR allowed (dB) |
|---|---|---|---|---|---|---|---|
| tt | 3.160 | 59.55 | 74.4 | 2.189 | 82.5 | 52.1 | 62.1 |
| ss_cold | 3.104 | 59.69 | 75.7 | 2.121 | 76.1 | 52.1 | 62.8 |
| ss_hot | 2.637 | 59.29 | 75.1 | 1.810 | 85.4 | 52.1 | 61.8 |
| ff_cold | 3.909 | 59.43 | 72.6 | 2.759 | 76.9 | 52.1 | 62.7 |
| ff_hot | 3.318 | 59.36 | 71.9 | 2.357 | 86.2 | 52.1 | 61.8 |

The room is the signal power at -6 dBFS of 0.3 V, 66 dB down (the 60 dB target and its
6 dB margin, design review R12), less the ideal loop's 79.7 dB of quantization and
distortion. The total noise includes kT/C, so it is compared with this room directly.
"SNDR allowed" is the signal over the noise and the ideal loop's share together.

The other needs do not bind:

- **Settling.** The largest step, k1 (|u| + 1) FS = 0.225 V, settles to 2^-11.67 of itself
  with a GBW of 1.08 MHz, in T/2 less a 100 ns non-overlap, at a slew rate of 2.5 V/us.
  The specification's 2 MHz into 1 pF binds instead.
- **DC gain.** In the loop's linear model, a first integrator that leaks as an OTA of
  38.7 dB makes costs 0.5 dB of in-band quantization noise. The result moves by less than
  0.1 dB for a quantizer gain from 0.5 to 1.78. The specification's 40 dB binds, and the
  first cut has 59.3 dB at its worst corner (ss_hot).
- The binding corners are ss_hot for the UGF (2.64 MHz) and the DC gain, and ff_hot for
  the margin (71.9 deg) and the noise (86.2 uV).

The least DC gain comes from the linear model, not from the behavioural loop, because one
record of the behavioural loop does not resolve 0.5 dB. `gain_from_leak` in
secgm/eqn.tcl runs the loop (16384 samples, -6 dBFS) with a leaky first integrator. Run on
commit 9770cc0 over 20 to 80 dB in 2 dB steps, its SNDR at gains from 36 to 80 dB wanders
between 76.7 and 81.6 dB, against 79.7 dB for the ideal loop, and is not monotonic. Where the leak costs much more than that scatter, at 10, 15 and 20 dB, the
loop and the linear model agree within 2 dB (test `ntf-against-loop`).

## The prediction check

`make check-prediction` (`bin/secgm check ota1`) holds the analysis against ngspice at
every corner, on the schematic. The rows are:

- each transistor's gm and gmb against ngspice's operating point of the same netlist in
  the ota1_ac configuration;
- the UGF into 1 pF and the DC gain (in V/V) against the ota1_ac bench, and the loop UGF
  of each phase against the ota1_int bench, both through `signoff sim ... --schematic`;
- the in-band noise against the same `.noise` folded over the ota1_int bench's phi2 loop
  UGF. Both sides share S_w and flicker, so this row checks the folding and the noise
  bandwidth, not the noise densities.

Every row must lie within 20 %. The command prints one row per device, figure and corner,
a summary per figure, the median and worst error, and a last line that starts
`check-prediction: PASS` or `check-prediction: FAIL`, with exit status 0 or 1. It refuses
to run when the committed bench includes differ from design/dsm.tcl, because the two sides
would then see two designs.

On commit 9770cc0, 2026-12-23, `make check-prediction` passed with 105 rows, a median
absolute error of 0.14 % and a worst of +14.5 % (phi1 loop UGF at ff_hot):

| figure | rows | median abs error | worst abs error | worst at |
|---|---|---|---|---|
| gm | 40 | 0.13 % | 0.36 % | XMT at ss_cold |
| gmb | 40 | 0.13 % | 0.35 % | XMT at ss_cold |
| UGF into 1 pF | 5 | 2.70 % | 3.20 % | ff_hot |
| loop UGF, phi1 | 5 | 13.64 % | 14.48 % | ff_hot |
| loop UGF, phi2 | 5 | 9.82 % | 10.37 % | ff_hot |
| DC gain | 5 | 0.72 % | 1.32 % | ss_hot |
| in-band noise | 5 | 0.76 % | 1.01 % | ff_hot |

The margins are printed beside the benches but not judged, because 20 % of a margin is no
bound a designer uses. The model reads them high at every corner: 64.2 against 57.6 deg
into 1 pF at tt, 74.4 against 68.5 deg in phi1 and 80.0 against 75.9 deg in phi2. Two
things are missing from the model. The first is the input pair's bulk capacitance on INN,
about 91 fF at tt, which lowers both phases' feedback factor; the tables hold cgg only.
The second is the bulk-driven pair's excess phase, because its transit frequency is only 3
to 5 times the UGF. Both stand in the pending row `secgm:ota-model`, and the sizer must
have them before it sizes for a 60 deg margin.

The extracted netlist's figures at tt stand beside the schematic's, not judged:

| figure | predicted | schematic | extracted |
|---|---|---|---|
| UGF into 1 pF (MHz) | 3.160 | 3.077 | 2.879 |
| DC gain (dB) | 59.55 | 59.52 | 59.52 |
| PM into 1 pF (deg) | 64.2 | 57.6 | 54.0 |
| loop UGF phi2 (MHz) | 2.189 | 1.995 | 1.683 |
| PM, lesser phase (deg) | 74.4 | 68.5 | 67.4 |
| in-band noise (uV) | 82.5 | 81.9 | 80.8 |

Layout costs the UGF another 6 % and the phi2 loop UGF 16 %, and the sizer must leave
room for this.

signoff's fault gm_gmb_swapped plants a swap of gm/ID and gmb/ID in secgm/lut.tcl's
lookup. In the CI run of a clean clone of commit 9770cc0 (`env HOME= taskset -c 0,1 bash
.ci/run`, 2026-12-23), signoff's faults check caught it: `make check-prediction` exited
with status 2 and printed `check-prediction: FAIL`. The same run's own `make
check-prediction` printed the report above, row for row.

## Noise against current, mirror length and full scale

design/ota1_tradeoff.tcl analyses scaled copies of the first cut. Every transistor's
finger count and the Miller capacitor's area grow with the OTA's current, so each device
keeps its current density and gm/ID, and the OTA keeps its GBW. Three rows instead give the
mirror (XMN1, XMN2) a longer gate at the same fingers. A full scale of 0.45 V needs k1 =
0.3 V / (1.464 x 0.45 V) = 0.455 to keep x1 inside the output range, so Cf1 grows to
1.1 pF. Each row gives tt and the corner with the least SNDR allowed. The table was made by
`tclsh design/ota1_tradeoff.tcl` on commit 9770cc0, 2026-12-23, in 157 s.

| OTA1 current (uA) | mirror L (um) | full scale (V) | corner | k1 | flicker (uV) | white folded (uV) | kT/C (uV) | total (uV) | room (uV) | SNDR allowed (dB) | largest term |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 0.3 | tt | 0.500 | 123.2 | 54.5 | 11.4 | 135.2 | 52.1 | 57.9 | flicker |
| 2 | 1 | 0.3 | ff_hot | 0.500 | 125.2 | 63.5 | 12.4 | 141.0 | 52.1 | 57.5 | flicker |
| 2 | 1 | 0.45 | tt | 0.455 | 123.2 | 55.3 | 11.4 | 135.5 | 78.2 | 61.3 | flicker |
| 2 | 1 | 0.45 | ff_hot | 0.455 | 125.2 | 64.4 | 12.4 | 141.4 | 78.2 | 61.0 | flicker |
| 4 | 1 | 0.3 | tt | 0.500 | 87.1 | 39.5 | 11.4 | 96.4 | 52.1 | 60.8 | flicker |
| 4 | 1 | 0.3 | ff_hot | 0.500 | 88.6 | 46.2 | 12.4 | 100.6 | 52.1 | 60.4 | flicker |
| 4 | 1 | 0.45 | tt | 0.455 | 87.1 | 40.1 | 11.4 | 96.6 | 78.2 | 64.2 | flicker |
| 4 | 1 | 0.45 | ff_hot | 0.455 | 88.6 | 46.9 | 12.4 | 101.0 | 78.2 | 63.9 | flicker |
| 5.5 (first cut) | 1 | 0.3 | tt | 0.500 | 74.3 | 33.9 | 11.4 | 82.5 | 52.1 | 62.1 | flicker |
| 5.5 (first cut) | 1 | 0.3 | ff_hot | 0.500 | 75.5 | 39.6 | 12.4 | 86.2 | 52.1 | 61.8 | flicker |
| 5.5 | 1 | 0.45 | tt | 0.455 | 74.3 | 34.4 | 11.4 | 82.7 | 78.2 | 65.5 | flicker |
| 5.5 | 1 | 0.45 | ff_hot | 0.455 | 75.5 | 40.2 | 12.4 | 86.5 | 78.2 | 65.2 | flicker |
| 6 | 1 | 0.3 | tt | 0.500 | 71.2 | 32.5 | 11.4 | 79.0 | 52.1 | 62.5 | flicker |
| 6 | 1 | 0.3 | ff_hot | 0.500 | 72.3 | 38.0 | 12.4 | 82.6 | 52.1 | 62.1 | flicker |
| 6 | 1 | 0.45 | tt | 0.455 | 71.2 | 33.0 | 11.4 | 79.3 | 78.2 | 65.9 | flicker |
| 6 | 1 | 0.45 | ff_hot | 0.455 | 72.3 | 38.6 | 12.4 | 82.9 | 78.2 | 65.5 | flicker |
| 8 | 1 | 0.3 | tt | 0.500 | 61.6 | 28.2 | 11.4 | 68.7 | 52.1 | 63.7 | flicker |
| 8 | 1 | 0.3 | ff_hot | 0.500 | 62.6 | 33.0 | 12.4 | 71.9 | 52.1 | 63.3 | flicker |
| 8 | 1 | 0.45 | tt | 0.455 | 61.6 | 28.7 | 11.4 | 68.9 | 78.2 | 67.0 | flicker |
| 8 | 1 | 0.45 | ff_hot | 0.455 | 62.6 | 33.5 | 12.4 | 72.1 | 78.2 | 66.7 | flicker |
| 5.5 | 2 | 0.3 | tt | 0.500 | 59.9 | 33.6 | 11.4 | 69.6 | 52.1 | 63.6 | flicker |
| 5.5 | 2 | 0.3 | ff_hot | 0.500 | 60.3 | 39.7 | 12.4 | 73.3 | 52.1 | 63.1 | flicker |
| 5.5 | 2 | 0.45 | tt | 0.455 | 59.9 | 34.1 | 11.4 | 69.9 | 78.2 | 66.9 | flicker |
| 5.5 | 2 | 0.45 | ff_hot | 0.455 | 60.3 | 40.3 | 12.4 | 73.6 | 78.2 | 66.5 | flicker |
| 5.5 | 4 | 0.3 | tt | 0.500 | 47.8 | 33.3 | 11.4 | 59.4 | 52.1 | 64.9 | flicker |
| 5.5 | 4 | 0.3 | ff_hot | 0.500 | 47.8 | 39.4 | 12.4 | 63.2 | 52.1 | 64.4 | flicker |
| 5.5 | 4 | 0.45 | tt | 0.455 | 47.8 | 33.9 | 11.4 | 59.7 | 78.2 | 68.2 | flicker |
| 5.5 | 4 | 0.45 | ff_hot | 0.455 | 47.8 | 40.0 | 12.4 | 63.5 | 78.2 | 67.7 | flicker |
| 8 | 4 | 0.3 | tt | 0.500 | 39.6 | 27.8 | 11.4 | 49.7 | 52.1 | 66.4 | flicker |
| 8 | 4 | 0.3 | ff_hot | 0.500 | 39.6 | 32.8 | 12.4 | 52.9 | 52.1 | 65.9 | flicker |
| 8 | 4 | 0.45 | tt | 0.455 | 39.6 | 28.2 | 11.4 | 50.0 | 78.2 | 69.6 | flicker |
| 8 | 4 | 0.45 | ff_hot | 0.455 | 39.6 | 33.3 | 12.4 | 53.2 | 78.2 | 69.1 | flicker |

For the first cut's point, measured noise stands beside the prediction at tt:

| source | in-band noise at tt (uV) |
|---|---|
| prediction (`bin/secgm analyse ota1`, commit 9770cc0) | 82.5 |
| the check's reference: the same `.noise` folded over the ota1_int bench's phi2 loop UGF (`make check-prediction`, commit 9770cc0) | 81.9 |
| design/ota1_noise.sp: the noise bandwidth integrated from the integrator's own transfer (`make gmid`, 2026-12-23, in "sgm_ota1: the first cut") | 84 |

### What binds where

- **Flicker binds in every row.** In the first cut the mirror carries 87 % of the band's
  noise power (42.5 % XMN1, 44.0 % XMN2 at tt) and the pair 13 %. The white floor is 76 %
  mirror as well. A larger pair alone therefore does little.
- **Current alone does not reach the room at 0.3 V.** At constant gm/ID the noise power
  goes as one over the current. 8 uA, the OTA1 budget, still gives 72 uV at ff_hot against
  52 uV of room.
- **The mirror's gate length is the cheapest lever.** At 5.5 uA, a mirror of L 4 um cuts
  flicker from 75 to 48 uV without more current, because its gm falls and its area grows.
  With 8 uA and L 4 um the OTA meets the 0.3 V room at tt (49.7 uV) and misses it by 0.8 uV
  at ff_hot (52.9 uV).
- **A 0.45 V full scale adds 3.5 dB of room.** With it, 5.5 uA and a mirror of L 2 um meet
  the room at every corner (73.6 uV at ff_hot against 78.2 uV). The larger full scale
  raises the DAC kick on the input well, though (see below), and sets VREFP and VREFN at
  1.05 and 0.15 V.
- **White noise is the second term** (28 to 64 uV), and kT/C of 0.5 pF (11 to 12 uV) never
  binds.
- The hot corners are worst, because S_w grows with temperature (233 to 235 nV/rtHz hot
  against 175 to 176 nV/rtHz cold).

A longer mirror raises V(N0) and so takes headroom from the pair. The analysis solved
every row at every corner, but the margin of the pair's VDS at ss_cold must be checked when
the sizer chooses L.

## Input well forward bias

The equation layer's peak forward bias is the static bias plus the DAC kick
dV Cs1/(Cs1 + Cf1 + Cin), shaped by the DAC edge and the loop's time constant. For the
largest step of 0.45 V in 2 ns it gives 0.33 V at every corner, over the 0.3 V limit, and
0.23 V for a 200 ns edge.

The equation holds OUT still during the kick, and it reads low. design/ota1_kick.sp
simulates 0.24 V of kick at tt (0.44 V peak) where the equation gives 0.13 V. With OUT
free to follow INN through Cf1, the kick would be 0.376 V. The test `kick-between-bounds`
holds the simulated kick between the two bounds, and the pending row
`secgm:eqn-peak-bias` keeps the miss open. Until the equation is mended, the peak must be
bounded by simulation, in the sgm_vcmi and mod benches.

## Limits of the analysis

- The topology is fixed: a two-stage Miller OTA with a bulk-driven pfet_01v8 pair and an
  nfet mirror, devices named as in cells/sgm_ota1.spice.
- The model leaves out the pair's bulk capacitance and excess phase (`secgm:ota-model`).
- The white noise folds without the noise gain that the parasitic at INN adds, about
  (1 + Cp/Cs1). This is about +0.5 dB at tt and stands in `secgm:bench:ota_noise`.
- The schematic gives the pair no diffusion areas. The input junction current and its
  charge, which the equation layer can compute, are therefore not predicted for the first
  cut (`secgm:ota1-input-current`).
- Switches are not built, so there are no Ron rows yet (`secgm:switches`).
