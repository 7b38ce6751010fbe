# Review table

One row for each finding of the plan's design review (R1 to R11), naming the test or run
that answers it, or 'not built yet' with its row in signoff/pending. Below it, the cases of
the second review of the plan, each with the shortest simulation run for it and where it
stands. Kept true as parts land.

## Design review, R1 to R11

| id | finding (short) | answered by | state |
|---|---|---|---|
| R1 | mid-rail switches dead at ss_cold; boost and bootstrap break 1.8 V at ff | switch Ron bench over corners and node voltage, check-prediction Ron rows, overstress bench at ff_cold | not built yet: `secgm:switches`, `secgm:bench:switch_ron`, `secgm:bench:overstress`, `secgm:check-prediction` |
| R2 | phase margin measured in the easier phase | benches/ota1_int.sp: both phase configurations (phi1: Cf1 only on INN, Cs2 and adder on OUT; phi2: Cs1 and Cf1), `pm_deg` the lesser; signoff rows ota1_pm and ota1_pm_mc at every corner and 30 samples; tests/benches.test runs the bench on stable, unstable and dead stand-ins | built for OTA1; OTA2 not built yet: `secgm:sgm_ota2`, `dsm:spec:ota2_pm` |
| R3 | bulk-driven pair's source moves about 0.2 V over corners | benches/ota1_vcmi.inc: VCMI per corner (made by design/ota1_vcmi.sp) for a 0.20 V forward bias; ota1_ac prints vbs_fwd_v and vbs_fwd_min_v at every corner and sample, held between 0.1 and 0.3 V by the project's rows ota1_vbs_fwd_max and ota1_vbs_fwd_min in signoff/dsm.toml; its servo holds OUT at VCM (vout_v printed); tail headroom at ss_cold 0.19 V (design/ota1_vcmi.sp) | bench-side table only; the on-chip replica is not built yet: `secgm:sgm_vcmi` |
| R4 | full-modulator transient costs about 4x the plan | mod bench timing | not built yet: `secgm:bench:mod` |
| R5 | noise in the SNDR figure not valid at corners or in fault copies | mod deck's own .noise at its corner plus kT/C, one point against a hand calculation | not built yet: `secgm:bench:ota_noise`, `secgm:bench:mod`; first-cut OTA1 noise measured by design/ota1_noise.sp (second review, case 2 below) |
| R6 | adder, comparator and DAC timing ambiguous | behavioural loop on the phase table; XSPICE twin bench | not built yet: `secgm:loop`, `secgm:arch-netlist`, `secgm:bench:twin` |
| R7 | inner-net probes void runs in layout-fault copies | every probed net (TAIL, N0, N1) and every port labelled on metal in sgm_ota1's top cell (layout/sgm_ota1.tcl); the benches probe only v(xdut.tail); the measures print a number when a curve never crosses (R9) | built for sgm_ota1: the layout fault bulks_to_nwell_rail_gbw (LVS fails in its copy) is caught by spec:ota1_ugf in signoff's faults check, its benches reading v(xdut.tail) from the labelled net; the faults still to come: `secgm:fault:*` |
| R8 | decimator inside the binding bench | sinc2 out of every signed-off bench, d_cosim in make test, Icarus RTL tests | not built yet: `secgm:sinc2` |
| R9 | PM and UGF measures wrap, miss crossings, or print nothing | benches/bode.tcl (unwrapped phase, last crossing for ugf, least margin over crossings, count printed, ugf 0 and pm -180 with no crossing); tests/bode.test (peaks just above and below 0 dB, least margin in both orders, a phase past -180, garbled and missing inputs); tests/benches.test with tests/cases/amp_stable, amp_unstable, amp_dead | built |
| R10 | tail_quarter patch crashes the run | XMT drawn with 8 fingers of 4 um (a multiple of 4); tests/faults/tail_quarter.patch cuts it to 2 fingers in the schematic, and the layout follows it; signoff fault entry tail_quarter, expected catch spec:ota1_ugf | built |
| R11 | make test cannot hold transistor-level cross-checks | make test holds no transistor transient (it runs in seconds: ngspice only on behavioural stand-ins); the numpy cross-check of the transistor bitstream in .ci/run after signoff run | make test: built; the transistor-bitstream cross-check is not built yet: `secgm:xcheck-fft` |

## Second review of the plan (cases read from the plan, then simulated here)

Each case names the shortest simulation that was run for it, what it showed, and where it
stands. Runs: `make gmid` (design/corners.tcl at every corner of the specification, on the
schematic of sgm_ota1 as committed), on 2026-12-23.

| case | what it claims | run and result | state |
|---|---|---|---|
| 1 | each DAC step drives OTA1's input well far past the 0.3 V forward-bias limit, and no bench sees it | design/ota1_kick.sp: OTA1 in its phi2 configuration (Cs1 0.5 pF, Cf1 1 pF, 0.05 pF at INN and OUT), static forward bias 0.20 V, the Cs1 bottom plate stepped by -0.45 V in 2 ns: the peak forward bias is 0.437 to 0.440 V at the five corners, back to 0.200 V within the phase. The case holds. With the same step spread over 50 ns the peak is 0.359 to 0.365 V, over 200 ns 0.243 to 0.252 V, over 500 ns 0.217 to 0.221 V (one-off runs of the same deck with its `tedge` parameter changed, every corner) | still open: the integrator, DAC and mod bench are not built. Rule carried in the pending rows `secgm:bench:mod` and `secgm:sgm_vcmi`: mod prints the peak transient forward bias of both OTAs' input wells, and the peak, not only the static value, is held to 0.3 V at every corner by VCMI, capacitor sizing and the DAC edge |
| 2 | the SNDR noise term leaves out OTA1's wideband noise that sampling folds into the band | design/ota1_noise.sp at tt: OTA1's input-referred density is 686 nV/rtHz at 1 kHz and 207 nV/rtHz at 1 MHz; the phi2 integrator's noise bandwidth is 4.1 MHz; integrated 1 Hz to 1 kHz the continuous-time noise is 75 uV (flicker-dominated), of which the white part is 6.5 uV; the white noise folded by sampling at 256 kHz is 37 uV, 32 times the white in-band power (2 NBW / fs; 31 to 36 over the five corners). The case holds, with a larger factor than its 18 | still open: ota_noise and mod are not built. Rule carried in the pending rows `secgm:bench:ota_noise` and `secgm:bench:mod`: integrate OTA1 (and sgm_vcmi) white noise over the closed-loop noise bandwidth, divide by OSR, then add in-band flicker and kT/C; hold the folding once against a sampled transient with a known noise source. The first-cut OTA1 is noise-limited (pending row `secgm:ota1-noise`) |
